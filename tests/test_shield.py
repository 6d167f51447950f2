import re
import subprocess
import sys
from pathlib import Path

import pya
import pytest

from boats.layout import check, shield
from conftest import run_wrapped_generator, script_module

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "tests" / "cases" / "shield"
CASES = None            # written by the fixture below


def judged(name):
    layout, top = check.load(CASES / f"{name}.gds")
    return shield.check_shield(layout, top, check.Nets(layout, top))


# the cases, from their generator
# The project commits no GDS, so the cases are written afresh for each run of the tests.
@pytest.fixture(scope="module", autouse=True)
def written_cases(tmp_path_factory):
    global CASES
    generator = script_module(SOURCE / "generate.py")
    CASES = tmp_path_factory.mktemp("shield_cases")
    generator.main(CASES)
    yield CASES


# centre-line length
def test_length_of_an_l_is_its_two_legs():
    region = pya.Region(pya.Box(0, 0, 10000, 300)) + pya.Region(pya.Box(9700, 0, 10000, 5000))
    assert shield.length(region, 0.001) == pytest.approx(10.0 + 4.7)


# above and below
def test_the_clean_run_is_shielded_and_walled_over_its_length():
    figures, failures = judged("clean")
    assert failures == []
    assert figures["run_length_um"] == pytest.approx(30.0)
    assert figures["shielded_length_um"] == pytest.approx(30.0)
    assert figures["between_blocks_um"] == pytest.approx(20.0)
    assert figures["walled_um"] == pytest.approx(20.0)


def test_a_roof_gap_just_under_the_limit_passes():
    figures, failures = judged("roof_gap_short")
    assert failures == []
    assert figures["longest_gap_um"] == pytest.approx(0.9)
    assert figures["shielded_length_um"] == pytest.approx(29.1)


@pytest.mark.parametrize("name, below", [("roof_gap_long", "Metal1"), ("floor_gap_long", "Metal1")])
def test_a_gap_just_over_the_limit_fails(name, below):
    figures, failures = judged(name)
    assert figures["longest_gap_um"] == pytest.approx(1.1)
    assert failures == [f"RAMP runs 1.10 um on Metal2 at (20.00, 5.00) without VSS on {below} and Metal3"
                        f" (at most {shield.ALLOWED_GAP} um)"]


@pytest.mark.parametrize("name, x", [("gaps_worst_first", 14.0), ("gaps_worst_last", 26.0)])
def test_the_worst_of_two_gaps_is_named_in_either_order(name, x):
    figures, failures = judged(name)
    assert figures["longest_gap_um"] == pytest.approx(1.1)
    assert figures["longest_gap_at"] == f"Metal2 at ({x:.2f}, 5.00)"
    assert len(failures) == 1 and f"at ({x:.2f}, 5.00)" in failures[0]


def test_a_gap_inside_a_block_counts_too():
    figures, failures = judged("block_gap_long")
    assert len(failures) == 1 and "without VSS on Metal1 and Metal3" in failures[0]


# walls between the blocks
def test_a_wall_gap_just_under_the_limit_passes():
    figures, failures = judged("wall_gap_short")
    assert failures == []
    assert figures["longest_open_side_um"] == pytest.approx(0.9)


def test_a_wall_gap_just_over_the_limit_fails():
    figures, failures = judged("wall_gap_long")
    assert figures["longest_open_side_um"] == pytest.approx(1.1)
    assert failures == [f"RAMP runs 1.10 um on Metal2 at (20.00, 5.15) between the blocks without a VSS wall beside"
                        f" it (at most {shield.ALLOWED_GAP} um)"]


# inputs that must fail
def test_a_run_without_its_label_fails():
    with pytest.raises(check.CheckError, match="no net RAMP"):
        judged("unlabelled")


def test_a_cell_without_blocks_fails():
    with pytest.raises(shield.ShieldError, match="holds no blocks"):
        judged("no_blocks")


def test_the_command_fails_on_a_case_without_its_label():
    done = subprocess.run([sys.executable, "-m", "boats.layout.check", "--gds", str(CASES / "unlabelled.gds")],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode == 1
    assert "RAMP" in done.stderr


# the real cell against the generator's own segments
# The wrapper records the terminals and the lane that the generator hands to shielded_run.  The lane's span and
# each row's longest stub give the core's centre line, counted apart from the check's tracing.
WRAPPER = """
namespace = {"__name__": "generator"}
exec(compile(open(script).read(), script, "exec"), namespace)
run = namespace["shielded_run"]

def counted(top, terminals, lane_x, rail_top, vss):
    ys = [y for _, y in terminals]
    reach = {}
    for x, y in terminals:
        reach[y] = max(reach.get(y, 0.0), abs(x - lane_x))
    print(f"core {max(ys) - min(ys) + sum(reach.values()):.3f} um")
    return run(top, terminals, lane_x, rail_top, vss)

namespace["shielded_run"] = counted
namespace["main"](sizes, output)
"""


def test_shielded_length_matches_the_generators_core(tmp_path):
    run, gds = run_wrapped_generator(tmp_path, WRAPPER)
    core = float(re.search(r"core (\S+) um", run.stdout).group(1))

    layout, top = check.load(gds)
    figures, failures = shield.check_shield(layout, top, check.Nets(layout, top))
    assert failures == []
    assert figures["shielded_length_um"] == pytest.approx(core, rel=0.04)
    assert core < figures["run_length_um"] < core + 10.0
