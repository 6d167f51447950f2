import re
import shutil
import subprocess
import sys
from decimal import Decimal
from pathlib import Path

import pytest

from boats import schematic
from boats.schematic import SchematicError

ROOT = Path(__file__).resolve().parents[1]
XSCHEM = ROOT / "xschem"
SIZES = ROOT / "design" / "vtc.sizes.toml"
CASES = ROOT / "tests" / "cases" / "schematic"
CELLS = ("vtc_ramp", "vtc_comparator", "vtc")


@pytest.fixture
def design(tmp_path):
    for cell in CELLS:
        shutil.copy(XSCHEM / f"{cell}.sch", tmp_path)
    shutil.copy(SIZES, tmp_path)
    return tmp_path


def check(folder):
    return schematic.check([folder / f"{cell}.sch" for cell in CELLS], folder / SIZES.name)


def instance_block(text, name):
    start = text.index(f"{{name={name}\n")
    return start, text.index("}", start) + 1


def set_attribute(path, name, key, value):
    text = path.read_text()
    start, end = instance_block(text, name)
    block, count = re.subn(rf"\n{key}=[^\n]*\n", lambda _: f"\n{key}={value}\n", text[start:end])
    assert count == 1, f"{name} has no single {key}"
    path.write_text(text[:start] + block + text[end:])


def drop_attribute(path, name, key):
    text = path.read_text()
    start, end = instance_block(text, name)
    block, count = re.subn(rf"\n{key}=[^\n]*", "", text[start:end])
    assert count == 1
    path.write_text(text[:start] + block + text[end:])


def drop_instance(path, name):
    text = path.read_text()
    start, end = instance_block(text, name)
    line_start = text.rindex("\n", 0, start) + 1
    path.write_text(text[:line_start] + text[end + 1:])


def drop_entry(path, key):
    lines = path.read_text().splitlines(keepends=True)
    first = lines.index(f"[{key}]\n")
    last = first + 1
    while last < len(lines) and not lines[last].startswith("["):
        last += 1
    path.write_text("".join(lines[:first] + lines[last:]))


def set_entry(path, key, field, value):
    text = path.read_text()
    start = text.index(f"[{key}]\n")
    end = text.find("\n[", start + 1)
    end = len(text) if end < 0 else end
    block, count = re.subn(rf"\n{field} = [^\n]*", lambda _: f"\n{field} = {value}", text[start:end])
    assert count == 1
    path.write_text(text[:start] + block + text[end:])


# committed design

def test_committed_schematics_agree_with_the_sizes_file():
    found = schematic.check([XSCHEM / f"{cell}.sch" for cell in CELLS], SIZES)
    assert found == []


def test_every_sized_device_is_drawn_once():
    sizes = schematic.read_sizes(SIZES)
    for cell, entries in sizes.items():
        instances = schematic.read_schematic(XSCHEM / f"{cell}.sch")
        names = [instance.name for instance in instances if instance.is_kit_device]
        assert sorted(names) == sorted(entries)


def test_top_cell_has_no_kit_devices_and_both_blocks():
    instances = schematic.read_schematic(XSCHEM / "vtc.sch")
    assert not [instance for instance in instances if instance.is_kit_device]
    assert {instance.name: instance.symbol for instance in instances if instance.name.startswith("x")} == {
        "xramp": "vtc_ramp.sym", "xcomp": "vtc_comparator.sym"}


# numbers

@pytest.mark.parametrize("text", ["4u", "4e-6", "4.0 um", "4.0um", "4000n", "0.004m", "4U"])
def test_same_width_in_other_units(text):
    assert schematic.number(text) == Decimal("4e-6")


@pytest.mark.parametrize("text", ["4x", "4uu", "{W}", "", "u4", "4 meters"])
def test_not_a_number(text):
    with pytest.raises(ValueError):
        schematic.number(text)


# sizes

@pytest.mark.parametrize("width", ["4.04u", "3.96u"])
def test_width_one_percent_off_is_reported(design, width):
    set_attribute(design / "vtc_ramp.sch", "MNB", "w", width)
    found = check(design)
    assert len(found) == 1
    assert found[0].startswith("vtc_ramp.MNB ") and f"w={width}" in found[0]


@pytest.mark.parametrize("width", ["4e-6", '"4.0 um"', "4000n"])
def test_width_in_other_units_is_not_reported(design, width):
    set_attribute(design / "vtc_ramp.sch", "MNB", "w", width)
    assert check(design) == []


