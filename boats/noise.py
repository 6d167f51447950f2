from __future__ import annotations

import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
BITS = 8
BAND_LOW_HZ = 1e3
LEVEL_KEYS = ("level", "offset", "residual", "gain", "current", "capacitance")

# The search stops within 1 uV at the first stage's output, and a null beyond 60 mV is out of its range.
RESIDUAL_MAX_V = 1e-4
OFFSET_MAX_V = 0.06
LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class NoiseError(Exception):
    """One line naming the file at fault."""


@dataclass(frozen=True)
class Crossing:
    level: float
    offset: float
    residual: float
    gain: float
    current: float
    capacitance: float
    comparator: tuple[tuple[float, float], ...]
    ramp: tuple[tuple[float, float], ...]


@dataclass(frozen=True)
class Figures:
    level: float
    comparator: float
    ramp: float
    ktc: float

    @property
    def total(self) -> float:
        return math.sqrt(self.comparator ** 2 + self.ramp ** 2 + self.ktc ** 2)


def integrate(points: list[tuple[float, float]], low: float, high: float) -> float:
    """Trapezoid on a log-spaced table; the table must span [low, high]."""
    if not points or points[0][0] > low * (1 + 1e-9) or points[-1][0] < high * (1 - 1e-9):
        span = f"{points[0][0]:.3g} Hz to {points[-1][0]:.3g} Hz" if points else "nothing"
        raise ValueError(f"table spans {span}, not {low:.3g} to {high:.3g}")
    inside = [(frequency, level) for frequency, level in points if low <= frequency <= high]
    ends = []
    for edge in (low, high):
        for (f0, y0), (f1, y1) in zip(points, points[1:]):
            if f0 <= edge <= f1:
                ends.append((edge, y0 + (y1 - y0) * (edge - f0) / (f1 - f0)))
                break
    table = sorted(set([ends[0]] + inside + [ends[1]]))
    return math.fsum((f1 - f0) * (y0 + y1) / 2 for (f0, y0), (f1, y1) in zip(table, table[1:]))


def kernel(frequency: float, time: float, capacitance: float) -> float:
    """Weight of a current noise density at f after integrating it on C for a time T."""
    return math.sin(math.pi * frequency * time) ** 2 / (math.pi * frequency * capacitance) ** 2


