import re
import shutil
from pathlib import Path

import pytest

from conftest import ROOT, XschemError, spoiled, xschem_netlist

XSCHEM = ROOT / "xschem"
SYMBOL = XSCHEM / "vtc.sym"
TESTBENCH = XSCHEM / "vtc_testbench.sch"
DIRECTIONS = {"inout": "B", "in": "I", "out": "O"}


class SymbolError(Exception):
    pass


def netlist_lines(text):
    """The netlist's lines with continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def cell_ports(text, cell="vtc"):
    """The .subckt line's ports and the *.PININFO pairs after it."""
    lines = netlist_lines(text)
    found = [index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", cell]]
    if len(found) != 1:
        raise SymbolError(f".subckt {cell} found {len(found)} times")
    ports = lines[found[0]].split()[2:]

    after = lines[found[0] + 1] if found[0] + 1 < len(lines) else ""
    if not after.startswith("*.PININFO "):
        raise SymbolError(f".subckt {cell} is not followed by *.PININFO")
    pininfo = []
    for word in after.split()[1:]:
        match = re.fullmatch(r"([^:]+):([BIO])", word)
        if not match:
            raise SymbolError(f"*.PININFO of {cell}: garbled entry {word!r}")
        pininfo.append(match.groups())
    return ports, pininfo


def instance_nets(text, name, cell="vtc"):
    """The nets on an instance line, in the order that it lists them."""
    found = [line.split() for line in netlist_lines(text) if line.split()[:1] == [name]]
    if len(found) != 1:
        raise SymbolError(f"instance {name} found {len(found)} times")
    if found[0][-1] != cell:
        raise SymbolError(f"instance {name} is of {found[0][-1]}, not {cell}")
    return found[0][1:-1]


def symbol_pins(path):
    """The symbol's pins as (name, direction) pairs, in the order of their records."""
    try:
        text = path.read_text()
    except OSError as error:
        raise SymbolError(f"{path}: cannot read ({error.strerror})") from None
    pins = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("B 5 "):
            continue
        name = re.search(r"[{ ]name=([^\s}]+)", line)
        direction = re.search(r"[{ ]dir=([^\s}]+)", line)
        if not name or not direction or direction.group(1) not in DIRECTIONS:
            raise SymbolError(f"{path.name}:{number}: pin without a name or a known direction")
        pins.append((name.group(1), DIRECTIONS[direction.group(1)]))
    if not pins:
        raise SymbolError(f"{path.name}: no pins")
    return pins


def pin_faults(testbench_netlist, cell_netlist, symbol):
    """Differences between the testbench's x1, the symbol and the cell's netlist; empty when they agree."""
    ports, pininfo = cell_ports(cell_netlist.read_text())
    nets = instance_nets(testbench_netlist.read_text(), "x1")
    pins = symbol_pins(symbol)
    faults = []
    if nets != ports:
        faults.append(f"x1 lists {' '.join(nets)}, the cell's .subckt line {' '.join(ports)}")

    # xschem takes the .subckt order from the symbol and the *.PININFO order from the schematic's pins, so the
    # symbol is held to the schematic's port order as well as to its directions
    if pins != pininfo:
        faults.append(f"the symbol's pins {' '.join(map(':'.join, pins))} differ from the cell's *.PININFO "
                      f"{' '.join(map(':'.join, pininfo))}")
    if ports != [name for name, _ in pininfo]:
        faults.append(f"the cell's .subckt line {' '.join(ports)} is not in the order of its *.PININFO")
    return faults


@pytest.fixture(scope="module")
def testbench_netlist(tmp_path_factory):
    return xschem_netlist(TESTBENCH, tmp_path_factory.mktemp("testbench"))


def copied_design(folder):
    """The schematics and symbols copied into folder/xschem, so that a symbol can be changed there."""
    design = folder / "xschem"
    design.mkdir()
    for path in [*XSCHEM.glob("*.sch"), *XSCHEM.glob("*.sym")]:
        shutil.copy(path, design)
    return design


def copied(path, folder):
    return Path(shutil.copy(path, folder))


def exchange_records(first, second):
    def spoil(lines):
        lines = list(lines)
        one, other = (next(index for index, line in enumerate(lines)
                           if line.startswith("B 5 ") and f"name={name} " in line) for name in (first, second))
        lines[one], lines[other] = lines[other], lines[one]
        return lines
    return spoil


def exchange_names(first, second):
    def spoil(lines):
        swapped = {f"name={first} ": f"name={second} ", f"name={second} ": f"name={first} "}
        return [re.sub(rf"name=({first}|{second}) ", lambda match: swapped[match.group(0)], line)
                if line.startswith("B 5 ") else line for line in lines]
    return spoil


# committed design

def test_testbench_places_the_cell_in_port_order(testbench_netlist, cell_netlist):
    assert pin_faults(testbench_netlist, cell_netlist, SYMBOL) == []


def test_cell_netlist_keeps_its_ports_and_directions(cell_netlist):
    ports, pininfo = cell_ports(cell_netlist.read_text())
    assert ports == ["VDD", "VSS", "IBIAS", "VIN", "RST", "RAMP", "OUT"]
    assert pininfo == [("VDD", "B"), ("VSS", "B"), ("IBIAS", "I"), ("VIN", "I"), ("RST", "I"), ("RAMP", "O"),
                       ("OUT", "O")]


# symbols that must fail

@pytest.mark.parametrize("first, second", [("VIN", "RST"), ("RST", "VIN"), ("RAMP", "OUT"), ("VDD", "VSS")])
def test_symbol_with_two_pin_records_exchanged_fails(tmp_path, cell_netlist, first, second):
    design = copied_design(tmp_path)
    spoiled(design / "vtc.sym", exchange_records(first, second))
    faults = pin_faults(xschem_netlist(design / TESTBENCH.name, tmp_path), cell_netlist, design / "vtc.sym")
    assert any(fault.startswith("x1 lists ") for fault in faults)
    assert any(fault.startswith("the symbol's pins ") for fault in faults)


@pytest.mark.parametrize("first, second", [("VIN", "RST"), ("IBIAS", "RST")])
def test_symbol_with_two_pin_names_exchanged_fails(tmp_path, cell_netlist, first, second):
    # The nets stay on the same places, so x1 keeps its order and only the symbol's pins give the fault away.
    design = copied_design(tmp_path)
    spoiled(design / "vtc.sym", exchange_names(first, second))
    faults = pin_faults(xschem_netlist(design / TESTBENCH.name, tmp_path), cell_netlist, design / "vtc.sym")
    assert len(faults) == 1 and faults[0].startswith("the symbol's pins ")


def test_symbol_with_a_wrong_direction_fails(tmp_path, testbench_netlist, cell_netlist):
    symbol = spoiled(copied(SYMBOL, tmp_path), lambda lines: [
        line.replace("{name=OUT dir=out}", "{name=OUT dir=in}") for line in lines])
    faults = pin_faults(testbench_netlist, cell_netlist, symbol)
    assert len(faults) == 1 and "OUT:I" in faults[0]


def test_cell_netlist_out_of_pininfo_order_fails(tmp_path, testbench_netlist, cell_netlist):
    cell = spoiled(copied(cell_netlist, tmp_path), lambda lines: [
        line.replace(".subckt vtc VDD VSS IBIAS VIN RST", ".subckt vtc VDD VSS IBIAS RST VIN") for line in lines])
    faults = pin_faults(testbench_netlist, cell, SYMBOL)
    assert any("not in the order of its *.PININFO" in fault for fault in faults)


# inputs that must fail

def test_netlist_without_the_instance_fails(tmp_path, testbench_netlist, cell_netlist):
    bench = spoiled(copied(testbench_netlist, tmp_path), lambda lines: [
        line for line in lines if not line.startswith("x1 ")])
    with pytest.raises(SymbolError, match="instance x1 found 0 times"):
        pin_faults(bench, cell_netlist, SYMBOL)


def test_instance_of_another_cell_fails(tmp_path, testbench_netlist, cell_netlist):
    bench = spoiled(copied(testbench_netlist, tmp_path), lambda lines: [
        re.sub(r" vtc$", " vtc_ramp", line) if line.startswith("x1 ") else line for line in lines])
    with pytest.raises(SymbolError, match="is of vtc_ramp"):
        pin_faults(bench, cell_netlist, SYMBOL)


@pytest.mark.parametrize("spoil, message", [
    (lambda lines: [line for line in lines if not line.startswith("*.PININFO VDD")], "not followed by"),
    (lambda lines: [line.replace("VIN:I", "VIN:X") for line in lines], "garbled entry 'VIN:X'"),
    (lambda lines: [line for line in lines if not line.startswith(".subckt vtc ")], "found 0 times"),
])
def test_garbled_cell_netlist_fails(tmp_path, testbench_netlist, cell_netlist, spoil, message):
    cell = spoiled(copied(cell_netlist, tmp_path), spoil)
    with pytest.raises(SymbolError, match=re.escape(message)):
        pin_faults(testbench_netlist, cell, SYMBOL)


def test_pin_without_direction_fails(tmp_path, testbench_netlist, cell_netlist):
    symbol = spoiled(copied(SYMBOL, tmp_path), lambda lines: [
        line.replace(" dir=in}", "}", 1) if "name=VIN " in line else line for line in lines])
    with pytest.raises(SymbolError, match=r"vtc\.sym:\d+: pin without"):
        pin_faults(testbench_netlist, cell_netlist, symbol)


def test_missing_symbol_fails(tmp_path, testbench_netlist, cell_netlist):
    with pytest.raises(SymbolError, match="cannot read"):
        pin_faults(testbench_netlist, cell_netlist, tmp_path / "vtc.sym")


def test_missing_xschem_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(XschemError, match="xschem not found"):
        xschem_netlist(TESTBENCH, tmp_path)


def test_schematic_that_xschem_cannot_read_fails(tmp_path):
    with pytest.raises(XschemError, match="no netlist"):
        xschem_netlist(tmp_path / "nothing.sch", tmp_path)