def test_length_off_by_far_less_than_a_tolerance_is_reported(design):
    set_attribute(design / "vtc_ramp.sch", "MNS", "l", "0.4500001u")
    found = check(design)
    assert len(found) == 1 and "vtc_ramp.MNS" in found[0] and "l=0.4500001u" in found[0]


def test_decimal_lengths_that_floats_would_round_are_equal(design):
    set_attribute(design / "vtc_ramp.sch", "MNS", "l", "0.45e-6")
    set_attribute(design / "vtc_comparator.sch", "MNI1", "w", "600n")
    assert check(design) == []


@pytest.mark.parametrize("cell, name, key, value", [
    ("vtc_ramp", "MPS", "m", "3"),
    ("vtc_ramp", "MPS", "ng", "2"),
    ("vtc_comparator", "RS", "b", "9"),
    ("vtc_comparator", "Q1", "Nx", "2"),
    ("vtc_ramp", "CR", "l", "36.6e-6"),
    ("vtc_ramp", "DCL", "w", "5u"),
])
def test_each_size_is_compared(design, cell, name, key, value):
    set_attribute(design / f"{cell}.sch", name, key, value)
    found = check(design)
    assert len(found) == 1 and found[0].startswith(f"{cell}.{name} ") and f"{key}={value}" in found[0]


def test_size_changed_in_the_sizes_file_is_reported(design):
    set_entry(design / SIZES.name, "vtc_comparator.MPT", "w", "4.04")
    found = check(design)
    assert len(found) == 1 and "vtc_comparator.MPT" in found[0] and "4.04 um" in found[0]


def test_lower_case_nx_on_an_npn_is_reported(design):
    # xschem reads Nx only, so nx=1 leaves the netlist on the symbol's default
    path = design / "vtc_comparator.sch"
    path.write_text(path.read_text().replace("Nx=1", "nx=1", 1))
    found = check(design)
    assert len(found) == 1 and "Nx not set" in found[0]


def test_size_missing_from_the_instance_is_reported(design):
    drop_attribute(design / "vtc_ramp.sch", "MPK", "w")
    found = check(design)
    assert len(found) == 1 and "vtc_ramp.MPK" in found[0] and "w not set" in found[0]


def test_size_only_on_the_instance_is_reported(design):
    set_attribute(design / "vtc_ramp.sch", "DCL", "spiceprefix", "X\nm=2")
    found = check(design)
    assert len(found) == 1 and "vtc_ramp.DCL" in found[0] and "m=2" in found[0]


# devices and models

def test_device_removed_from_the_schematic_is_reported(design):
    drop_instance(design / "vtc_comparator.sch", "MPL")
    found = check(design)
    assert found == ["vtc_comparator.MPL: in the sizes file, no instance in vtc_comparator.sch"]


def test_device_removed_from_the_sizes_file_is_reported(design):
    drop_entry(design / SIZES.name, "vtc_ramp.MNV")
    found = check(design)
    assert len(found) == 1
    assert found[0].startswith("vtc_ramp.MNV ") and "no entry in the sizes file" in found[0]


def test_schematic_not_given_reports_each_device(design):
    found = schematic.check([design / "vtc_ramp.sch"], design / SIZES.name)
    comparator = schematic.read_sizes(SIZES)["vtc_comparator"]
    assert len(found) == len(comparator)
    assert all("not given" in line for line in found)


def test_wrong_model_on_the_instance_is_reported(design):
    set_attribute(design / "vtc_ramp.sch", "MPK", "model", "sg13_lv_pmos")
    found = check(design)
    assert len(found) == 1 and "vtc_ramp.MPK" in found[0] and "model sg13_lv_pmos" in found[0]


def test_wrong_model_in_the_sizes_file_is_reported(design):
    set_entry(design / SIZES.name, "vtc_comparator.RL1", "model", '"rhigh"')
    found = check(design)
    assert len(found) == 1 and "vtc_comparator.RL1" in found[0] and "model rppd" in found[0]


def test_missing_model_attribute_is_reported(design):
    drop_attribute(design / "vtc_ramp.sch", "MNB", "model")
    found = check(design)
    assert len(found) == 1 and "no model attribute" in found[0]


