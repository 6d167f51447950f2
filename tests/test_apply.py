import shutil
from decimal import Decimal
from pathlib import Path

import pytest

from boats import apply, schematic
from boats.schematic import SchematicError

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "design" / "vtc.sizes.toml"
CELLS = ("vtc_ramp", "vtc_comparator")


@pytest.fixture
def design(tmp_path):
    for cell in CELLS:
        shutil.copy(ROOT / "xschem" / f"{cell}.sch", tmp_path)
    shutil.copy(SIZES, tmp_path)
    return tmp_path


def paths(folder):
    return tuple(folder / f"{cell}.sch" for cell in CELLS)


def edit(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1, old
    path.write_text(text.replace(old, new))


# spelling of sizes

@pytest.mark.parametrize("text, value, spelled", [
    ("4u", Decimal("3.5e-6"), "3.5u"),
    ("36.5e-6", Decimal("35e-6"), "35e-6"),
    ("0.000004", Decimal("5e-6"), "0.000005"),
])
def test_sizes_keep_the_instance_spelling(text, value, spelled):
    assert apply.spelled(text, value) == spelled


# stamping

def test_committed_sizes_change_nothing(design):
    before = [path.read_text() for path in paths(design)]
    assert apply.apply(design / "vtc.sizes.toml", paths(design)) == []
    assert [path.read_text() for path in paths(design)] == before


def test_new_sizes_reach_the_schematics_and_nothing_else(design):
    sizes = design / "vtc.sizes.toml"
    edit(sizes, "w = 36.5\nl = 36.5\n", "w = 35.0\nl = 35.0\n")
    edit(sizes, "m = 6\nnote = \"reset current limit", "m = 5\nnote = \"reset current limit")
    edit(sizes, "[vtc_comparator.Q2]\nmodel = \"npn13G2\"\nnx = 1", "[vtc_comparator.Q2]\nmodel = \"npn13G2\"\nnx = 2")
    before = {path: path.read_text().split("\n") for path in paths(design)}
    made = apply.apply(sizes, paths(design))
    assert sorted(made) == ["vtc_comparator.Q2: Nx 1 -> 2", "vtc_ramp.CR: l 36.5e-6 -> 35e-6", "vtc_ramp.CR: w 36.5e-6 -> 35e-6",
                    "vtc_ramp.MNI: m 6 -> 5"]
    changed = sum(a != b for path in paths(design) for a, b in zip(before[path], path.read_text().split("\n")))
    assert changed == 4
    assert schematic.check(list(paths(design)), sizes) == []

    # a second pass finds nothing to do
    assert apply.apply(sizes, paths(design)) == []


def test_an_entry_without_an_instance_fails(design):
    sizes = design / "vtc.sizes.toml"
    sizes.write_text(sizes.read_text() + '\n[vtc_ramp.MNX]\nmodel = "sg13_hv_nmos"\nw = 1.0\nl = 1.0\nng = 1\nm = 1\n')
    with pytest.raises(SchematicError, match="vtc_ramp.MNX is in the sizes file but not drawn"):
        apply.apply(sizes, paths(design))


def test_an_instance_without_an_entry_fails(design):
    sizes = design / "vtc.sizes.toml"
    text = sizes.read_text()
    start = text.index("[vtc_ramp.MNV]")
    sizes.write_text(text[:start] + text[text.index("\n[", start) + 1:])
    with pytest.raises(SchematicError, match="vtc_ramp.MNV has no entry"):
        apply.apply(sizes, paths(design))


def test_a_model_that_differs_fails(design):
    sizes = design / "vtc.sizes.toml"
    edit(sizes, "[vtc_ramp.MNS]\nmodel = \"sg13_hv_nmos\"", "[vtc_ramp.MNS]\nmodel = \"sg13_lv_nmos\"")
    with pytest.raises(SchematicError, match="MNS is drawn as sg13_hv_nmos, the sizes file has sg13_lv_nmos"):
        apply.apply(sizes, paths(design))


def test_a_size_with_no_attribute_line_fails(design):
    edit(design / "vtc_ramp.sch", "{name=MNS\nl=0.45u\n", "{name=MNS\n")
    with pytest.raises(SchematicError, match="MNS has no l line to set"):
        apply.apply(design / "vtc.sizes.toml", paths(design))


def test_a_sizes_file_naming_a_cell_without_its_schematic_fails(design):
    with pytest.raises(SchematicError, match="no schematic given for vtc_comparator"):
        apply.apply(design / "vtc.sizes.toml", paths(design)[:1])


def test_a_garbled_schematic_fails(design):
    edit(design / "vtc_ramp.sch", "{name=MNS\n", "{name=MNS\n\"unclosed\n")
    with pytest.raises(SchematicError):
        apply.apply(design / "vtc.sizes.toml", paths(design))
