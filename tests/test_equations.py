import dataclasses
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from boats import devices, equations
from boats.devices import DeviceError
from boats.spec import read_spec

ROOT = Path(__file__).resolve().parents[1]
STEP = 1e-3


@pytest.fixture(scope="module")
def base(tmp_path_factory):
    spec = read_spec(ROOT / "signoff" / "vtc.limits.toml", ROOT / "design" / "vtc.targets.toml")
    sizes = devices.read_sizes(ROOT / "design" / "vtc.sizes.toml")
    flow = devices.currents(sizes, spec.targets.bias_a)
    measured = devices.run(spec, sizes, [spec.corner("tt")], tmp_path_factory.mktemp("devices"))["tt"]
    return spec, flow, measured


def margin(base, name, **changes):
    spec, flow, measured = base
    changed = dataclasses.replace(measured, figures={**measured.figures, **changes})
    return equations.evaluate(spec, flow, changed).figures[name].margin


# one device figure set just inside and just outside each limit, from the hand form of each row

def window_current(base, window):
    return 1.0 * base[2]["cap_f"] / window


@pytest.mark.parametrize("side", [+1, -1])
def test_window_against_the_tdc_range(base, side):
    current = window_current(base, 250e-9 * (1 - side * STEP))
    assert math.copysign(1, margin(base, "window_time", ramp_mid_a=current)) == side


@pytest.mark.parametrize("side", [+1, -1])
def test_lead_in_against_the_reset_low_time(base, side):
    slope = base[2]["ramp_mid_a"] / base[2]["cap_f"]
    level = 2.1 - (450e-9 - 25e-9 - side * STEP * 1e-6) * slope
    assert math.copysign(1, margin(base, "lead_in", reset_level_v=level)) == side


def offset(base):
    return base[1].bootstrap_net * base[2]["rs_ohm"]


@pytest.mark.parametrize("side", [+1, -1])
def test_folding_source_at_b(base, side):
    vbe = 0.25 + side * STEP - 3.3 + 2.1 + offset(base)
    assert math.copysign(1, margin(base, "fold_at_b", vbe_v=vbe)) == side


@pytest.mark.parametrize("side", [+1, -1])
def test_folding_source_at_the_clamp(base, side):
    clamp = 3.3 - 0.25 - side * STEP + base[2]["vbe_v"] - offset(base)
    assert math.copysign(1, margin(base, "fold_at_clamp", clamp_v=clamp)) == side


@pytest.mark.parametrize("side", [+1, -1])
def test_pair_vce_at_a(base, side):
    resistor = (1.5 - side * STEP) / base[1].bootstrap_net
    assert math.copysign(1, margin(base, "vce_at_a", rs_ohm=resistor)) == side


@pytest.mark.parametrize("side", [+1, -1])
def test_pair_vce_at_a_with_the_gate_clipped(base, side):
    # a replica VSG so large that the gate sits on the floor, which sets VCE = floor + VSG - (A - VBE)
    vsg = 1.5 - side * STEP - 0.15 + (1.1 - base[2]["vbe_v"])
    assert math.copysign(1, margin(base, "vce_at_a", replica_vsg_v=vsg)) == side


@pytest.mark.parametrize("side", [+1, -1])
def test_cascode_drain(base, side):
    gate = max(1.1 - base[2]["vbe_v"] + offset(base) - base[2]["replica_vsg_v"], 0.15)
    threshold = base[2]["fold_current_a"] * base[2]["load_ohm"] - gate + side * STEP
    assert math.copysign(1, margin(base, "cascode_drain", cascode_vth_v=threshold)) == side


@pytest.mark.parametrize("side", [+1, -1])
def test_tail_at_a(base, side):
    assert math.copysign(1, margin(base, "tail_at_a", vbe_v=1.1 - 0.15 - side * STEP)) == side


@pytest.mark.parametrize("side", [+1, -1])
def test_ramp_source_at_b(base, side):
    vdsat = 3.3 - 2.1 - base[2]["ramp_cascode_vdsat_v"] - side * STEP
    assert math.copysign(1, margin(base, "ramp_source_at_b", source_vdsat_v=vdsat)) == side


@pytest.mark.parametrize("side", [+1, -1])
def test_second_stage(base, side):
    vsg = 3.3 - base[2]["fold_current_a"] * base[2]["load_ohm"] - base[2]["second_tail_vdsat_v"] - side * STEP
    assert math.copysign(1, margin(base, "second_stage", second_vsg_v=vsg)) == side


# worst and best corner, in both orders