def test_device_left_out_of_the_netlist_is_reported(design):
    set_attribute(design / "vtc_ramp.sch", "MNS", "spiceprefix", "X\nspice_ignore=true")
    found = check(design)
    assert len(found) == 1 and "vtc_ramp.MNS" in found[0] and "spice_ignore" in found[0]


# inputs that must fail

def test_garbled_instance_line_fails():
    with pytest.raises(SchematicError, match=r"garbled_instance\.sch:8: garbled record"):
        schematic.read_schematic(CASES / "garbled_instance.sch")


def test_unclosed_attributes_fail():
    with pytest.raises(SchematicError, match=r"unclosed_attributes\.sch:8: .*never closed"):
        schematic.read_schematic(CASES / "unclosed_attributes.sch")


@pytest.mark.parametrize("line, message", [
    ("Q 1 2 3 4 {}", "unknown record"),
    ("N 0 0 10 {lab=A}", "a field is missing"),
    ("N 0 0 x 10 {lab=A}", "expected a number"),
    ("C {lab_pin.sym} 0 0 4 0 {name=p99 lab=A}", "bad rotation"),
    ("C {lab_pin.sym} 0 0 0 0 {name=p99 lab=A} 5", "unexpected text"),
    ("C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R9 w 1u}", "attribute without '='"),
    ('C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R9 w="1u}', "never closed"),
])
def test_garbled_line_fails_naming_file_and_line(design, line, message):
    path = design / "vtc_ramp.sch"
    lines = path.read_text().splitlines()
    lines.insert(7, line)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SchematicError, match=rf"vtc_ramp\.sch:8: .*{re.escape(message)}"):
        schematic.read_schematic(path)


def test_size_that_is_not_a_number_fails(design):
    # Escape the braces, as xschem writes them inside an attribute block.
    set_attribute(design / "vtc_ramp.sch", "MNB", "w", "\\{W\\}")
    with pytest.raises(SchematicError, match=r"vtc_ramp\.sch:\d+: vtc_ramp\.MNB w='\{W\}'"):
        check(design)


def test_duplicate_instance_fails(design):
    path = design / "vtc_ramp.sch"
    path.write_text(path.read_text().replace("{name=MNL1\n", "{name=MNB\n"))
    with pytest.raises(SchematicError, match=r"MNB is also on line"):
        check(design)


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(SchematicError, match=r"nothing\.sch: cannot read"):
        schematic.read_schematic(tmp_path / "nothing.sch")


def test_missing_sizes_file_fails(tmp_path):
    with pytest.raises(SchematicError, match=r"nothing\.toml: cannot read"):
        schematic.read_sizes(tmp_path / "nothing.toml")


def test_sizes_entry_without_model_fails():
    with pytest.raises(SchematicError, match=r"no_model\.sizes\.toml: vtc_ramp\.MNL1 has no model"):
        schematic.read_sizes(CASES / "no_model.sizes.toml")


def test_sizes_width_as_text_fails():
    with pytest.raises(SchematicError, match=r"vtc_ramp\.MNB\.w = '4u' is not a number"):
        schematic.read_sizes(CASES / "width_as_text.sizes.toml")


def test_garbled_sizes_file_fails(tmp_path):
    path = tmp_path / "bad.toml"
    path.write_text("[vtc_ramp.MNB]\nmodel = sg13_hv_nmos\n")
    with pytest.raises(SchematicError, match=r"bad\.toml: .*line 2"):
        schematic.read_sizes(path)


def test_empty_sizes_file_fails(tmp_path):
    path = tmp_path / "empty.toml"
    path.write_text("# nothing yet\n")
    with pytest.raises(SchematicError, match="no devices"):
        schematic.read_sizes(path)


# command line

def run(*args):
    return subprocess.run([sys.executable, "-m", "boats.schematic", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_line_passes_on_the_committed_design():
    result = run(SIZES, *(XSCHEM / f"{cell}.sch" for cell in CELLS))
    assert result.returncode == 0, result.stdout + result.stderr


def test_command_line_fails_on_a_difference(design):
    set_attribute(design / "vtc_ramp.sch", "MNB", "w", "4.04u")
    result = run(design / SIZES.name, *(design / f"{cell}.sch" for cell in CELLS))
    assert result.returncode == 1 and "vtc_ramp.MNB" in result.stdout


def test_command_line_fails_on_a_missing_file(tmp_path):
    result = run(SIZES, tmp_path / "nothing.sch")
    assert result.returncode not in (0, 1) and "cannot read" in result.stderr
