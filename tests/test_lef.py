import os
import re
from collections import defaultdict
from pathlib import Path

import klayout.db as db
import pytest

from boats.views import lef
from conftest import run_module, run_wrapped_generator, script_module

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "tests" / "cases" / "lef"
COMMITTED = ROOT / "views" / "vtc.lef"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
TECH_LEF = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"
LAYER_MAP = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.map"
CASES = None            # written by the fixture below
GENERATOR = None
DBU = 0.001

DIRECTIONS = {"VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND"), "IBIAS": ("INPUT", "ANALOG"),
              "VIN": ("INPUT", "ANALOG"), "RST": ("INPUT", "SIGNAL"), "RAMP": ("OUTPUT", "ANALOG"),
              "OUT": ("OUTPUT", "SIGNAL")}
METAL_NUMBERS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126,
                 "TopMetal2": 134}


# the cases, from their generator
# The project commits no GDS, so the cases are written afresh for each run of the tests.
@pytest.fixture(scope="module", autouse=True)
def written_cases(tmp_path_factory):
    global CASES, GENERATOR
    GENERATOR = script_module(SOURCE / "make_cases.py")
    GENERATOR.FOLDER = tmp_path_factory.mktemp("lef_cases")
    GENERATOR.main()
    CASES = GENERATOR.FOLDER
    yield CASES


def write_lef(gds, out):
    return run_module("boats.views.lef", "--gds", str(gds), "--out", str(out))


def written(tmp_path, name):
    out = tmp_path / "cell.lef"
    done = write_lef(CASES / name, out)
    assert done.returncode == 0, done.stdout + done.stderr
    return out.read_text()


def refused(tmp_path, gds):
    out = tmp_path / "cell.lef"
    done = write_lef(gds, out)
    assert done.returncode == 1, done.stdout + done.stderr
    assert not out.exists()
    lines = done.stderr.splitlines()
    assert len(lines) == 1, done.stderr
    return lines[0]


# LEF as a router reads it
def read_lef(text, dbu=DBU):
    """{statement: its words} of the macro, with 'pins' {port: {statement: words, 'layers': {layer: Region}}} and
    'obs' {layer: Region}."""
    words = re.sub(r"#.*", "", text).replace(";", " ; ").split()
    macro = {"pins": {}, "obs": defaultdict(db.Region)}
    pin = target = layer = None
    at = 0

    def units(value):
        return round(float(value) / dbu)

    while at < len(words):
        word = words[at]
        if word == "MACRO":
            macro["MACRO"], at = words[at + 1], at + 2
        elif word == "PIN":
            pin = macro["pins"][words[at + 1]] = {"layers": defaultdict(db.Region)}
            at += 2
        elif word in ("PORT", "OBS"):
            target, at = pin["layers"] if word == "PORT" else macro["obs"], at + 1
        elif word == "END" and target is not None:
            target, at = None, at + 1
        elif word == "END":
            pin, at = None, at + 2
        else:
            end = words.index(";", at)
            rest, at = words[at + 1:end], end + 1
            if word == "LAYER":
                layer = rest[0]
            elif word == "RECT":
                target[layer].insert(db.Box(*map(units, rest)))
            elif word == "POLYGON":
                target[layer].insert(db.Polygon([db.Point(units(x), units(y)) for x, y in zip(rest[::2], rest[1::2])]))
            elif pin is not None:
                pin[word] = " ".join(rest)
            else:
                macro[word] = " ".join(rest)
    return macro