def corners(margins):
    numbers = {}
    for name, value in margins:
        found = equations.CornerNumbers(None)
        found.add("fold_at_b", 0.25 + value, "V", margin=value)
        numbers[name] = found
    return numbers


@pytest.mark.parametrize("order", [[("hot", -0.2), ("cold", 0.3), ("mid", 0.1)],
                                   [("mid", 0.1), ("cold", 0.3), ("hot", -0.2)]])
def test_worst_and_best_corner_in_both_orders(order):
    assert equations.worst(corners(order), "fold_at_b")[0] == "hot"
    assert equations.worst(corners(order), "fold_at_b", fault=True)[0] == "cold"


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        equations.worst({}, "fold_at_b")


def test_a_figure_without_a_limit_fails():
    numbers = corners([("hot", 0.1)])
    numbers["hot"].add("collector", 0.6)
    with pytest.raises(ValueError, match="collector has no limit"):
        equations.worst(numbers, "collector")


# garbled device output

FULL = "\n".join(f"{name} = 1.0" for name in devices.FIGURES)


@pytest.mark.parametrize("output, message", [
    (FULL.replace("vbe_v = 1.0", "vbe_v = abc"), "vbe_v = 'abc' is not a number"),
    (FULL.replace("vbe_v = 1.0", "vbe_v = nan"), "vbe_v = nan is not finite"),
    (FULL.replace("vbe_v = 1.0\n", ""), "printed no vbe_v"),
    (FULL + "\nvbe_v = 2.0", "vbe_v printed twice"),
    ("", "printed no"),
])
def test_garbled_device_output_fails(output, message):
    with pytest.raises(DeviceError, match=message):
        devices.parse(output, "tt")


@pytest.mark.parametrize("text", ["1e3 2e-22\n1e4 x\n", "1e3 2e-22\n", "1e3 2e-22\n1e4 inf\n", ""])
def test_garbled_or_short_spectrum_fails(tmp_path, text):
    path = tmp_path / "ramp_noise.txt"
    path.write_text(text)
    with pytest.raises(DeviceError):
        devices._table(path, "tt")


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(DeviceError, match="wrote no"):
        devices._table(tmp_path / "ramp_noise.txt", "tt")


def test_unfilled_deck_value_fails():
    with pytest.raises(DeviceError, match="no value for"):
        devices.fill("Vdd vdd 0 {vdd}", {})


def test_integral_outside_its_table_fails():
    with pytest.raises(ValueError):
        equations.integrate([(1e3, 1.0), (1e6, 1.0)], 1e3, 1e7)


def test_integral_of_a_flat_table():
    assert equations.integrate([(1e3, 2.0), (1e4, 2.0), (1e6, 2.0)], 2e3, 5e5) == pytest.approx(2.0 * (5e5 - 2e3))


def test_unknown_device_in_the_sizes_file_fails(tmp_path):
    text = (ROOT / "design" / "vtc.sizes.toml").read_text().replace("[vtc_comparator.MNT]", "[vtc_comparator.MNX]")
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    with pytest.raises(DeviceError, match="no device \\[vtc_comparator.MNT\\]"):
        devices.currents(devices.read_sizes(path), 5e-6, str(path))


def test_garbled_size_fails(tmp_path):
    text = (ROOT / "design" / "vtc.sizes.toml").read_text().replace("w = 4.0\nl = 2.0\nng = 1\nm = 4",
                                                                    "w = \"4\"\nl = 2.0\nng = 1\nm = 4")
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    with pytest.raises(DeviceError, match="MNT\\] w"):
        devices.currents(devices.read_sizes(path), 5e-6, str(path))


# command line

def command(*arguments):
    return subprocess.run([sys.executable, "-m", "boats", "equations", *arguments], cwd=ROOT, capture_output=True,
                          text=True, timeout=300)


def test_command_prints_the_tables_at_tt():
    done = command("--corner", "tt")
    assert done.returncode == 0, done.stderr
    for heading in ("System numbers", "Branch currents", "Figures at each corner", "Limits"):
        assert heading in done.stdout
    assert re.search(r"(?m)^supply\s+116\.2\s+uA$", done.stdout)


def test_command_refuses_another_kit(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text((ROOT / "signoff" / "vtc.limits.toml").read_text().replace('kit = "ihp-sg13g2"', 'kit = "nokit"'))
    done = command("--limits", str(limits), "--corner", "tt")
    assert done.returncode == 2
    assert "kit = 'nokit'" in done.stderr


def test_command_refuses_an_unknown_corner():
    done = command("--corner", "nowhere")
    assert done.returncode == 2
    assert "unknown corner 'nowhere'" in done.stderr
