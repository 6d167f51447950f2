import dataclasses
import math
import shutil
import tomllib

import pytest

from boats import devices, start
from boats.spec import SpecError
from boats.start import StartError

from conftest import SIZES, TARGETS

BOLTZMANN = 1.380649e-23


@pytest.fixture(scope="module")
def rules():
    return start.read_rules(TARGETS)


# least point of a grid

@pytest.mark.parametrize("boundary", [0, 1, 4, 9])
@pytest.mark.parametrize("begin", [0, 5, 9])
def test_least_finds_the_boundary_from_either_side(boundary, begin):
    grid = tuple(range(10))
    asked = []

    def passes(point):
        asked.append(point)
        return point >= boundary

    assert start.least(grid, passes, begin) == boundary
    assert len(asked) == len(set(asked))


def test_least_with_no_passing_point_fails():
    with pytest.raises(StartError, match="no point of 1 to 3 passes"):
        start.least((1, 2, 3), lambda point: False, 1)


def test_least_on_an_empty_grid_fails():
    with pytest.raises(StartError, match="empty grid"):
        start.least((), lambda point: True)


# rules of the targets file

def rules_text(**changes):
    table = {"reset_fall_max_v_per_us": "10", "reset_settle_ns": "200", "load_level_v": "0.3",
             "collector_offset_v": "0.64", "bootstrap_share": "0.05", "bootstrap_max_ua": "1.0", "tail_ua": "20"}
    table.update(changes)
    return "[sizing]\n" + "".join(f"{key} = {value}\n" for key, value in table.items() if value is not None)


def test_rules_of_the_targets_file(rules):
    assert rules.tail_a == pytest.approx(20e-6)
    assert rules.reset_fall_max_v_per_s == pytest.approx(10e6)
    assert rules.reset_settle_s == pytest.approx(200e-9)


@pytest.mark.parametrize("changes, message", [
    ({"tail_ua": None}, "no key 'tail_ua'"),
    ({"bootstrap_share": "1.0"}, "is not below 1"),
    ({"load_level_v": '"high"'}, "not a finite number"),
    ({"reset_settle_ns": "-5"}, "not above zero"),
])
def test_garbled_rules_fail(tmp_path, changes, message):
    path = tmp_path / "targets.toml"
    path.write_text(rules_text(**changes))
    with pytest.raises(SpecError, match=message):
        start.read_rules(path)


def test_missing_rules_table_fails(tmp_path):
    path = tmp_path / "targets.toml"
    path.write_text("[window]\nlow_v = 1.1\n")
    with pytest.raises(SpecError, match=r"missing \[sizing\] table"):
        start.read_rules(path)


# decisions on a made-up evaluation

class Made:
    """Figures as simple functions of the sizes, with densities that differ by corner."""

    def __init__(self, corners, density):
        self.corners = corners
        self.density = density
        self.calls = 0

    def __call__(self, sizes):
        self.calls += 1
        side = sizes["vtc_ramp"]["CR"]["w"]
        count = sizes["vtc_ramp"]["MPS"]["m"]
        evaluation = {}
        for corner in self.corners:
            capacitance = self.density[corner] * side ** 2 * 1e-15
            measured = {"cap_f": capacitance, "ramp_mid_a": 5e-6 * count}
            numbers = {"ktc": BOLTZMANN * 300 / capacitance, "slope": 5e-6 * count / capacitance}
            evaluation[corner] = (measured, numbers)
        return evaluation


def made_start(spec, rules, corners, density):
    return start.Start(spec, rules, devices.read_sizes(SIZES), Made(corners, density))


@pytest.mark.parametrize("corners", [("tt", "fs", "ss_hot"), ("ss_hot", "tt", "fs")])
def test_capacitor_is_the_least_side_at_the_worst_corner(spec, rules, corners):
    # fs has the least density, so its kT/C sets the side whichever place it takes
    density = {"tt": 1.5, "fs": 1.35, "ss_hot": 1.65}
    job = made_start(spec, rules, corners, density)
    job.capacitor()
    share = spec.targets.ktc_share_v
    exact = math.sqrt(BOLTZMANN * 300 / share ** 2 / (1.35e-15))
    side = job.sizes["vtc_ramp"]["CR"]["w"]
    assert job.sizes["vtc_ramp"]["CR"]["l"] == side
    assert exact <= side < exact + 0.5
    assert "at fs" in job.notes[("vtc_ramp", "CR")]


