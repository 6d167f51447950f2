import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from boats import ramp

ROOT = Path(__file__).resolve().parents[1]
TARGETS = ROOT / "design" / "vtc.targets.toml"
CASES = ROOT / "tests" / "cases" / "ramp"

# window and synthetic ramp
LOW, HIGH = ramp.read_window(str(TARGETS))  # [window] low_v, high_v: 1.1 V, 2.1 V
SWING = HIGH - LOW
TIME_LOW = 600e-9   # where the synthetic ramps cross LOW; RST falls at 550 ns
RESET, TOP = 0.9, 2.5
SLOPE = 4.5e6       # V/s, 4.5 V/us


def write_wave(path, times, volts):
    with open(path, "w") as stream:
        stream.write(" time            v(ramp)         \n")
        for t, v in zip(times, volts):
            stream.write(f" {t:.8e}  {v:.8e} \n")
    return path


def reset_fall(t):
    # top clamp down to reset
    return RESET + (TOP - RESET) * math.exp(-t / 20e-9)


def quad_ramp(times, k, slope=SLOPE):
    """The reset fall crosses HIGH and LOW downwards before the ramp rises as
    LOW + slope*tau + k*tau^2 from TIME_LOW, so only rising crossings may count."""
    return [max(reset_fall(t),
                min(max(LOW + slope * (t - TIME_LOW) + k * (t - TIME_LOW) ** 2, RESET), TOP))
            for t in times]


def k_for(pct, slope=SLOPE):
    """Quadratic coefficient whose end residual k*T^2/6 is pct % of the swing."""
    quadratic_rise = 6 * pct / 100 * SWING
    T = (SWING - quadratic_rise) / slope   # from slope*T + k*T^2 = HIGH - LOW
    return quadratic_rise / T ** 2


UNIFORM = [i * 0.5e-9 for i in range(2001)]  # 0 .. 1 us, 0.5 ns steps


def figures_of(path):
    times, volts = ramp.read_wave(str(path))
    return ramp.measure(times, volts, LOW, HIGH)


