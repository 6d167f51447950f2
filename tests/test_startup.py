import re

import numpy
import pytest

from boats import startup
from conftest import TARGETS, run_module, spoiled, without_run_folder

LOW, HIGH = 1.1, 2.1
BITS = 8
SUPPLY = 3.3
RESET = 0.95
CLAMP = 2.7
SLOPE = 5e6                     # V/s
FIRST_FALL = 2.551e-6           # RST passes VDD/2 here and each microsecond after
EDGE = 4e-9                     # edges longer than two steps, so that interpolation finds them exactly
LSB = (HIGH - LOW) / SLOPE / 2 ** BITS
SETTLED = (1.6 - RESET) / SLOPE + 15e-9


def synthetic(errors=(0, 0, 0, 0, 0), missing=(), slopes=None, step=1e-9):
    """Power-up and five conversions as the start-up testbench records them.

    VDD rises from 1 us to 2 us and RST follows it until the first fall. The conversion after fall k ends errors[k]
    LSB away from the settled one; a conversion in missing has no OUT edge.
    """
    count = len(errors)
    falls = FIRST_FALL + numpy.arange(count) * 1e-6
    times = numpy.arange(0, falls[-1] + 550e-9, step)
    supply = SUPPLY * numpy.clip(times / 1e-6 - 1, 0, 1)

    # RST follows VDD up, then is low for 450 ns of each microsecond
    corners = [(0, 0), (1e-6, 0), (2e-6, SUPPLY)]
    for fall in falls:
        corners += [(fall - EDGE / 2, SUPPLY), (fall + EDGE / 2, 0), (fall + 450e-9 - EDGE / 2, 0),
                    (fall + 450e-9 + EDGE / 2, SUPPLY)]
    rst = numpy.interp(times, *zip(*corners))

    # RAMP rises from each fall at its cycle's slope; OUT rises at the settled time plus the cycle's error
    ramp = numpy.full(times.size, RESET)
    out_corners = [(0, 0)]
    for number, fall in enumerate(falls):
        slope = slopes[number] if slopes is not None else SLOPE
        phase = (times >= fall) & (times < fall + 450e-9)
        ramp[phase] = numpy.minimum(RESET + slope * (times[phase] - fall), CLAMP)
        if number not in missing:
            edge = fall + SETTLED + errors[number] * LSB
            out_corners += [(edge - EDGE / 2, 0), (edge + EDGE / 2, SUPPLY), (fall + 455e-9 - EDGE / 2, SUPPLY),
                            (fall + 455e-9 + EDGE / 2, 0)]
    out = numpy.interp(times, *zip(*out_corners))
    return {"scale": times, "v(vdd)": supply, "v(rst)": rst, "v(ramp)": ramp, "v(out)": out}


def measure(**changes):
    return startup.measure(synthetic(**changes), LOW, HIGH, BITS)


def write(path, table):
    columns = numpy.column_stack([table["scale"]] + [table[name] for name in startup.COLUMNS])
    with open(path, "w") as stream:
        stream.write(" ".join(("time",) + startup.COLUMNS) + "\n")
        for row in columns:
            stream.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return path


# settled cell

def test_no_conversion_lost():
    figures = measure()
    assert figures["lost_conversions"] == 0
    assert figures["lsb_ns"] == pytest.approx(LSB * 1e9, rel=1e-6)
    assert LSB * 1e9 == pytest.approx(0.78125)
    assert figures["settled_ns"] == pytest.approx(SETTLED * 1e9, abs=1e-6)
    # VDD passes 90 % at 1.9 us
    assert figures["startup_ns"] == pytest.approx((FIRST_FALL + SETTLED - 1.9e-6) * 1e9, abs=1e-6)


# one LSB either side

@pytest.mark.parametrize("error, lost", [(0.99, 0), (1.01, 1), (-0.99, 0), (-1.01, 1)])
def test_first_conversion_at_one_lsb(error, lost):
    figures = measure(errors=(error, 0, 0, 0, 0))
    assert figures["lost_conversions"] == lost
    assert figures["startup_ns"] == pytest.approx((FIRST_FALL + lost * 1e-6 + SETTLED + (error * LSB if not lost else 0)
                                                   - 1.9e-6) * 1e9, abs=1e-6)