def _number(path: Path, text: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise NoiseError(f"{path}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise NoiseError(f"{path}: {text} is not finite")
    return value


def read_values(path: Path, keys: tuple[str, ...]) -> dict[str, float]:
    try:
        lines = path.read_text().splitlines()
    except OSError:
        raise NoiseError(f"{path}: the bench wrote no such file") from None
    values = {}
    for line in lines:
        if not line.strip():
            continue
        found = LINE.match(line)
        if not found or found.group(1) not in keys:
            raise NoiseError(f"{path}: garbled line {line!r}")
        if found.group(1) in values:
            raise NoiseError(f"{path}: {found.group(1)} is given twice")
        values[found.group(1)] = _number(path, found.group(2))
    missing = [key for key in keys if key not in values]
    if missing:
        raise NoiseError(f"{path}: no {', '.join(missing)}")
    return values


def read_spectrum(path: Path) -> tuple[tuple[float, float], ...]:
    """Frequency and noise density per root hertz, as wrdata writes them; returned as squared densities."""
    try:
        lines = path.read_text().splitlines()
    except OSError:
        raise NoiseError(f"{path}: the bench wrote no such file") from None
    rows = []
    for line in lines:
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise NoiseError(f"{path}: garbled line {line!r}")
        frequency, density = (_number(path, word) for word in words)
        if frequency <= 0 or density < 0 or (rows and frequency <= rows[-1][0]):
            raise NoiseError(f"{path}: line {line!r} breaks the rising frequencies or is negative")
        rows.append((frequency, density ** 2))
    if len(rows) < 2:
        raise NoiseError(f"{path}: fewer than 2 rows")
    return tuple(rows)


def read_crossing(folder: Path, index: int) -> Crossing:
    values = read_values(folder / f"noise_{index}", LEVEL_KEYS)
    where = folder / f"noise_{index}"
    if abs(values["offset"]) > OFFSET_MAX_V:
        raise NoiseError(f"{where}: the null lies {values['offset'] * 1e3:.3g} mV from the level, beyond the "
                         f"search's {OFFSET_MAX_V * 1e3:g} mV")
    if abs(values["residual"]) > RESIDUAL_MAX_V:
        raise NoiseError(f"{where}: the first stage is {values['residual']:.3g} V off its null")
    for key in ("gain", "current", "capacitance"):
        if not values[key] > 0:
            raise NoiseError(f"{where}: {key} = {values[key]:g} is not above zero")
    return Crossing(**values, comparator=read_spectrum(folder / f"comparator_{index}"),
                    ramp=read_spectrum(folder / f"ramp_{index}"))


def read_crossings(folder: Path) -> tuple[float, list[Crossing]]:
    reset_level = read_values(folder / "noise_reset", ("reset_level",))["reset_level"]
    crossings = [read_crossing(folder, index) for index in range(1, 4)]
    crossings.sort(key=lambda crossing: crossing.level)
    if not reset_level < crossings[0].level:
        raise NoiseError(f"{folder}: reset level {reset_level:g} V is not below the lowest crossing")
    return reset_level, crossings


def window(crossings: list[Crossing]) -> float:
    """Time to cross from the lowest to the highest level, trapezoid on 1/s with s = I/C."""
    inverse = [(crossing.level, crossing.capacitance / crossing.current) for crossing in crossings]
    return math.fsum((v1 - v0) * (w0 + w1) / 2 for (v0, w0), (v1, w1) in zip(inverse, inverse[1:]))


def ramp_time(reset_level: float, crossings: list[Crossing], index: int) -> float:
    """From the reset level to a crossing, the slope below the lowest level taken as the lowest level's."""
    first = crossings[0]
    return (first.level - reset_level) * first.capacitance / first.current + window(crossings[:index + 1])


def crossing_figures(crossing: Crossing, time: float, band_high: float, reset_capacitance: float,
                     temperature: float) -> Figures:
    """Comparator, ramp and kT/C terms at one crossing, the ramp integrated on RAMP for a time from reset."""
    comparator = math.sqrt(integrate(list(crossing.comparator), BAND_LOW_HZ, band_high)) / crossing.gain
    weighted = [(frequency, density * kernel(frequency, time, crossing.capacitance))
                for frequency, density in crossing.ramp]
    ramp = math.sqrt(integrate(weighted, BAND_LOW_HZ, band_high))
    ktc = math.sqrt(BOLTZMANN * (temperature + KELVIN) / reset_capacitance)
    return Figures(crossing.level, comparator, ramp, ktc)


def evaluate(reset_level: float, crossings: list[Crossing], temperature: float) -> tuple[list[Figures], float]:
    if len(crossings) < 2:
        raise NoiseError("fewer than two crossings")
    span = window(crossings)
    band_high = 2 ** BITS / (2 * span)
    found = [crossing_figures(crossing, ramp_time(reset_level, crossings, index), band_high,
                              crossings[0].capacitance, temperature) for index, crossing in enumerate(crossings)]
    return found, band_high


def main(argv: list[str]) -> int:
    folder = Path(argv[0]) if argv else Path(os.environ.get("SIGNOFF_DIR", "."))
    temperature = os.environ.get("SIGNOFF_TEMP")
    try:
        if temperature is None:
            raise NoiseError("SIGNOFF_TEMP is not set, so kT is unknown")
        reset_level, crossings = read_crossings(folder)
        figures, band_high = evaluate(reset_level, crossings, _number(Path("SIGNOFF_TEMP"), temperature))
        span = window(crossings)
    except (NoiseError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    # worst crossing, then each
    worst = max(figures, key=lambda item: item.total)
    print(f"comp_mv = {worst.comparator * 1e3:.6g}")
    print(f"ramp_mv = {worst.ramp * 1e3:.6g}")
    print(f"ktc_mv = {worst.ktc * 1e3:.6g}")
    print(f"total_mv = {worst.total * 1e3:.6g}")
    print(f"worst_level_v = {worst.level:.6g}")
    print(f"window_ns = {span * 1e9:.6g}")
    print(f"band_high_mhz = {band_high * 1e-6:.6g}")
    for name, item, crossing in zip(("low", "mid", "high"), figures, crossings):
        print(f"comp_{name}_mv = {item.comparator * 1e3:.6g}")
        print(f"ramp_{name}_mv = {item.ramp * 1e3:.6g}")
        print(f"total_{name}_mv = {item.total * 1e3:.6g}")
        print(f"offset_{name}_mv = {crossing.offset * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
