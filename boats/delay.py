from __future__ import annotations

import argparse
import dataclasses
import sys

import numpy

from boats import wave
from boats.ramp import DEFAULT_TARGETS, RampError, read_window

LEVELS = 9
COLUMNS = ("v(vdd)", "v(rst)", "v(vin)", "v(ramp)", "v(out)")

# The testbench's end levels must sit at A and B within this much, so that rst_to_out_ns is taken at B.
LEVEL_MATCH_V = 1e-3


class DelayError(Exception):
    """One line naming the file or the ramp at fault."""


@dataclasses.dataclass(frozen=True)
class Conversion:
    """One ramp: the input level, and the times at which RST fell, RAMP passed VIN and OUT rose."""
    vin: float
    rst_fall: float
    ramp_crossing: float
    out_rise: float

    @property
    def delay(self) -> float:
        return self.out_rise - self.ramp_crossing

    @property
    def rst_to_out(self) -> float:
        return self.out_rise - self.rst_fall


def first_after(times: numpy.ndarray, start: float, end: float) -> float | None:
    inside = times[(times > start) & (times < end)]
    return float(inside[0]) if inside.size else None


def conversions(table: dict[str, numpy.ndarray], where: str) -> tuple[list[Conversion], int]:
    """The conversions of every RST-low phase, and the number of times OUT rose over the whole record."""
    times = table["scale"]
    if not numpy.all(numpy.diff(times) > 0):
        raise DelayError(f"{where}: time does not rise from row to row")
    supply = table["v(vdd)"][-1]
    if not supply > 0:
        raise DelayError(f"{where}: VDD ends at {supply:g} V")
    half = supply / 2
    rst, vin, ramp, out = (table[name] for name in COLUMNS[1:])

    # RST-low phases
    falls = wave.crossings(times, rst, half, rising=False)
    rises = wave.crossings(times, rst, half, rising=True)
    if falls.size != LEVELS:
        raise DelayError(f"{where}: RST falls {falls.size} times, not {LEVELS}")

    # RAMP passing VIN and OUT rising, each the first in its phase
    found = []
    ramp_crossings = wave.crossings(times, ramp - vin, 0.0, rising=True)
    out_rises = wave.crossings(times, out, half, rising=True)
    for number, fall in enumerate(falls, 1):
        end = first_after(rises, fall, numpy.inf)
        if end is None:
            raise DelayError(f"{where}: ramp {number}: RST does not rise again after it falls at {fall * 1e9:.1f} ns")
        level = float(numpy.interp(fall, times, vin))
        label = f"{where}: ramp {number} (VIN = {level:.4g} V)"
        if numpy.interp(fall, times, out) >= half:
            raise DelayError(f"{label}: OUT is high when RST falls at {fall * 1e9:.1f} ns")
        crossing = first_after(ramp_crossings, fall, end)
        if crossing is None:
            raise DelayError(f"{label}: RAMP does not pass VIN before RST rises at {end * 1e9:.1f} ns")
        rise = first_after(out_rises, fall, end)
        if rise is None:
            raise DelayError(f"{label}: no OUT edge before RST rises at {end * 1e9:.1f} ns")
        found.append(Conversion(float(numpy.interp(crossing, times, vin)), float(fall), crossing, rise))
    return found, int(out_rises.size)


def conversion_error(found: list[Conversion], swing: float) -> float:
    """Largest deviation of RST-to-OUT from its best-fit line against VIN, as a voltage in % of the swing."""
    levels = numpy.array([conversion.vin for conversion in found])
    times = numpy.array([conversion.rst_to_out for conversion in found])
    slope, intercept = numpy.polyfit(levels, times, 1)
    if not slope > 0:
        raise DelayError(f"RST-to-OUT does not grow with VIN ({slope * 1e9:.3g} ns/V)")
    residual = numpy.max(numpy.abs(times - (intercept + slope * levels)))
    return float(100 * residual / slope / swing)


def measure(table: dict[str, numpy.ndarray], low: float, high: float, where: str = "delay") -> dict[str, float]:
    found, out_rises = conversions(table, where)

    # end levels at A and B
    levels = [conversion.vin for conversion in found]
    if abs(min(levels) - low) > LEVEL_MATCH_V or abs(max(levels) - high) > LEVEL_MATCH_V:
        raise DelayError(f"{where}: the levels span {min(levels):.4g} V to {max(levels):.4g} V, "
                         f"not A = {low:g} V to B = {high:g} V")
    top = max(found, key=lambda conversion: conversion.vin)
    delays = [conversion.delay for conversion in found]

    # signoff figures
    figures = {
        "spread_ns": (max(delays) - min(delays)) * 1e9,
        "delay_max_ns": max(delays) * 1e9,
        "delay_min_ns": min(delays) * 1e9,
        "rst_to_out_ns": top.rst_to_out * 1e9,
        "conversion_error_pct": conversion_error(found, high - low),
        "out_rises": out_rises,
    }
    for number, delay in enumerate(delays, 1):
        figures[f"delay_{number}_ns"] = delay * 1e9
    return figures


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m boats.delay",
                                     description="Post script of the delay testbench (benches/delay.sp).")
    parser.add_argument("wave", nargs="?", help="wrdata file (default $SIGNOFF_DIR/delay.txt)")
    parser.add_argument("--targets", default=DEFAULT_TARGETS,
                        help=f"targets TOML with [window] low_v, high_v (default {DEFAULT_TARGETS})")
    args = parser.parse_args(argv)

    try:
        path = wave.bench_file(args.wave, "delay.txt")
        low, high = read_window(args.targets)
        figures = measure(wave.read_table(path, COLUMNS), low, high, str(path))
    except (DelayError, RampError, wave.WaveError) as error:
        print(f"boats.delay: {error}", file=sys.stderr)
        return 1

    wave.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
