import os
import re
import subprocess
from pathlib import Path

import pya
import pytest

from boats.layout import vtc

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "boats" / "layout" / "vtc.py"
SIZES = ROOT / "design" / "vtc.sizes.toml"
PORTS = {"VDD", "VSS", "IBIAS", "VIN", "RST", "RAMP", "OUT"}


def generate(tmp_path, sizes_text=None):
    sizes = SIZES
    if sizes_text is not None:
        sizes = tmp_path / "sizes.toml"
        sizes.write_text(sizes_text)
    gds = tmp_path / "vtc.gds"
    env = dict(os.environ)
    env.setdefault("PDK_ROOT", "/opt/pdk")
    env["KLAYOUT_PATH"] = f"{env['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout"
    run = subprocess.run(["klayout", "-zz", "-r", str(SCRIPT), "-rd", f"sizes={sizes}", "-rd", f"output={gds}"],
                         env=env, capture_output=True, text=True, timeout=300)
    return run, gds


def set_size(text, block, device, key, value):
    pattern = re.compile(r"(\[%s\.%s\]\n(?:[^\[]*?\n)?)%s = [^\n]*" % (block, device, key))
    text, count = pattern.subn(lambda match: f"{match.group(1)}{key} = {value}", text, count=1)
    assert count == 1, f"{block}.{device}.{key} not in the sizes file"
    return text


# drop spacing
def test_drops_of_different_nets_closer_than_the_pitch_conflict():
    pins = [("C1", 3.0, 0.0), ("VDD", 1.0, 0.0), ("PBF", 1.5, 0.0)]
    assert vtc.drop_conflicts(pins) == [("VDD", "PBF", 0.5, 1.0)]


def test_drops_of_one_net_may_touch():
    assert vtc.drop_conflicts([("E", 1.0), ("E", 1.2), ("RAMP", 1.8)]) == []


# the generator
def test_generator_draws_both_blocks_and_labels_every_port(tmp_path):
    run, gds = generate(tmp_path)
    assert run.returncode == 0, run.stderr
    layout = pya.Layout()
    layout.read(str(gds))
    top = layout.top_cells()
    assert [cell.name for cell in top] == ["vtc"]
    children = {layout.cell(instance.cell_index).name for instance in top[0].each_inst()}
    assert children == {"vtc_ramp", "vtc_comparator"}

    labels = set()
    for layer in layout.layer_indexes():
        info = layout.get_info(layer)
        if info.datatype == 25:
            labels |= {shape.text_string for shape in top[0].shapes(layer).each() if shape.is_text()}
    assert labels == PORTS

    box = top[0].dbbox()
    assert box.width() * box.height() < 30000


def test_generator_draws_the_sizes_file(tmp_path):
    text = set_size(SIZES.read_text(), "vtc_ramp", "CR", "w", 31.5)
    text = set_size(text, "vtc_ramp", "CR", "l", 29.0)
    run, gds = generate(tmp_path, text)
    assert run.returncode == 0, run.stderr
    layout = pya.Layout()
    layout.read(str(gds))

    mim_layer = layout.layer(36, 0)
    sides = []
    shape_iterator = layout.top_cells()[0].begin_shapes_rec(mim_layer)
    while not shape_iterator.at_end():
        bounds = shape_iterator.shape().dbbox().transformed(shape_iterator.dtrans())
        sides.append((round(bounds.width(), 3), round(bounds.height(), 3)))
        shape_iterator.next()
    assert (31.5, 29.0) in sides or (29.0, 31.5) in sides


def test_generator_refuses_a_source_array_it_cannot_draw(tmp_path):
    run, gds = generate(tmp_path, set_size(SIZES.read_text(), "vtc_ramp", "MPS", "m", 3))
    assert run.returncode != 0
    assert not gds.exists()
    assert "source array" in run.stdout + run.stderr


@pytest.mark.parametrize("count", [2, 3])
def test_generator_refuses_more_than_one_emitter(tmp_path, count):
    run, gds = generate(tmp_path, set_size(SIZES.read_text(), "vtc_comparator", "Q1", "nx", count))
    assert run.returncode != 0
    assert not gds.exists()
    assert f"Q1 is drawn with one emitter, not nx = {count}" in run.stdout + run.stderr


# shielded run
def test_a_channel_pin_of_the_shielded_net_is_refused():
    item = vtc.Item("refused_pin")
    with pytest.raises(RuntimeError, match="leaves by its shielded run"):
        item.pin(vtc.SHIELDED, 1.0, 1.0)
    item.pin("VSS", 1.0, 1.0)
    assert item.pins == [("VSS", 1.0, 1.0, vtc.M1)]


def test_slivers_and_specks_leave_the_shields():
    region = vtc.to_region([pya.DBox(0, 0, 10, 0.3), pya.DBox(0, 1, 10, 1.15), pya.DBox(0, 2, 0.3, 2.3)])
    kept = vtc.opened(region, 0.2, 0.144)
    assert [piece.bbox().to_dtype(vtc.layout.dbu) for piece in kept.each()] == [pya.DBox(0, 0, 10, 0.3)]

    # just over the width and the area stays
    region = vtc.to_region([pya.DBox(0, 0, 0.21, 0.7)])
    assert vtc.opened(region, 0.2, 0.144).area() == region.area()
