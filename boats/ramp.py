from __future__ import annotations

import argparse
import math
import os
import sys
import tomllib
from bisect import bisect_right

RESAMPLE_POINTS = 1001
DEFAULT_TARGETS = os.path.join("design", "vtc.targets.toml")


class RampError(Exception):
    """Keep the message to one line: main prints it as the only line on stderr."""


def _number(token: str) -> float | None:
    try:
        return float(token)
    except ValueError:
        return None


def read_wave(path: str) -> tuple[list[float], list[float]]:
    """A file whose first line is two numbers has no header and is read as data from line 1."""
    try:
        with open(path, encoding="utf-8") as stream:
            lines = stream.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise RampError(f"{path}: cannot read: {getattr(error, 'strerror', None) or error}") from None

    # drop blank tail
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise RampError(f"{path}:1: empty file")

    # header or first row
    first_tokens = lines[0].split()
    first_values = [_number(token) for token in first_tokens]
    if first_tokens and all(value is None for value in first_values):
        start = 1
    elif len(first_tokens) == 2 and all(value is not None for value in first_values):
        start = 0
    else:
        raise RampError(f"{path}:1: garbled header or row: {lines[0].strip()!r}")

    # data rows
    times: list[float] = []
    volts: list[float] = []
    for index in range(start, len(lines)):
        line_number = index + 1
        tokens = lines[index].split()
        if len(tokens) != 2:
            problem = "missing row" if not tokens else f"expected 2 columns, got {len(tokens)}"
            raise RampError(f"{path}:{line_number}: {problem}: {lines[index].strip()!r}")
        t, v = _number(tokens[0]), _number(tokens[1])
        if t is None or v is None:
            raise RampError(f"{path}:{line_number}: garbled row: {lines[index].strip()!r}")
        if not (math.isfinite(t) and math.isfinite(v)):
            raise RampError(f"{path}:{line_number}: non-finite value: {lines[index].strip()!r}")
        if times and t <= times[-1]:
            raise RampError(
                f"{path}:{line_number}: time {t!r} does not increase (previous {times[-1]!r})")
        times.append(t)
        volts.append(v)
    if len(times) < 2:
        raise RampError(f"{path}:{len(lines)}: fewer than 2 data rows")
    return times, volts


def read_targets(path: str) -> dict:
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except OSError as error:
        raise RampError(f"{path}: cannot read: {getattr(error, 'strerror', None) or error}") from None
    except tomllib.TOMLDecodeError as error:
        raise RampError(f"{path}: bad TOML: {error}") from None


def read_window(path: str) -> tuple[float, float]:
    data = read_targets(path)

    # window low and high
    window = data.get("window")
    if not isinstance(window, dict):
        raise RampError(f"{path}: missing [window] table")
    values = []
    for key in ("low_v", "high_v"):
        value = window.get(key)
        if (isinstance(value, bool) or not isinstance(value, (int, float))
                or not math.isfinite(value)):
            raise RampError(f"{path}: [window] {key} missing or not a finite number")
        values.append(float(value))
    low, high = values
    if not high > low:
        raise RampError(f"{path}: [window] high_v {high} is not above low_v {low}")
    return low, high


def _crossing_time(times: list[float], volts: list[float], index: int, level: float) -> float:
    # interpolate within one step
    time_start, time_end = times[index], times[index + 1]
    volt_start, volt_end = volts[index], volts[index + 1]
    return time_start + (level - volt_start) * (time_end - time_start) / (volt_end - volt_start)


def crossings(times: list[float], volts: list[float], low: float, high: float
              ) -> tuple[float, float]:
    """Only rising crossings count: a sample below the level followed by one at or above it.
    The high crossing is the first one after the low crossing."""
    count = len(times)

    # low crossing
    index_low = next((i for i in range(count - 1) if volts[i] < low <= volts[i + 1]), None)
    if index_low is None:
        raise RampError(f"never rises through A = {low:g} V (highest sample {max(volts):.6g} V)")
    time_low = _crossing_time(times, volts, index_low, low)

    # Search for the high crossing from the low crossing's own step, since one step may span
    # both levels.
    index_high = next((i for i in range(index_low, count - 1)
                       if volts[i] < high <= volts[i + 1]), None)
    if index_high is None:
        highest = max(volts[index_low:])
        raise RampError(
            f"rises through A = {low:g} V at {time_low * 1e9:.6g} ns but never reaches "
            f"B = {high:g} V after it (highest {highest:.6g} V)")
    time_high = _crossing_time(times, volts, index_high, high)
    return time_low, time_high