@pytest.mark.parametrize("corners", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_ramp_current_is_the_least_count_at_the_slowest_corner(spec, rules, corners):
    # 2 pF at ss_hot needs 8 uA for 4 V/us, so two 5 uA units
    side = math.sqrt(2000 / 1.6)
    job = made_start(spec, rules, corners, {"tt": 1.2, "ss_hot": 1.6})
    job.sizes["vtc_ramp"]["CR"]["w"] = job.sizes["vtc_ramp"]["CR"]["l"] = side
    job.ramp_current()
    assert job.sizes["vtc_ramp"]["MPS"]["m"] == 2
    assert job.sizes["vtc_ramp"]["MPK"]["m"] == 2
    assert "at ss_hot" in job.notes[("vtc_ramp", "MPS")]


@pytest.mark.parametrize("scale, count", [(1.001, 3), (0.999, 2)])
def test_ramp_current_either_side_of_the_slowest_slope(spec, rules, scale, count):
    # 2.5 pF at ss_hot is the most that two 5 uA units take to 4 V/us
    side = math.sqrt(2500 / 1.6 * scale)
    job = made_start(spec, rules, ("tt", "ss_hot"), {"tt": 1.2, "ss_hot": 1.6})
    job.sizes["vtc_ramp"]["CR"]["w"] = job.sizes["vtc_ramp"]["CR"]["l"] = side
    job.ramp_current()
    assert job.sizes["vtc_ramp"]["MPS"]["m"] == count


def test_a_failing_headroom_row_stops_the_comparator(spec, rules):
    def evaluate(sizes):
        figures = {"comparator": (0.2e-3) ** 2, "cascode_drain": 0.3, "second_stage": 1.0, "fold_at_b": 0.8,
                   "vce_at_a": 0.7, "tail_at_a": 0.3}
        measured = {"rs_ohm": 684e3, "load_ohm": 20e3}
        low = dict(figures, cascode_drain=-0.01)
        return {"tt": (measured, figures), "ff_cold": (measured, low), "ss_hot": (measured, figures)}

    job = start.Start(spec, rules, devices.read_sizes(SIZES), evaluate)
    with pytest.raises(StartError, match="fails cascode_drain at ff_cold by 0.01"):
        job.comparator()


def test_a_tail_off_the_unit_grid_fails(spec, rules):
    job = start.Start(spec, dataclasses.replace(rules, tail_a=12e-6), devices.read_sizes(SIZES),
                      Made(("tt",), {"tt": 1.5}))
    with pytest.raises(StartError, match="not a whole number"):
        job.comparator()


# writing the sizes file

def test_write_changes_values_and_notes_only(tmp_path):
    sizes = devices.read_sizes(SIZES)
    sizes["vtc_ramp"]["CR"]["w"] = sizes["vtc_ramp"]["CR"]["l"] = 35.0
    sizes["vtc_ramp"]["MNI"]["m"] = 5
    output = tmp_path / "sizes.toml"
    start.write(SIZES, output, sizes, {("vtc_ramp", "CR"): 'least side, "kT/C" at fs'}, "Starting sizes.")
    written = tomllib.loads(output.read_text())
    assert written["vtc_ramp"]["CR"]["w"] == 35.0
    assert written["vtc_ramp"]["MNI"]["m"] == 5
    assert written["vtc_ramp"]["CR"]["note"] == 'least side, "kT/C" at fs'
    assert written["vtc_ramp"]["MNB"] == tomllib.loads(SIZES.read_text())["vtc_ramp"]["MNB"]
    old, new = SIZES.read_text().split("\n"), output.read_text().split("\n")
    assert new[0] == "# Starting sizes."
    assert len(old) == len(new)
    assert sum(a != b for a, b in zip(old, new)) == 5


def test_write_without_a_device_table_fails(tmp_path):
    source = tmp_path / "source.toml"
    source.write_text(SIZES.read_text().replace("[vtc_ramp.MNI]", "[vtc_ramp.MNX]"))
    sizes = devices.read_sizes(SIZES)
    with pytest.raises(StartError, match=r"no table \[vtc_ramp.MNI\]"):
        start.write(source, tmp_path / "out.toml", sizes, {}, "Starting sizes.")


# the capacitor against a hand calculation

def test_capacitor_at_tt_against_the_hand_calculation(spec, rules):
    # kT/C = (0.05 mV)^2 at 27 C asks for 1.66 pF, a 33.2 um square of cmim at 1.5 fF/um2 without its edges
    typical = dataclasses.replace(spec, corners=(spec.corner("tt"),))
    job = start.Start(typical, rules, devices.read_sizes(SIZES), lambda sizes: start.measure(typical, sizes))
    job.capacitor()
    hand = math.sqrt(BOLTZMANN * 300.15 / spec.targets.ktc_share_v ** 2 / 1.5e-15)
    assert hand == pytest.approx(33.2, abs=0.05)
    side = job.sizes["vtc_ramp"]["CR"]["w"]
    assert hand - 1.5 <= side <= hand + 0.5, side
