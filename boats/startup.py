from __future__ import annotations

import argparse
import sys

import numpy

from boats import wave
from boats.delay import first_after
from boats.ramp import DEFAULT_TARGETS, RampError, read_targets, read_window

COLUMNS = ("v(vdd)", "v(rst)", "v(ramp)", "v(out)")
SUPPLY_UP = 0.9

# The last two conversions must agree within this part of an LSB, or the record ends before the cell has settled
# and no conversion can be judged against it.
SETTLED_LSB = 0.25
CONVERSIONS_MIN = 3


class StartupError(Exception):
    """One line naming the file or the conversion at fault."""


def read_bits(path: str) -> int:
    try:
        data = read_targets(path)
    except RampError as error:
        raise StartupError(str(error)) from None
    converter = data.get("converter")
    bits = converter.get("bits") if isinstance(converter, dict) else None
    if isinstance(bits, bool) or not isinstance(bits, int) or bits < 1:
        raise StartupError(f"{path}: [converter] bits missing or not a positive integer")
    return bits


def measure(table: dict[str, numpy.ndarray], low: float, high: float, bits: int,
            where: str = "startup") -> dict[str, float]:
    times = table["scale"]
    if not numpy.all(numpy.diff(times) > 0):
        raise StartupError(f"{where}: time does not rise from row to row")
    supply_wave, rst, ramp, out = (table[name] for name in COLUMNS)
    supply = supply_wave[-1]
    if not supply > 0:
        raise StartupError(f"{where}: VDD ends at {supply:g} V")
    half = supply / 2

    # VDD at 90 %
    ups = wave.crossings(times, supply_wave, SUPPLY_UP * supply, rising=True)
    if not ups.size:
        raise StartupError(f"{where}: VDD never rises through {SUPPLY_UP:.0%} of its last value")
    supply_up = float(ups[0])

    # conversions, each from RST falling to the first OUT edge before RST rises again
    falls = wave.crossings(times, rst, half, rising=False)
    falls = falls[falls > supply_up]
    rises = wave.crossings(times, rst, half, rising=True)
    out_rises = wave.crossings(times, out, half, rising=True)
    if falls.size < CONVERSIONS_MIN:
        raise StartupError(f"{where}: RST falls {falls.size} times after VDD is up, fewer than {CONVERSIONS_MIN}")
    times_to_out: list[float | None] = []
    phase_ends = []
    for fall in falls:
        end = first_after(rises, fall, numpy.inf)
        if end is None:
            raise StartupError(f"{where}: RST does not rise again after it falls at {fall * 1e9:.1f} ns")
        phase_ends.append(end)
        rise = first_after(out_rises, fall, end)
        high_at_fall = numpy.interp(fall, times, out) >= half
        times_to_out.append(None if rise is None or high_at_fall else rise - fall)

    # settled conversion and its LSB from the last ramp
    settled, previous = times_to_out[-1], times_to_out[-2]
    if settled is None or previous is None:
        raise StartupError(f"{where}: one of the last two conversions has no OUT edge")
    start, end = falls[-1], phase_ends[-1]
    ramp_low = first_after(wave.crossings(times, ramp, low, rising=True), start, end)
    ramp_high = first_after(wave.crossings(times, ramp, high, rising=True), start, end)
    if ramp_low is None or ramp_high is None:
        raise StartupError(f"{where}: the last ramp does not cross A = {low:g} V and B = {high:g} V")
    lsb = (ramp_high - ramp_low) / 2 ** bits
    if abs(previous - settled) > SETTLED_LSB * lsb:
        raise StartupError(f"{where}: the last two conversions differ by {abs(previous - settled) / lsb:.3g} LSB, "
                           f"more than {SETTLED_LSB:g}, so the record ends before the cell settles")

    # first conversion from which every one lies within an LSB of the settled one
    good = [value is not None and abs(value - settled) <= lsb for value in times_to_out]
    first = len(good) - 1
    while first > 0 and good[first - 1]:
        first -= 1

    # signoff figures
    figures = {
        "startup_ns": (falls[first] + times_to_out[first] - supply_up) * 1e9,
        "lost_conversions": first,
        "settled_ns": settled * 1e9,
        "lsb_ns": lsb * 1e9,
    }
    return figures


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m boats.startup",
                                     description="Post script of the start-up testbench (benches/startup.sp).")
    parser.add_argument("wave", nargs="?", help="wrdata file (default $SIGNOFF_DIR/startup.txt)")
    parser.add_argument("--targets", default=DEFAULT_TARGETS,
                        help=f"targets TOML with [window] and [converter] bits (default {DEFAULT_TARGETS})")
    args = parser.parse_args(argv)

    try:
        path = wave.bench_file(args.wave, "startup.txt")
        low, high = read_window(args.targets)
        bits = read_bits(args.targets)
        figures = measure(wave.read_table(path, COLUMNS), low, high, bits, str(path))
    except (StartupError, RampError, wave.WaveError) as error:
        print(f"boats.startup: {error}", file=sys.stderr)
        return 1

    wave.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