def resample(times: list[float], volts: list[float], time_low: float, time_high: float,
             points: int = RESAMPLE_POINTS) -> tuple[list[float], list[float]]:
    if not (times[0] <= time_low < time_high <= times[-1]):
        raise RampError(f"window [{time_low!r}, {time_high!r}] s is not inside the waveform")

    # Set the last point to time_high itself; time_low + (points - 1) * step can round past it.
    step = (time_high - time_low) / (points - 1)
    grid = [time_low + k * step for k in range(points - 1)] + [time_high]

    # linear interpolation
    values = []
    segment = max(bisect_right(times, time_low) - 1, 0)
    for t in grid:
        while segment < len(times) - 2 and times[segment + 1] < t:
            segment += 1
        time_start, time_end = times[segment], times[segment + 1]
        volt_start, volt_end = volts[segment], volts[segment + 1]
        values.append(volt_start
                      + (volt_end - volt_start) * (t - time_start) / (time_end - time_start))
    return grid, values


def fit(grid: list[float], values: list[float]) -> tuple[float, float, int]:
    """Return the slope in V/s, the largest |residual| in V and the grid index of that residual."""
    count = len(grid)

    # least-squares line
    time_mean = math.fsum(grid) / count
    volt_mean = math.fsum(values) / count
    offsets = [t - time_mean for t in grid]
    spread = math.fsum(offset * offset for offset in offsets)
    if spread <= 0:
        raise RampError("degenerate window: no time span to fit")
    slope = math.fsum(offset * v for offset, v in zip(offsets, values)) / spread

    # worst residual
    worst, worst_index = -1.0, 0
    for k, (offset, v) in enumerate(zip(offsets, values)):
        residual = abs(v - (volt_mean + slope * offset))
        if residual > worst:
            worst, worst_index = residual, k
    return slope, worst, worst_index


def measure(times: list[float], volts: list[float], low: float, high: float) -> dict[str, float]:
    time_low, time_high = crossings(times, volts, low, high)
    grid, values = resample(times, volts, time_low, time_high)
    slope, worst, _ = fit(grid, values)

    # signoff figures
    return {
        "nonlinearity_pct": 100.0 * worst / (high - low),
        "slope_v_per_us": slope * 1e-6,
        "window_ns": (time_high - time_low) * 1e9,
    }


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m boats.ramp",
                                     description="Post script of the ramp bench (benches/ramp.sp).")
    parser.add_argument("wave", nargs="?", help="wrdata file (default $SIGNOFF_DIR/ramp.txt)")
    parser.add_argument("--targets", default=DEFAULT_TARGETS,
                        help=("targets TOML with [window] low_v, high_v "
                              f"(default {DEFAULT_TARGETS})"))
    args = parser.parse_args(argv)

    try:
        # wave file
        wave = args.wave
        if wave is None:
            run_dir = os.environ.get("SIGNOFF_DIR")
            if not run_dir:
                raise RampError("no WAVE_FILE given and SIGNOFF_DIR is not set")
            wave = os.path.join(run_dir, "ramp.txt")

        # read and measure
        low, high = read_window(args.targets)
        times, volts = read_wave(wave)

        # Prefix measurement errors with the file name here, because only the readers
        # put it in their own messages.
        try:
            figures = measure(times, volts, low, high)
        except RampError as error:
            raise RampError(f"{wave}: {error}") from None
    except RampError as error:
        print(f"boats.ramp: {error}", file=sys.stderr)
        return 1

    # print figures
    for name, value in figures.items():
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