def drawn_metal(gds):
    """{LEF layer: drawn and fill metal over the whole hierarchy}."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    found = {}
    for name, number in METAL_NUMBERS.items():
        region = db.Region()
        for datatype in (0, 22):
            index = layout.find_layer(number, datatype)
            if index is not None:
                region += db.Region(top.begin_shapes_rec(index))
        found[name] = region.merged()
    return found


def cover_faults(gds, macro):
    """Metal under no PIN or OBS of its layer, obstructions over a pin or off the metal."""
    faults = []
    metal = drawn_metal(gds)
    for name, region in metal.items():
        pins = db.Region()
        for pin in macro["pins"].values():
            pins += pin["layers"].get(name, db.Region())
        obstructions = macro["obs"].get(name, db.Region())
        for polygon in region.each():
            if not (db.Region(polygon) - pins - obstructions).is_empty():
                faults.append(f"{name} {polygon.bbox()} is under no PIN or OBS")
        if not (obstructions & pins).is_empty():
            faults.append(f"an OBS on {name} lies over a pin at {(obstructions & pins).bbox()}")
        if not (obstructions - region).is_empty():
            faults.append(f"an OBS on {name} lies off the metal at {(obstructions - region).bbox()}")
    return faults


def region_of(shape):
    if len(shape) == 4 and not isinstance(shape[0], tuple):
        return db.Region(db.DBox(*shape).to_itype(DBU))
    return db.Region(db.DPolygon([db.DPoint(x, y) for x, y in shape]).to_itype(DBU))


def test_metals_are_the_kits():
    routing = re.findall(r"(?ms)^LAYER (\S+)\s*\n\s*TYPE\s+ROUTING", TECH_LEF.read_text())
    assert routing == list(lef.METALS)
    drawing = {name: int(number) for name, number in
               re.findall(r"(?m)^(\w+)\s+NET,SPNET,PIN,LEFPIN,VIA\s+(\d+)\s+0$", LAYER_MAP.read_text())}
    assert {name: drawing[name] for name in lef.METALS} == lef.METALS
    pins = re.findall(r"(?m)^(\w+)\s+PIN,LEFPIN\s+(\d+)\s+(\d+)$", LAYER_MAP.read_text())
    assert {(int(number), int(datatype)) for name, number, datatype in pins if name in lef.METALS} == \
        {(number, lef.PIN) for number in lef.METALS.values()}
    labels = re.findall(r"(?m)^NAME\s+(\w+)/PIN\s+(\d+)\s+(\d+)$", LAYER_MAP.read_text())
    assert {(int(number), int(datatype)) for name, number, datatype in labels if name in lef.METALS} == \
        {(number, lef.LABEL) for number in lef.METALS.values()}


# the small cell
def test_macro_takes_its_size_and_origin_from_the_cells_box(tmp_path):
    text = written(tmp_path, "cell.gds")
    assert text.splitlines()[0] == "# written by boats/views/lef.py from the cell's GDS; do not edit"
    macro = read_lef(text)
    assert (macro["MACRO"], macro["CLASS"], macro["FOREIGN"]) == ("vtc", "BLOCK", "vtc")
    assert macro["SIZE"] == "21.500 BY 14.000"
    assert macro["ORIGIN"] == "1.500 2.000"


def test_pins_have_their_direction_use_and_shape(tmp_path):
    macro = read_lef(written(tmp_path, "cell.gds"))
    assert list(macro["pins"]) == list(DIRECTIONS)
    child_x, child_y = GENERATOR.CHILD_AT
    x1, y1, x2, y2 = GENERATOR.CHILD_M1[0]
    expected = {
        "VDD": ("Metal3", GENERATOR.PORTS["VDD"][3]),
        "VSS": ("Metal3", GENERATOR.PORTS["VSS"][3]),
        "IBIAS": ("Metal3", GENERATOR.IBIAS_L),
        "VIN": ("Metal2", GENERATOR.PORTS["VIN"][3]),
        "RST": ("Metal1", (x1 + child_x, y1 + child_y, x2 + child_x, y2 + child_y)),
        "RAMP": ("Metal4", GENERATOR.PORTS["RAMP"][3]),
        "OUT": ("TopMetal2", GENERATOR.PORTS["OUT"][1]),
    }
    for port, (layer, shape) in expected.items():
        pin = macro["pins"][port]
        assert (pin["DIRECTION"], pin["USE"]) == DIRECTIONS[port], port
        assert list(pin["layers"]) == [layer], port
        assert (pin["layers"][layer] ^ region_of(shape)).is_empty(), port


def test_every_metal_lies_under_a_pin_or_an_obstruction(tmp_path):
    text = written(tmp_path, "cell.gds")
    macro = read_lef(text)
    assert cover_faults(CASES / "cell.gds", macro) == []

    # TopMetal2 carries only OUT, so it has no obstruction
    assert list(macro["obs"]) == ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
    assert "POLYGON" in text


def test_obstructions_hold_the_ring_and_leave_its_hole(tmp_path):
    macro = read_lef(written(tmp_path, "cell.gds"))
    ring = region_of(GENERATOR.RING_OUTER) - region_of(GENERATOR.RING_INNER)
    assert (macro["obs"]["Metal4"] - region_of(GENERATOR.PORTS["RAMP"][1]) ^ ring).is_empty()


def test_output_is_the_same_on_every_run(tmp_path):
    first = written(tmp_path, "cell.gds")
    assert written(tmp_path, "cell.gds") == first
    assert not re.search(r"\d{4}-\d\d-\d\d|date|time", first, re.I)


def test_fine_database_unit_keeps_its_last_digit(tmp_path):
    text = written(tmp_path, "fine_grid.gds")
    assert "RECT 1.2345 8.5000 2.0005 9.0000 ;" in text
    assert "SIZE 21.5000 BY 14.0000 ;" in text
    assert cover_faults(CASES / "fine_grid.gds", read_lef(text, 0.0005)) == []


# ports
@pytest.mark.parametrize("port", ["VDD", "OUT"])
def test_missing_label_fails_naming_the_port(tmp_path, port):
    line = refused(tmp_path, CASES / f"missing_{port}.gds")
    assert f"port {port} has no label on any metal" in line


def test_label_on_the_metal_edge_is_over_it(tmp_path):
    macro = read_lef(written(tmp_path, "label_on_edge.gds"))
    assert (macro["pins"]["IBIAS"]["layers"]["Metal3"] ^ region_of(GENERATOR.IBIAS_L)).is_empty()


def test_label_just_past_the_metal_fails_naming_the_port(tmp_path):
    line = refused(tmp_path, CASES / "label_off_metal.gds")
    assert "port IBIAS: no metal under its label at (-0.0010, 3.2500) on Metal3" in line


def test_pin_shape_flush_with_the_metal_is_taken(tmp_path):
    macro = read_lef(written(tmp_path, "pin_flush.gds"))
    assert (macro["pins"]["VIN"]["layers"]["Metal2"] ^ region_of((19.8, 2.15, 20.0, 2.35))).is_empty()


def test_pin_shape_just_past_the_metal_fails_naming_the_port(tmp_path):
    line = refused(tmp_path, CASES / "pin_off_metal.gds")
    assert "port VIN: its pin shape at" in line
    assert "on Metal2 lies off the metal" in line


def test_label_of_no_port_fails(tmp_path):
    line = refused(tmp_path, CASES / "stray_label.gds")
    assert "the label NBIAS at (3.0000, 8.1500) on Metal2 names no port of vtc" in line


# files
@pytest.mark.parametrize("name, says", [
    ("absent.gds", "no such file"),
    ("empty.gds", "empty file"),
    ("not_gds.gds", "not a GDS file"),
    ("truncated.gds", "unreadable GDS"),
    ("other_top.gds", "no top cell vtc; top cells: other"),
    ("two_tops.gds", "the top cell must be vtc alone, and the file's top cells are spare, vtc"),
])
def test_unreadable_or_foreign_gds_fails_naming_the_file(tmp_path, name, says):
    line = refused(tmp_path, CASES / name)
    assert line.startswith(f"boats.views.lef: {CASES / name}: {says}")


def test_failed_run_leaves_the_last_lef(tmp_path):
    out = tmp_path / "cell.lef"
    out.write_text("last\n")
    done = write_lef(CASES / "missing_OUT.gds", out)
    assert done.returncode == 1
    assert out.read_text() == "last\n"
    assert [path.name for path in tmp_path.iterdir()] == ["cell.lef"]


# the real cell
WRAPPER = """
namespace = {"__name__": "generator"}
exec(compile(open(script).read(), script, "exec"), namespace)
namespace["main"](sizes, output)
"""


@pytest.fixture(scope="module")
def cell(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cell")
    _, gds = run_wrapped_generator(folder, WRAPPER)
    out = folder / "vtc.lef"
    done = write_lef(gds, out)
    assert done.returncode == 0, done.stdout + done.stderr
    return gds, out.read_text()


def test_cell_has_seven_pins_on_their_layers(cell):
    gds, text = cell
    macro = read_lef(text)
    layers = {port: list(pin["layers"]) for port, pin in macro["pins"].items()}
    assert layers == {"VDD": ["Metal3"], "VSS": ["Metal3"], "IBIAS": ["Metal4"], "VIN": ["Metal3"],
                      "RST": ["Metal3"], "RAMP": ["Metal2"], "OUT": ["Metal3"]}
    assert {port: (pin["DIRECTION"], pin["USE"]) for port, pin in macro["pins"].items()} == DIRECTIONS
    assert cover_faults(gds, macro) == []


def test_every_pin_of_the_cell_lies_at_its_edge(cell):
    # RAMP's core ends one shield half-width inside the edge, and the rails' pins sit at their middle
    _, text = cell
    macro = read_lef(text)
    origin_x, origin_y = (-float(value) for value in macro["ORIGIN"].split())
    width, _, height = macro["SIZE"].split()
    edge = db.Box(round(origin_x / DBU), round(origin_y / DBU), round((origin_x + float(width)) / DBU),
                  round((origin_y + float(height)) / DBU))
    reach = round(1.0 / DBU)
    for port, pin in macro["pins"].items():
        box = db.Region()
        for region in pin["layers"].values():
            box += region
        bounds = box.bbox()
        distance = min(bounds.left - edge.left, edge.right - bounds.right, bounds.bottom - edge.bottom,
                       edge.top - bounds.top)
        assert 0 <= distance <= reach, f"{port} lies {distance * DBU:.3f} um inside the cell's edge"


def test_committed_lef_is_the_writers(cell):
    _, text = cell
    assert COMMITTED.read_text() == text, "views/vtc.lef is stale: copy build/lef/vtc.lef after make lef"
