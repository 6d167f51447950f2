from __future__ import annotations

import argparse
import math
import os
import sys
import tomllib

import numpy

from boats import wave

RESAMPLE_POINTS = 1001
DEFAULT_TARGETS = os.path.join("design", "vtc.targets.toml")


class RampError(Exception):
    """Keep the message to one line: main prints it as the only line on stderr."""


def read_wave(path: str) -> tuple[numpy.ndarray, numpy.ndarray]:
    """The optimiser writes the ramp without wr_vecnames, so a first line of numbers is read as data."""
    try:
        table = wave.read_table(path, ("v(ramp)",), vecnames=None, rising=True)
    except wave.WaveError as error:
        raise RampError(str(error)) from None
    return table["scale"], table["v(ramp)"]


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


def crossings(times, volts, low: float, high: float) -> tuple[float, float]:
    """Only rising crossings count: a sample below the level followed by one at or above it.
    The high crossing is the first one after the low crossing."""
    times, volts = numpy.asarray(times, dtype=float), numpy.asarray(volts, dtype=float)

    # low crossing
    lows = wave.crossings(times, volts, low, rising=True)
    if not lows.size:
        raise RampError(f"never rises through A = {low:g} V (highest sample {volts.max():.6g} V)")
    time_low = float(lows[0])

    # Take the first high crossing by time, not by step: one step may span both levels.
    highs = wave.crossings(times, volts, high, rising=True)
    highs = highs[highs >= time_low]
    if not highs.size:
        highest = volts[times >= time_low].max()
        raise RampError(
            f"rises through A = {low:g} V at {time_low * 1e9:.6g} ns but never reaches "
            f"B = {high:g} V after it (highest {highest:.6g} V)")
    return time_low, float(highs[0])


def resample(times, volts, time_low: float, time_high: float,
             points: int = RESAMPLE_POINTS) -> tuple[numpy.ndarray, numpy.ndarray]:
    if not (times[0] <= time_low < time_high <= times[-1]):
        raise RampError(f"window [{time_low!r}, {time_high!r}] s is not inside the waveform")
    grid = numpy.linspace(time_low, time_high, points)
    return grid, numpy.interp(grid, times, volts)


def fit(grid, values) -> tuple[float, float, int]:
    """Return the slope in V/s, the largest |residual| in V and the grid index of that residual."""
    grid, values = numpy.asarray(grid, dtype=float), numpy.asarray(values, dtype=float)
    if not numpy.ptp(grid) > 0:
        raise RampError("degenerate window: no time span to fit")

    # Fit against the time from the window's start, which keeps the line's offset near the samples.
    since = grid - grid[0]
    slope, offset = numpy.polyfit(since, values, 1)
    residuals = numpy.abs(values - (offset + slope * since))
    worst_index = int(numpy.argmax(residuals))
    return float(slope), float(residuals[worst_index]), worst_index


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
    parser = argparse.ArgumentParser(prog="python -m boats.ramp",
                                     description="Post script of the ramp bench (benches/ramp.sp).")
    parser.add_argument("wave", nargs="?", help="wrdata file (default $SIGNOFF_DIR/ramp.txt)")
    parser.add_argument("--targets", default=DEFAULT_TARGETS,
                        help=("targets TOML with [window] low_v, high_v "
                              f"(default {DEFAULT_TARGETS})"))
    args = parser.parse_args(argv)

    try:
        path = wave.bench_file(args.wave, "ramp.txt")
        low, high = read_window(args.targets)
        times, volts = read_wave(str(path))

        # Prefix measurement errors with the file name here, because only the readers
        # put it in their own messages.
        try:
            figures = measure(times, volts, low, high)
        except RampError as error:
            raise RampError(f"{path}: {error}") from None
    except (RampError, wave.WaveError) as error:
        print(f"boats.ramp: {error}", file=sys.stderr)
        return 1

    wave.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