def run(*args, signoff_dir=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if signoff_dir is not None:
        environment["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run([sys.executable, "-m", "boats.ramp", *map(str, args)],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)


def printed(result, digits=0):
    """Ask for `digits` significant digits only on figures that are not round."""
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()

    # names and order
    assert [line.split(" = ")[0] for line in lines] == \
        ["nonlinearity_pct", "slope_v_per_us", "window_ns"], result.stdout

    # significant digits
    for line in lines:
        mantissa = re.sub(r"[eE].*$", "", line.split(" = ")[1]).strip("+-").replace(".", "")
        assert len(mantissa.lstrip("0")) >= digits, line
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


# either side of the limit

@pytest.mark.parametrize("pct, past", [(0.102, True), (0.098, False)])
def test_either_side_of_limit(tmp_path, pct, past):
    write_wave(tmp_path / "ramp.txt", UNIFORM, quad_ramp(UNIFORM, k_for(pct)))
    # Run the command as signoff does, reading $SIGNOFF_DIR/ramp.txt.
    got = printed(run(signoff_dir=tmp_path))["nonlinearity_pct"]
    assert (got > 0.1) == past, got
    assert got == pytest.approx(pct, rel=0.01)


# worst point early or late
# A fit that looks at one end only, or at the first or last residual, misses one of these.

def bump(t, at, height, width=3e-9):
    distance = abs(t - at)
    return height * 0.5 * (1 + math.cos(math.pi * distance / width)) if distance < width else 0.0


@pytest.mark.parametrize("early_mv, late_mv", [(1.5, 0.8), (0.8, 1.5)])
def test_worst_point_early_or_late(tmp_path, early_mv, late_mv):
    # two bumps on a straight ramp
    T = SWING / SLOPE
    times = [i * 0.25e-9 for i in range(4001)]
    volts = [v + bump(t, TIME_LOW + 0.1 * T, early_mv * 1e-3)
             + bump(t, TIME_LOW + 0.9 * T, late_mv * 1e-3)
             for t, v in zip(times, quad_ramp(times, 0.0))]
    path = write_wave(tmp_path / "ramp.txt", times, volts)
    got = figures_of(path)["nonlinearity_pct"]
    big = 100 * max(early_mv, late_mv) * 1e-3 / SWING   # 0.15 %, small bump 0.08 %
    assert 0.9 * big < got < 1.05 * big, got

    # worst residual at bigger bump
    time_low, time_high = ramp.crossings(*ramp.read_wave(str(path)), LOW, HIGH)
    grid, values = ramp.resample(*ramp.read_wave(str(path)), time_low, time_high)
    where = (grid[ramp.fit(grid, values)[2]] - time_low) / (time_high - time_low)
    assert where == pytest.approx(0.1 if early_mv > late_mv else 0.9, abs=0.02)


# hand calculation

# k in V/s^2; bowed down, the worst residual is negative
@pytest.mark.parametrize("k", [1.0e11, -1.0e11])
def test_hand_calculation(tmp_path, k):
    # LOW + SLOPE t + k t^2 reaches HIGH at T, has its worst residual k T^2 / 6 at the ends,
    # and its best-fit slope is SLOPE + k T, since that of t^2 over [0, T] is T.
    T = (-SLOPE + math.sqrt(SLOPE * SLOPE + 4 * k * SWING)) / (2 * k)
    hand_pct = 100 * abs(k) * T ** 2 / 6 / SWING   # ~0.08 %
    hand_slope = (SLOPE + k * T) * 1e-6

    write_wave(tmp_path / "ramp.txt", UNIFORM, quad_ramp(UNIFORM, k))
    got = printed(run(tmp_path / "ramp.txt", "--targets", TARGETS), digits=6)
    assert got["nonlinearity_pct"] == pytest.approx(hand_pct, rel=0.01)
    assert got["slope_v_per_us"] == pytest.approx(hand_slope, rel=1e-4)
    assert got["window_ns"] == pytest.approx(T * 1e9, rel=1e-4)


# non-uniform time steps

def test_non_uniform_steps(tmp_path):
    k = k_for(0.08)

    # 0.02 ns steps growing to ~11 ns
    times = [i * 5e-9 for i in range(118)] + [590e-9 + i * 0.05e-9 for i in range(200)]
    t, step = TIME_LOW, 0.02e-9
    while t < 1e-6:
        times.append(t)
        t += step
        step = min(step * 1.05, 15e-9)
    inside = [later - earlier for earlier, later in zip(times, times[1:])
              if TIME_LOW <= earlier <= TIME_LOW + SWING / SLOPE]
    assert max(inside) / min(inside) > 100

    # same figure as uniform steps
    dense = figures_of(write_wave(tmp_path / "dense.txt", times, quad_ramp(times, k)))
    even = figures_of(write_wave(tmp_path / "even.txt", UNIFORM, quad_ramp(UNIFORM, k)))
    # a fit on the raw samples instead of the resampled grid gives about 0.13 % here
    assert dense["nonlinearity_pct"] == pytest.approx(even["nonlinearity_pct"], rel=0.01)


# inputs that must fail

def _bad_waves(tmp_path):
    # tops out at 2.0 V
    never_high = [max(reset_fall(t), min(max(RESET + SLOPE * (t - 550e-9), RESET), 2.0))
                  for t in UNIFORM]

    # 2.5 V down to 0.8 V
    falling = [max(TOP - SLOPE * t, 0.8) for t in UNIFORM]

    # empty file
    empty = tmp_path / "empty.txt"
    empty.write_text("")

    # bytes that are not UTF-8
    binary = tmp_path / "binary.txt"
    binary.write_bytes(b" time  v(ramp)\n 4.0e-07  0.9\xff\n")

    return {
        "missing": (tmp_path / "no_such_ramp.txt", None),
        "empty": (empty, None),
        "not_text": (binary, None),
        "garbled": (CASES / "garbled_row.txt", ":67:"),
        "never_reaches_high": (write_wave(tmp_path / "never_high.txt", UNIFORM, never_high), None),
        "falling_only": (write_wave(tmp_path / "falling.txt", UNIFORM, falling), None),
    }


@pytest.mark.parametrize("case", ["missing", "empty", "not_text", "garbled", "never_reaches_high",
                                  "falling_only"])
def test_bad_input_fails(tmp_path, case):
    path, line = _bad_waves(tmp_path)[case]
    result = run(path, "--targets", TARGETS)
    assert result.returncode != 0
    assert " = " not in result.stdout

    # one stderr line naming the file
    error_lines = result.stderr.strip().splitlines()
    assert len(error_lines) == 1 and str(path) in error_lines[0], result.stderr
    if line:
        assert line in error_lines[0], error_lines[0]


def test_garbled_case_is_only_the_one_row(tmp_path):
    """Mended, the committed garbled file measures fine: its failure is that row alone."""
    text = (CASES / "garbled_row.txt").read_text().replace("1.35O00000e+00", "1.35000000e+00")
    fixed = tmp_path / "ramp.txt"
    fixed.write_text(text)
    assert printed(run(fixed, "--targets", TARGETS))["window_ns"] == pytest.approx(1e3 / 4.5)


@pytest.mark.parametrize("row", [" 6.0e-07  nan ", " 6.0e-07  inf ", " 5.0e-07  1.2 ", " 6.0e-07 "])
def test_bad_row_names_its_line(tmp_path, row):
    # line 4 is non-finite, repeats the time before it, or lacks its value
    path = tmp_path / "ramp.txt"
    path.write_text(" time  v(ramp)\n 4.0e-07  0.9 \n 5.0e-07  1.0 \n" + row + "\n 7.0e-07  2.4 \n")
    with pytest.raises(ramp.RampError, match=re.escape(f"{path}:4:")):
        ramp.read_wave(str(path))


def test_missing_window_key(tmp_path):
    targets = tmp_path / "targets.toml"
    targets.write_text("[window]\nlow_v = 1.1\n")
    write_wave(tmp_path / "ramp.txt", UNIFORM, quad_ramp(UNIFORM, 0.0))
    result = run(tmp_path / "ramp.txt", "--targets", targets)
    assert result.returncode != 0 and "high_v" in result.stderr and str(targets) in result.stderr
