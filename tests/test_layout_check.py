import json
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pya
import pytest

from boats.layout import check
from conftest import run_wrapped_generator, script_module

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "tests" / "cases" / "layout"
CASES = None            # written by the fixture below
SIZES = ROOT / "design" / "vtc.sizes.toml"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
UNREADABLE = ("empty.gds", "not_gds.gds", "truncated.gds")
RULES = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"


def traced(name):
    layout, top = check.load(CASES / name)
    return layout, top, check.Nets(layout, top)


def case_sizes():
    with open(CASES / "sizes.toml", "rb") as file:
        return tomllib.load(file)


def run_check(gds, sizes=SIZES):
    return subprocess.run([sys.executable, "-m", "boats.layout.check", "--gds", str(gds), "--sizes", str(sizes)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


# the cases, from their generator
# The project commits no GDS, so the cases are written afresh for each run of the tests.
@pytest.fixture(scope="module", autouse=True)
def written_cases(tmp_path_factory):
    global CASES
    generator = script_module(SOURCE / "make_cases.py")
    generator.FOLDER = tmp_path_factory.mktemp("layout_cases")
    generator.main()
    CASES = generator.FOLDER
    yield CASES


def test_rule_values_are_the_kit_decks():
    values = json.loads(RULES.read_text())["drc_rules"]
    assert (check.NW_B1, check.NBL_C, check.NBL_D) == (values["NW_b1"], values["NBL_c"], values["NBL_d"])


# net tracing
def test_gate_across_diffusion_keeps_source_and_drain_apart():
    *_, nets = traced("nets_channel.gds")
    assert check.check_ports(nets, ("VDD", "VSS", "IBIAS")).failures == []
    *_, nets = traced("nets_no_channel.gds")
    assert check.check_ports(nets, ("VDD", "VSS", "IBIAS")).failures == ["labels VDD and VSS are one net"]


def test_poly_resistor_keeps_its_ends_apart():
    *_, nets = traced("nets_resistor.gds")
    assert check.check_ports(nets, ("VIN", "RAMP")).failures == []
    *_, nets = traced("nets_unmarked_resistor.gds")
    assert check.check_ports(nets, ("VIN", "RAMP")).failures == ["labels RAMP and VIN are one net"]


def test_stack_joins_diffusion_gatpoly_and_every_metal():
    *_, nets = traced("nets_stack.gds")
    assert check.check_ports(nets, ("RST",)).failures == []


@pytest.mark.parametrize("cut", ["cont", "via1", "via2", "via3", "via4", "topvia1"])
def test_stack_without_one_cut_splits_the_port(cut):
    *_, nets = traced(f"nets_stack_no_{cut}.gds")
    assert check.check_ports(nets, ("RST",)).failures == ["RST comes out as 2 nets: its labels are not connected"]


def test_split_port_and_label_off_metal_fail():
    *_, nets = traced("nets_split_port.gds")
    failures = check.check_ports(nets, ("VSS", "OUT")).failures
    assert failures == ["label OUT at (6.000, 0.500) on 30/25 lies on no Metal3",
                        "VSS comes out as 2 nets: its labels are not connected"]


def test_missing_port_label_fails():
    *_, nets = traced("nets_channel.gds")
    assert check.check_ports(nets, ("VDD", "VSS", "IBIAS", "OUT")).failures == ["no label OUT on Metal1 to Metal5"]


def test_nets_by_name_and_place():
    *_, nets = traced("nets_channel.gds")
    assert nets.name_at(check.M1, pya.DPoint(0.5, 0.5)) == "VDD"
    assert nets.name_at(check.M1, pya.DPoint(10.0, 10.0)) is None
    assert nets.name_at(check.ACTIV, pya.DBox(0.0, 0.0, 1.0, 1.0)) == "VDD"
    assert nets.name_at(check.ACTIV, pya.DBox(3.0, 0.0, 4.0, 1.0)) == "VSS"
    with pytest.raises(check.CheckError, match="lies on 2 nets: VDD, VSS"):
        nets.name_at(check.ACTIV, pya.DBox(0.0, 0.0, 4.0, 1.0))
    assert nets.region("VDD", check.M1).area() * nets.dbu ** 2 == pytest.approx(0.09)
    assert nets.region("VDD", check.ACTIV).area() * nets.dbu ** 2 == pytest.approx(1.5)
    assert nets.name_at(check.M1, nets.region("VSS", check.M1)) == "VSS"
    with pytest.raises(check.CheckError, match="no net OUT"):
        nets.region("OUT", check.M1)


# guard ring
@pytest.mark.parametrize("name, failure", [
    ("ring_open_side.gds", "HBT at (0.000, 0.225) lies in no closed p+ ring outside its PCell"),
    ("ring_pcell_only.gds", "HBT at (0.000, 0.225) lies in no closed p+ ring outside its PCell"),
    ("ring_no_contacts.gds", "guard ring (-5.160, -4.575; 5.160, 5.025) has no contact under Metal1"),
    ("ring_no_metal.gds", "guard ring (-5.160, -4.575; 5.160, 5.025) has no contact under Metal1"),
    ("ring_vdd.gds", "guard ring (-5.160, -4.575; 5.160, 5.025) is tied to VDD, not VSS"),
    ("ring_gap_past_limit.gds", "guard ring (-5.160, -4.575; 5.160, 5.025): contacts 1.505 um apart round"
                                " (-2.107, -4.275), over the 1.5 um limit"),
    ("ring_no_hbt.gds", "no HBT found: no npn13G2 cell in the layout"),
    ("ring_loose_marker.gds", "HBT marker TRANS at (-2.450, 5.500; 2.450, 8.000) lies in no npn13G2 cell"),
])
def test_guard_ring_faults_fail(name, failure):
    layout, top, nets = traced(name)
    failures = check.check_guard_rings(nets, check.find_hbts(layout, top)).failures
    assert failure in failures


@pytest.mark.parametrize("name, contacts, gap", [("ring_closed.gds", 104, 0.36), ("ring_gap_at_limit.gds", 101, 1.5)])
def test_closed_contacted_ring_on_vss_passes(name, contacts, gap):
    layout, top, nets = traced(name)
    result = check.check_guard_rings(nets, check.find_hbts(layout, top))
    assert result.failures == []
    assert result.figures["hbts"] == 1
    [ring] = result.figures["rings"]
    assert (ring["contacts"], ring["uncovered"], ring["net"]) == (contacts, 0, "VSS")
    assert ring["gap"] == pytest.approx(gap, abs=1e-6)


def test_uncontacted_ring_is_not_on_vss_either():
    layout, top, nets = traced("ring_no_contacts.gds")
    failures = check.check_guard_rings(nets, check.find_hbts(layout, top)).failures
    assert any(re.fullmatch(r"guard ring .* is tied to \$\d+, not VSS", failure) for failure in failures)


@pytest.mark.parametrize("name", ["ring_gaps_worst_first.gds", "ring_gaps_worst_last.gds"])
def test_largest_of_two_contact_gaps_is_found_in_either_order(name):
    layout, top, nets = traced(name)
    result = check.check_guard_rings(nets, check.find_hbts(layout, top))
    assert result.figures["rings"][0]["gap"] == pytest.approx(1.505, abs=1e-6)
    assert len(result.failures) == 1 and "contacts 1.505 um apart" in result.failures[0]


def test_hbt_count_is_held_against_the_sizes_file():
    layout, top, nets = traced("ring_closed.gds")
    with open(SIZES, "rb") as file:
        sizes = tomllib.load(file)
    failures = check.check_guard_rings(nets, check.find_hbts(layout, top), sizes).failures
    assert failures == ["1 HBT(s) drawn, the sizes file lists 3: vtc_comparator.Q1 vtc_comparator.Q2"
                        " vtc_comparator.QD"]


# source-mirror dummies
def test_array_with_dummies_at_both_ends_passes():
    *_, nets = traced("array_dummies.gds")
    result = check.check_dummies(nets, case_sizes())
    assert result.failures == []
    [array] = result.figures["arrays"]
    assert array["roles"] == ["dummy", "active", "active", "active", "dummy"]


@pytest.mark.parametrize("name, side, nets_text", [
    ("array_no_left_dummy.gds", "left", "gate PBG, source VDD, drain SRC"),
    ("array_no_right_dummy.gds", "right", "gate PBG, source SRC, drain VDD"),
    ("array_left_dummy_drain.gds", "left", "gate VDD, source VDD, drain SRC"),
])
def test_array_without_a_dummy_at_one_end_fails(name, side, nets_text):
    *_, nets = traced(name)
    failures = check.check_dummies(nets, case_sizes()).failures
    assert len(failures) == 1
    assert re.fullmatch(rf"array \(.*\): the {side} end is not a dummy \({nets_text}\)", failures[0])


def test_no_device_of_the_source_size_fails():
    *_, nets = traced("array_none.gds")
    assert check.check_dummies(nets, case_sizes()).failures == [
        "no pmosHV device of the MPS size, W 4 um and L 4 um, found"]


def test_sizes_file_without_the_source_fails():
    *_, nets = traced("array_dummies.gds")
    sizes = case_sizes()
    del sizes["vtc_ramp"]["MPS"]
    with pytest.raises(check.CheckError, match=r"no \[vtc_ramp.MPS\]"):
        check.check_dummies(nets, sizes)


# well and nBuLay spacing
def failed_rules(result):
    return {failure.split(":")[0] for failure in result.failures}


@pytest.mark.parametrize("rule, limit", [("NW.b1", check.NW_B1), ("NBL.c", check.NBL_C), ("NBL.d", check.NBL_D)])
@pytest.mark.parametrize("tag, step", [("past", -0.005), ("at", 0.0), ("inside", 0.005)])
def test_each_rule_just_past_and_inside_its_limit(rule, limit, tag, step):
    *_, nets = traced(f"wells_{rule.lower().replace('.', '_')}_{tag}.gds")
    result = check.check_wells(nets)
    assert failed_rules(result) == ({rule} if step < 0 else set())
    assert result.figures[rule][0] == pytest.approx(limit + step, abs=1e-6)


def test_facing_ties_pass_nw_b1_and_fail_both_nbulay_rules():
    *_, nets = traced("wells_facing_ties.gds")
    result = check.check_wells(nets)
    assert failed_rules(result) == {"NBL.c", "NBL.d"}
    assert [result.figures[rule][0] for rule in ("NW.b1", "NBL.c", "NBL.d")] == pytest.approx([1.8, 2.1, 1.95])


@pytest.mark.parametrize("name, rules", [("wells_wide_close.gds", {"NW.b1", "NBL.c", "NBL.d"}),
                                         ("wells_narrow_close.gds", {"NW.b1"})])
def test_deck_nbulay_under_wide_wells_counts(name, rules):
    *_, nets = traced(name)
    result = check.check_wells(nets)
    assert failed_rules(result) == rules


def test_wells_of_one_net_may_sit_close():
    *_, nets = traced("wells_one_net.gds")
    result = check.check_wells(nets)
    assert result.failures == []
    assert result.figures["wells"] == {"A": 2}


@pytest.mark.parametrize("rule, worst, other", [("NW.b1", 1.5, 1.7), ("NBL.c", 3.0, 3.1), ("NBL.d", 2.0, 2.1)])
@pytest.mark.parametrize("order", ["first", "last"])
def test_worst_of_two_conflicts_is_found_first_and_last(rule, worst, other, order):
    *_, nets = traced(f"wells_{rule.lower().replace('.', '_')}_worst_{order}.gds")
    result = check.check_wells(nets)
    assert result.figures[rule][0] == pytest.approx(worst)
    assert result.figures[rule][1:] == (("A", "B") if order == "first" else ("B", "C"))
    gaps = [float(re.search(r" ([\d.]+) um apart", failure).group(1)) for failure in result.failures]
    assert gaps == pytest.approx([worst, other])


def test_well_without_a_contacted_tie_fails():
    *_, nets = traced("wells_untied.gds")
    assert check.check_wells(nets).failures == [
        "NWell (0.000, 0.000; 2.900, 6.000) holds no contacted ntap, so its net is unknown"]


# unreadable input
@pytest.mark.parametrize("name, message", [
    ("empty.gds", "empty file"),
    ("not_gds.gds", "not a GDS file"),
    ("truncated.gds", "unreadable GDS"),
    ("no_such.gds", "no such file"),
    ("other_top.gds", "no top cell vtc; top cells: other"),
])
def test_bad_layout_fails(name, message):
    done = run_check(CASES / name)
    assert done.returncode == 1
    assert message in done.stderr
    assert "pass" not in done.stdout


def test_missing_sizes_file_fails(tmp_path):
    done = run_check(CASES / "ring_closed.gds", tmp_path / "sizes.toml")
    assert done.returncode == 1
    assert "no such file" in done.stderr


# the real cell
# Count the guard ring's contacts as the generator draws them: hbt_item draws the guard ring with
# contact_ring(..., 0.6) and each PCell ring with contact_ring(..., 0.5).
WRAPPER = """
namespace = {"__name__": "generator"}
exec(compile(open(script).read(), script, "exec"), namespace)
drawn = []
contact_ring = namespace["contact_ring"]

def counted(cell, x1, y1, x2, y2, width):
    shapes = cell.shapes(namespace["layer_index"](namespace["CONT"]))
    before = shapes.size()
    returned = contact_ring(cell, x1, y1, x2, y2, width)
    drawn.append((width, shapes.size() - before))
    return returned

namespace["contact_ring"] = counted
namespace["main"](sizes, output)
for width, count in drawn:
    print(f"contact_ring width {width} contacts {count}")
"""


@pytest.fixture(scope="module")
def cell(tmp_path_factory):
    run, gds = run_wrapped_generator(tmp_path_factory.mktemp("cell"), WRAPPER)
    rings = [(float(width), int(count))
             for width, count in re.findall(r"contact_ring width (\S+) contacts (\d+)", run.stdout)]
    return gds, rings, run_check(gds)


def test_check_passes_on_the_cell(cell):
    _, _, done = cell
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.splitlines()[-1] == "layout check: pass"


def test_printed_ring_and_contacts_match_the_generator(cell):
    _, rings, done = cell
    guard_rings = [count for width, count in rings if width == 0.6]
    assert guard_rings, "the generator drew no guard ring"
    assert f"guard ring: {len(guard_rings)} guard ring(s)" in done.stdout.splitlines()
    printed = [int(count) for count in re.findall(r"guard ring: ring \d+ .*: (\d+) contacts under Metal1", done.stdout)]
    assert printed == guard_rings