@pytest.mark.parametrize("errors, lost", [
    ((1.5, -1.5, 0, 0, 0), 2),
    ((-1.5, 1.5, 0, 0, 0), 2),
    ((0, 1.5, 0, 0, 0), 2),         # a late stray counts every conversion before it
    ((1.5, 0, 0, 0, 0), 1),
])
def test_lost_conversions_in_both_orders(errors, lost):
    assert measure(errors=errors)["lost_conversions"] == lost


def test_a_first_conversion_without_an_edge_is_lost():
    assert measure(missing=(0,))["lost_conversions"] == 1


def test_lsb_is_the_settled_ramp_window_over_two_to_the_bits():
    slopes = [4e6, 4e6, 4e6, 4e6, 4.5e6]
    figures = measure(slopes=slopes)
    assert figures["lsb_ns"] == pytest.approx((HIGH - LOW) / 4.5e6 / 2 ** BITS * 1e9, rel=1e-6)


# records that cannot be judged

def test_last_conversion_without_an_edge_fails():
    with pytest.raises(startup.StartupError, match="last two conversions has no OUT edge"):
        measure(missing=(4,))


@pytest.mark.parametrize("error, settles", [(0.24, True), (0.26, False)])
def test_last_two_must_agree(error, settles):
    errors = (0, 0, 0, error, 0)
    if settles:
        assert measure(errors=errors)["lost_conversions"] == 0
    else:
        with pytest.raises(startup.StartupError, match="ends before the cell settles"):
            measure(errors=errors)


def test_too_few_conversions_fail():
    with pytest.raises(startup.StartupError, match="RST falls 2 times after VDD is up"):
        measure(errors=(0, 0))


def test_supply_already_up_at_the_start_fails():
    table = synthetic()
    table["v(vdd)"] = numpy.full(table["scale"].size, SUPPLY)
    with pytest.raises(startup.StartupError, match="never rises through 90%"):
        startup.measure(table, LOW, HIGH, BITS)


def test_bits_from_the_targets():
    assert startup.read_bits(str(TARGETS)) == BITS


@pytest.mark.parametrize("text", ["[converter]\nbits = 0\n", "[converter]\nbits = 8.0\n", "[window]\n", "bits = [\n"])
def test_bad_bits_fail(tmp_path, text):
    path = tmp_path / "targets.toml"
    path.write_text(text)
    with pytest.raises(startup.StartupError):
        startup.read_bits(str(path))


# the command

def run(*args, env=None):
    return run_module("boats.startup", *args, env=env)


def test_command_prints_figures(tmp_path):
    done = run(str(write(tmp_path / "startup.txt", synthetic(errors=(1.5, 0, 0, 0, 0)))))
    assert done.returncode == 0, done.stderr
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    assert float(figures["lost_conversions"]) == 1


@pytest.mark.parametrize("spoil, message", [
    (lambda lines: [], "empty file"),
    (lambda lines: lines[:1] + [lines[1].replace(" ", " nan ", 1)] + lines[2:], "garbled line"),
    (lambda lines: [lines[0].replace("v(ramp)", "v(rampb)")] + lines[1:], "not the scale and"),
])
def test_garbled_wave_fails(tmp_path, spoil, message):
    path = write(tmp_path / "startup.txt", synthetic(step=5e-9))
    done = run(str(spoiled(path, spoil)))
    assert done.returncode == 1
    assert message in done.stderr and done.stdout == ""


def test_missing_wave_fails(tmp_path):
    done = run(str(tmp_path / "startup.txt"))
    assert done.returncode == 1 and "wrote no such file" in done.stderr


def test_no_wave_and_no_run_folder_fails():
    done = run(env=without_run_folder())
    assert done.returncode == 1 and "SIGNOFF_DIR is not set" in done.stderr
