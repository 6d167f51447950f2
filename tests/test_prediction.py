import math
from pathlib import Path

import pytest

from boats import devices, equations
from boats.spec import read_spec
from conftest import run_deck, run_noise_bench

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "prediction"
BITS = 8


def table(path):
    rows = [line.split() for line in path.read_text().split("\n") if line.strip()]
    return [(float(row[0]), float(row[1])) for row in rows]


def deck_body(name):
    return (CASES / f"{name}.sp").read_text().split("\n", 1)[1].replace(".end\n", "").rstrip()


@pytest.fixture(scope="module")
def layer(tmp_path_factory):
    spec = read_spec(ROOT / "signoff" / "vtc.limits.toml", ROOT / "design" / "vtc.targets.toml")
    sizes = devices.read_sizes(ROOT / "design" / "vtc.sizes.toml")
    flow = devices.currents(sizes, spec.targets.bias_a)
    measured = devices.run(spec, sizes, [spec.corner("tt")], tmp_path_factory.mktemp("devices"))
    return flow, equations.evaluate(spec, flow, measured["tt"])


@pytest.fixture(scope="module")
def cell(tmp_path_factory, cell_netlist):
    folder = tmp_path_factory.mktemp("cell")
    found = {}
    for name in ("cell_ramp", "cell_noise"):
        found.update(run_deck(folder, f".include {cell_netlist}\n{deck_body(name)}", name))
    found.update(run_deck(folder, deck_body("reset_switch"), "reset_switch"))

    # the cell's own ramp
    slope = found["slope_v_per_s"]
    window = 1.0 / slope
    band_high = 1 / (2 * window / 2 ** BITS)
    ramp_time = (2.1 - found["reset_level_v"]) / slope
    capacitor = found["ramp_a"] / slope

    # comparator: output noise over the band, referred by the gain at 1 kHz
    gain = table(folder / "gain.txt")
    output = equations.integrate(table(folder / "output_noise.txt"), 1e3, band_high)
    found["comparator_v"] = math.sqrt(output) / gain[0][1]

    # ramp source: current density after ramp_time of integration on the capacitor
    weighted = [(f, density * (math.sin(math.pi * f * ramp_time) / (math.pi * f * capacitor)) ** 2)
                for f, density in table(folder / "ramp_noise.txt")]
    found["ramp_v"] = math.sqrt(equations.integrate(weighted, 1e3, 1e9))
    return found


@pytest.fixture(scope="module")
def bench(tmp_path_factory, cell_netlist):
    code, figures, error = run_noise_bench(tmp_path_factory.mktemp("noise"), cell_netlist)
    assert code == 0, error
    return figures


# Each tolerance is tight enough that a factor of 2 in a noise power (1.41 in rms) fails. The errors measured on
# the landed cell are in the comments.

def test_slope_against_the_cell(layer, cell):
    # measured +0.9 %: the layer's capacitor is the cmim alone, the cell's RAMP node has its devices too
    assert layer[1]["slope"] == pytest.approx(cell["slope_v_per_s"], rel=0.05)


def test_supply_current_against_the_cell(layer, cell):
    # measured -4.6 %: the mirror ratios leave out channel-length modulation
    assert layer[0].supply == pytest.approx(cell["supply_a"], rel=0.10)


def test_ktc_against_the_reset_switch(layer, cell):
    # measured -0.4 %
    # On the whole cell the reset level carries the ramp source's noise through MNV, so the kT/C relation is held
    # against the cell's reset switch and ramp capacitor alone.
    assert math.sqrt(layer[1]["ktc"]) == pytest.approx(cell["switch_noise_v"], rel=0.05)


def test_ramp_source_noise_against_the_cell(layer, cell):
    # measured +4.2 %
    assert math.sqrt(layer[1]["ramp"]) == pytest.approx(cell["ramp_v"], rel=0.15)


def test_comparator_noise_against_the_cell(layer, cell):
    # measured +0.7 %
    assert math.sqrt(layer[1]["comparator"]) == pytest.approx(cell["comparator_v"], rel=0.15)


def test_comparator_noise_against_the_noise_testbench(layer, bench):
    # measured +2.8 %
    # The layer's comparator at mid-window, 2 (2 kT/g_m + 4 kT r_b) with the folding sources and loads over the
    # half circuit's bandwidth, against the testbench's comp at 1.6 V.
    assert math.sqrt(layer[1]["comparator"]) * 1e3 == pytest.approx(bench["comp_mid_mv"], rel=0.15)


def test_ramp_and_total_against_the_noise_testbench(layer, bench):
    # measured -5.6 % and -4.2 %
    # The layer integrates the ramp source from the reset level to B, as the testbench does at 2.1 V. The testbench
    # also carries the ramp source through the reset path before the release, which the layer leaves out.
    assert math.sqrt(layer[1]["ramp"]) * 1e3 == pytest.approx(bench["ramp_high_mv"], rel=0.15)
    assert layer[1]["total"] * 1e3 == pytest.approx(bench["total_mv"], rel=0.15)


def test_white_ramp_integral_gives_the_thesis_relation():
    assert equations.derive_white_ramp() == equations.RELATIONS["ramp_thermal"].expression


def test_no_cascode_coefficient_is_a_twelfth():
    assert equations.RELATIONS["no_cascode"].expression == 100 * equations.delta / 12


def test_reset_switch_deck_holds_the_sizes_file():
    sizes = devices.read_sizes(ROOT / "design" / "vtc.sizes.toml")["vtc_ramp"]
    text = deck_body("reset_switch")
    switch, capacitor = sizes["MNS"], sizes["CR"]
    assert f"w={switch['w']:g}u l={switch['l']:g}u" in text
    assert f"w={capacitor['w']:g}e-6 l={capacitor['l']:g}e-6" in text
