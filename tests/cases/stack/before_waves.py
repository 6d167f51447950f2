# Hand-written numerics of commit fabe5eb, the reference of the change to numpy, not used by the package
# The functions are copied as they stand at that commit. The delay and start-up post scripts read their waves
# through this reader there and are otherwise unchanged.
from __future__ import annotations

import math
from bisect import bisect_right
from pathlib import Path

import numpy

RESAMPLE_POINTS = 1001


# wave reader

class WaveError(Exception):
    """One line naming the file at fault."""


def number(path: Path, text: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise WaveError(f"{path}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise WaveError(f"{path}: {text} is not finite")
    return value


def read_table(path: Path, names: tuple[str, ...]) -> dict[str, numpy.ndarray]:
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale, the scale first."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError):
        raise WaveError(f"{path}: the bench wrote no such file") from None
    if not lines:
        raise WaveError(f"{path}: empty file")

    # header
    header = [word.lower() for word in lines[0].split()]
    wanted = [name.lower() for name in names]
    if header[1:] != wanted:
        raise WaveError(f"{path}: columns {' '.join(header)}, not the scale and {' '.join(wanted)}")

    # rows
    rows = []
    for line_number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(header):
            raise WaveError(f"{path}:{line_number}: garbled line {line!r}")
        rows.append([number(path, word) for word in words])
    if len(rows) < 2:
        raise WaveError(f"{path}: fewer than 2 rows")
    columns = numpy.array(rows).T
    return {"scale": columns[0], **dict(zip(names, columns[1:]))}


# ramp post script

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
