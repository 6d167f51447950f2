"""Writes the typical corner's ramp, delay and noise files into a run folder's spec/ that already holds table.md and
values.csv. The tests run it into a temporary copy of run/, whose values.csv gives the figures of these files."""

import math
import sys
from pathlib import Path

import numpy

from boats import noise

SUPPLY = 3.3
LOW, HIGH = 1.1, 2.1
RESET = 0.95
CLAMP = 2.8
SLOPE = 5e6                     # V/s
BOW = -4.5e10                   # V/s2, about 0.03 % of the swing over the window
CORNER = "tt"

# delay testbench: RST rises at the start of each microsecond and passes VDD/2 falling this long after
FIRST_RISE = 3e-6
FALL = 551e-9
EDGE = 4e-9
STEP = 1e-9
LEVELS = numpy.linspace(LOW, HIGH, 9)

# noise testbench: a comparator of gain 50 with 10 nV/rtHz and a 1/f corner at 100 kHz, and a ramp source of
# 1 pA/rtHz with a 1/f corner at 1 MHz on 2 pF
GAIN = 50.0
CAPACITANCE = 2e-12
CURRENT = 1e-5
RESET_PATH = 15e3
FREQUENCIES = 10 ** (3 + numpy.arange(61) / 10)


def ramp_wave(folder):
    times = numpy.arange(4.0e-6, 5.0e-6 + 1e-12, 2e-9)
    since = numpy.maximum(times - 4.55e-6, 0)
    volts = numpy.minimum(RESET + SLOPE * since + BOW * since ** 2, CLAMP)
    lines = [" time              v(ramp)"] + [f" {t:.10e}  {v:.10e}" for t, v in zip(times, volts)]
    (folder / "ramp.txt").write_text("\n".join(lines) + "\n")


def delay_wave(folder):
    """Nine conversions whose delay grows by 20 ps a level and bends by 50 ps over the window."""
    times = numpy.arange(FIRST_RISE, FIRST_RISE + 9.1e-6, STEP)
    periods = ((times - FIRST_RISE) // 1e-6).astype(int)
    cycle = numpy.minimum(periods, 8)
    start = FIRST_RISE + periods * 1e-6
    fall = start + FALL
    since = times - start
    share = (LEVELS - LOW) / (HIGH - LOW)
    delays = 15e-9 + 0.16e-9 * share + 0.2e-9 * (share - 0.5) ** 2

    # RST, VIN stepping 300 ns into each reset, RAMP falling, held and rising
    rst = SUPPLY * numpy.clip(numpy.minimum((since + EDGE / 2) / EDGE, (FALL - since) / EDGE + 0.5), 0, 1)
    vin = numpy.where(since >= 300e-9, LEVELS[cycle], numpy.where(cycle > 0, LEVELS[cycle - 1], 2.25))
    falling = numpy.maximum(CLAMP - 1e7 * since, RESET)
    ramp = numpy.where(times < fall, falling, numpy.minimum(RESET + SLOPE * (times - fall), CLAMP))

    # OUT rising after the crossing and falling 5 ns after RST rises
    edge = fall + (LEVELS[cycle] - RESET) / SLOPE + delays[cycle]
    rising = numpy.clip((times - edge) / EDGE + 0.5, 0, 1)
    dropping = numpy.clip((start + 5e-9 - times) / EDGE + 0.5, 0, 1)
    out = SUPPLY * numpy.where(times < fall, dropping, rising)

    columns = numpy.column_stack([times, numpy.full(times.size, SUPPLY), rst, vin, ramp, out])
    lines = [" time  v(vdd)  v(rst)  v(vin)  v(ramp)  v(out)"]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in columns]
    (folder / "delay.txt").write_text("\n".join(lines) + "\n")


def spectrum(path, output, source):
    lines = [" frequency       onoise_spectrum inoise_spectrum"]
    lines += [f" {f:.8e}  {o:.8e}  {s:.8e}" for f, o, s in zip(FREQUENCIES, output, source)]
    path.write_text("\n".join(lines) + "\n")


def noise_files(folder):
    """Three crossings and the lines that the noise driver prints for them."""
    comparator = 10e-9 * numpy.sqrt(1 + 1e5 / FREQUENCIES)
    current = 1e-12 * numpy.sqrt(1 + 1e6 / FREQUENCIES)
    admittance = 2 * math.pi * FREQUENCIES * CAPACITANCE
    crossings = []
    for index, level in enumerate(noise.LEVELS_V, 1):
        scale = 1 + 0.1 * (index - 1)
        spectrum(folder / f"comparator_{index}", GAIN * comparator * scale, comparator * scale)
        spectrum(folder / f"ramp_{index}", current * scale, current * scale / admittance)
        (folder / f"crossing_{index}").write_text(f"difference = -0.02\ncurrent = {CURRENT:.6e}\n")
        crossings.append(noise.Crossing(level, 1e-4, GAIN, CURRENT, CAPACITANCE,
                                        tuple(zip(FREQUENCIES.tolist(), ((GAIN * comparator * scale) ** 2).tolist())),
                                        tuple(zip(FREQUENCIES.tolist(), ((current * scale) ** 2).tolist()))))
    lines = noise.report(noise.Measurement(RESET, RESET_PATH, tuple(crossings)), 27)
    (folder / "command.log").write_text("noise: search_1 took 0.1 s\nnoise: crossings_1 took 0.1 s\n"
                                        + "\n".join(lines) + "\n")
    return lines


def write(spec):
    spec = Path(spec)
    folders = {bench: spec / bench / CORNER for bench in ("ramp", "delay", "noise")}
    for folder in folders.values():
        folder.mkdir(parents=True, exist_ok=True)
    ramp_wave(folders["ramp"])
    delay_wave(folders["delay"])
    return noise_files(folders["noise"])


if __name__ == "__main__":
    print("\n".join(write(sys.argv[1])))
