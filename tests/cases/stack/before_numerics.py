# The hand-written numerics of commit fabe5eb, the reference of the change to numpy and scipy, not used by the package
from __future__ import annotations

import math
import random
import types
from dataclasses import dataclass
from itertools import product
from pathlib import Path

import numpy

from boats.jitter import CORNERS_HZ, MINIMUM_RAMPS, SECTIONS, SLOPE_SPAN_S, SPLIT_HZ, START_V, JitterError, Ramp, \
    Reference, Spread
from boats.noise import BAND_LOW_HZ, BOLTZMANN, KELVIN, Crossing, Figures, NoiseError, _number, sign_changes


# boats/noise.py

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


def reset_kernel(frequency: float, time: float, capacitance: float, resistance: float,
                 reset_capacitance: float) -> float:
    """Weight of a current noise density at f after integrating it on C for a time T, with the same current
    flowing through the reset path before RST falls.

    During reset the current raises RAMP through the path's resistance in parallel with the node's capacitance, and
    from the release it is integrated on the capacitor, so noise slower than a conversion moves the crossing by
    R + T/C per ampere rather than T/C.
    """
    omega = 2 * math.pi * frequency
    level = resistance / (1 + 1j * omega * resistance * reset_capacitance)
    integrated = (complex(math.cos(omega * time), math.sin(omega * time)) - 1) / (1j * omega * capacitance)
    return abs(level + integrated) ** 2


def reset_point(table: dict[str, numpy.ndarray], vdd: float, where: Path) -> tuple[float, float]:
    """DC reset level and the reset path's resistance, where the held RAMP draws no current in reset."""
    inside = numpy.flatnonzero(numpy.abs(table["v(rst)"] - vdd) < 1e-6 * vdd)
    if inside.size < 2:
        raise NoiseError(f"{where}: fewer than two rows with RST at VDD")
    level, current = table["v(ramp)"][inside], table["current"][inside]
    signs = sign_changes(current)
    if signs.size != 1:
        raise NoiseError(f"{where}: the current into the held RAMP in reset changes sign {signs.size} times "
                         f"between {level[0]:.4g} V and {level[-1]:.4g} V, not once")
    first = signs[0]
    slope = (current[first + 1] - current[first]) / (level[first + 1] - level[first])

    # a higher RAMP sinks more current into the reset path, so the holding source's current falls
    if not slope < 0:
        raise NoiseError(f"{where}: the held RAMP's current rises with its level in reset, {slope:.3g} A/V")
    reset_level = level[first] - current[first] / slope
    return float(reset_level), float(-1 / slope)


def root(scale: numpy.ndarray, values: numpy.ndarray, first: int) -> float:
    """Where values cross zero between points first and first + 1, by a cubic through the four points about them.

    A straight line between two points 2 mV apart misses the first stage's null by some 20 uV, 0.15 mV at its
    output, since the stage bends there.
    """
    low, high = max(0, first - 1), min(len(scale), first + 3)
    origin, span = scale[first], scale[first + 1] - scale[first]
    fitted = numpy.polynomial.Polynomial.fit((scale[low:high] - origin) / span, values[low:high], high - low - 1,
                                             domain=[-1, 1], window=[-1, 1])
    found = [item.real for item in fitted.roots() if abs(item.imag) < 1e-9 and -1e-9 <= item.real <= 1 + 1e-9]
    if len(found) != 1:
        share = values[first] / (values[first] - values[first + 1])
        return float(origin + share * span)
    return float(origin + found[0] * span)


def window(crossings: list[Crossing]) -> float:
    """Time to cross from the lowest to the highest level, trapezoid on 1/s with s = I/C."""
    inverse = [(crossing.level, crossing.capacitance / crossing.current) for crossing in crossings]
    return math.fsum((v1 - v0) * (w0 + w1) / 2 for (v0, w0), (v1, w1) in zip(inverse, inverse[1:]))


def crossing_figures(crossing: Crossing, time: float, band_high: float, reset_capacitance: float,
                     temperature: float, resistance: float = 0.0) -> Figures:
    """Comparator, ramp and kT/C terms at one crossing, the ramp integrated on RAMP for a time from reset and
    carried through the reset path's resistance before it."""
    comparator = math.sqrt(integrate(list(crossing.comparator), BAND_LOW_HZ, band_high)) / crossing.gain
    weighted = [(frequency, density * reset_kernel(frequency, time, crossing.capacitance, resistance,
                                                   reset_capacitance))
                for frequency, density in crossing.ramp]
    ramp = math.sqrt(integrate(weighted, BAND_LOW_HZ, band_high))
    ktc = math.sqrt(BOLTZMANN * (temperature + KELVIN) / reset_capacitance)
    return Figures(crossing.level, comparator, ramp, ktc)


# the noise functions as boats/jitter.py calls them

noise = types.SimpleNamespace(integrate=integrate, reset_kernel=reset_kernel, BAND_LOW_HZ=BAND_LOW_HZ)


# boats/jitter.py

@dataclass(frozen=True)
class Source:
    """White density, f^2 coefficient, the sections' plateaus and the slow band's variance, in SI units."""
    white: float
    rise: float
    densities: tuple[float, ...]
    slow: float
    fit_error: float

    def section_variance(self, index: int) -> float:
        return self.densities[index] * CORNERS_HZ[index] * math.pi / 2

    def density(self, frequency: float) -> float:
        return self.white + self.rise * frequency ** 2 + math.fsum(
            density / (1 + (frequency / corner) ** 2) for density, corner in zip(self.densities, CORNERS_HZ))


def _solve(matrix: list[list[float]], vector: list[float]) -> list[float] | None:
    """Gaussian elimination with partial pivoting; None for a singular matrix."""
    size = len(vector)
    rows = [row[:] + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-300:
            return None
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            for index in range(column, size + 1):
                rows[row][index] -= factor * rows[column][index]
    solution = [0.0] * size
    for row in range(size - 1, -1, -1):
        known = math.fsum(rows[row][index] * solution[index] for index in range(row + 1, size))
        solution[row] = (rows[row][size] - known) / rows[row][row]
    return solution


def nonnegative_fit(basis: list[list[float]], target: list[float]) -> list[float]:
    """Least squares of basis times x against target with x >= 0, trying every set of free unknowns."""
    count = len(basis[0])
    best, best_residual = None, math.inf
    for free in product((False, True), repeat=count):
        chosen = [index for index in range(count) if free[index]]
        if not chosen:
            continue
        normal = [[math.fsum(row[i] * row[j] for row in basis) for j in chosen] for i in chosen]
        right = [math.fsum(row[i] * value for row, value in zip(basis, target)) for i in chosen]
        solved = _solve(normal, right)
        if solved is None or min(solved) < 0:
            continue
        values = [0.0] * count
        for index, value in zip(chosen, solved):
            values[index] = value
        residual = math.fsum((math.fsum(b * x for b, x in zip(row, values)) - value) ** 2
                             for row, value in zip(basis, target))
        if residual < best_residual:
            best, best_residual = values, residual
    if best is None:
        raise JitterError("no non-negative fit of the noise sources exists")
    return best


def fit_source(points: tuple[tuple[float, float], ...], top: float, rises: bool, what: str) -> Source:
    """White part, sections and an f^2 part fitted on the relative error from the split to the top, and the
    slow band below the split."""
    inside = [(frequency, density) for frequency, density in points if SPLIT_HZ <= frequency <= top]
    if len(inside) < 2 * (SECTIONS + 2):
        raise JitterError(f"{what}: {len(inside)} points between {SPLIT_HZ:g} and {top:g} Hz, too few to fit")
    if min(density for _, density in inside) <= 0:
        raise JitterError(f"{what}: a density of zero between {SPLIT_HZ:g} and {top:g} Hz")

    # relative error, so that every frequency weighs the same
    basis = [[1.0] + ([(frequency / top) ** 2] if rises else []) +
             [1 / (1 + (frequency / corner) ** 2) for corner in CORNERS_HZ] for frequency, _ in inside]
    scaled = [[value / density for value in row] for row, (_, density) in zip(basis, inside)]
    found = nonnegative_fit(scaled, [1.0] * len(inside))
    white = found[0]
    rise = found[1] / top ** 2 if rises else 0.0
    densities = tuple(found[2:] if rises else found[1:])
    fitted = Source(white, rise, densities, 0.0, 0.0)
    error = max(abs(fitted.density(frequency) / density - 1) for frequency, density in inside)

    # The slow band carries what the table holds from 1 kHz to the split, less what the fitted parts put there,
    # both summed alike on the table's frequencies.
    low = noise.BAND_LOW_HZ
    below = noise.integrate(list(points), low, SPLIT_HZ)
    carried = noise.integrate([(frequency, fitted.density(frequency)) for frequency, _ in points], low, SPLIT_HZ)
    if carried > below * (1 + 1e-9):
        raise JitterError(f"{what}: the fit puts {carried:.3g} between {low:g} Hz and {SPLIT_HZ:g} Hz, more than "
                          f"the measured {below:.3g}")
    return Source(white, rise, densities, max(below - carried, 0.0), error)


def input_density(output: tuple[tuple[float, float], ...], response: list[list[float]], what: str
                  ) -> tuple[tuple[float, float], ...]:
    """The first stage's output noise referred to VIN at each frequency, the response taken between its points
    on logarithmic scales, since ngspice's ac grid drifts from the noise grid."""
    frequencies, magnitudes = response
    if min(magnitudes) <= 0:
        raise JitterError(f"{what}: a response of zero")
    if frequencies[0] > output[0][0] * (1 + 1e-9) or frequencies[-1] < output[-1][0] * (1 - 1e-9):
        raise JitterError(f"{what}: the response spans {frequencies[0]:g} to {frequencies[-1]:g} Hz, not the "
                          f"spectrum's {output[0][0]:g} to {output[-1][0]:g} Hz")
    found = []
    index = 0
    for frequency, density in output:
        while index < len(frequencies) - 2 and frequencies[index + 1] < frequency:
            index += 1
        share = math.log(frequency / frequencies[index]) / math.log(frequencies[index + 1] / frequencies[index])
        magnitude = magnitudes[index] * (magnitudes[index + 1] / magnitudes[index]) ** share
        found.append((frequency, density / magnitude ** 2))
    return tuple(found)


def samples(source: Source, count: int, step: float, generator: random.Random) -> list[float]:
    """One source at count points a step apart, to be joined by straight lines as trnoise joins its own.

    The white part starts at zero as trnoise's does. Each section is a first-order process whose state starts
    from a draw of its own spread, so that it is stationary from the first point.
    """
    white = math.sqrt(source.white / (2 * step))
    values = [0.0] + [generator.gauss(0, white) for _ in range(count - 1)]
    for index, corner in enumerate(CORNERS_HZ):
        deviation = math.sqrt(source.section_variance(index))
        decay = math.exp(-2 * math.pi * corner * step)
        kick = deviation * math.sqrt(1 - decay ** 2)
        state = generator.gauss(0, deviation)
        for point in range(count):
            values[point] += state
            state = decay * state + generator.gauss(0, kick)
    slow = generator.gauss(0, math.sqrt(source.slow))
    return [value + slow for value in values]


def read_wave(path: Path, names: tuple[str, ...], scale: str = "time") -> list[list[float]]:
    """Columns of a wrdata file with the vector names as header, the scale first."""
    try:
        lines = [line for line in path.read_text().split("\n") if line.strip()]
    except OSError:
        raise JitterError(f"{path}: the run wrote no such file") from None
    if not lines:
        raise JitterError(f"{path}: empty file")
    if lines[0].split() != [scale, *names]:
        raise JitterError(f"{path}: header is {lines[0].strip()!r}, not {scale} and {' '.join(names)}")
    columns: list[list[float]] = [[] for _ in range(len(names) + 1)]
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        try:
            row = [float(word) for word in words]
        except ValueError:
            row = []
        if len(row) != len(names) + 1:
            raise JitterError(f"{path}:{number}: garbled row {line.strip()!r}")
        if not all(math.isfinite(value) for value in row):
            raise JitterError(f"{path}:{number}: a value is not finite")
        if columns[0] and row[0] <= columns[0][-1]:
            raise JitterError(f"{path}:{number}: the {scale} does not rise")
        for column, value in zip(columns, row):
            column.append(value)
    if len(columns[0]) < 2:
        raise JitterError(f"{path}: fewer than 2 rows")
    return columns


def rising(times: list[float], values: list[float], level: float, what: str) -> float:
    """First time the values rise through the level, between the two points around it."""
    for index in range(len(times) - 1):
        if values[index] < level <= values[index + 1]:
            share = (level - values[index]) / (values[index + 1] - values[index])
            return times[index] + share * (times[index + 1] - times[index])
    raise JitterError(f"{what} never rises through {level:.6g} (from {values[0]:.6g}, at most {max(values):.6g})")


def value_at(times: list[float], values: list[float], time: float, what: str) -> float:
    if not times[0] <= time <= times[-1]:
        raise JitterError(f"{what}: {time * 1e9:.6g} ns lies outside the record")
    index = next(index for index in range(len(times) - 1) if times[index + 1] >= time)
    share = (time - times[index]) / (times[index + 1] - times[index])
    return values[index] + share * (values[index + 1] - values[index])


def read_ramp(path: Path, level: float, vdd: float, settled_ramp: float) -> Ramp:
    """Crossing times of RAMP through VIN, of the first stage through zero and of OUT through VDD/2."""
    times, stage, out, ramp = read_wave(path, ("stage", "v(out)", "v(ramp)"))
    if abs(ramp[0] - settled_ramp) > START_V:
        raise JitterError(f"{path}: RAMP starts at {ramp[0]:.6g} V, off the settled {settled_ramp:.6g} V")
    ramp_time = rising(times, ramp, level, f"{path}: RAMP")
    slope = (value_at(times, ramp, ramp_time + SLOPE_SPAN_S, f"{path}: RAMP")
             - value_at(times, ramp, ramp_time - SLOPE_SPAN_S, f"{path}: RAMP")) / (2 * SLOPE_SPAN_S)
    return Ramp(ramp[0], ramp_time, rising(times, stage, 0.0, f"{path}: the first stage"),
                rising(times, out, vdd / 2, f"{path}: OUT"), slope)


def spread(values: list[float], what: str) -> float:
    """Sample standard deviation; fails on fewer than two values and on values that are all equal."""
    if len(values) < 2:
        raise JitterError(f"{what}: {len(values)} values, too few for a spread")
    mean = math.fsum(values) / len(values)
    deviation = math.sqrt(math.fsum((value - mean) ** 2 for value in values) / (len(values) - 1))
    if not deviation > 0:
        raise JitterError(f"{what}: every value is the same, so the noise sources are off")
    return deviation


def summarise(ramps: list[Ramp]) -> Spread:
    if len(ramps) < MINIMUM_RAMPS:
        raise JitterError(f"{len(ramps)} ramps, fewer than the {MINIMUM_RAMPS} that a spread needs")
    slopes = [ramp.slope for ramp in ramps]
    if not min(slopes) > 0:
        raise JitterError("a ramp's slope at the crossing is not above zero")
    return Spread(len(ramps), spread([ramp.stage_time for ramp in ramps], "first stage crossings"),
                  spread([ramp.out_time for ramp in ramps], "OUT crossings"), math.fsum(slopes) / len(slopes))


def weighted_variance(times: list[float], values: list[float]) -> float:
    """Variance over time of the straight lines through the points, about their mean."""
    span = times[-1] - times[0]
    if not span > 0:
        raise JitterError("a record of no length")
    segments = list(zip(times, times[1:], values, values[1:]))
    mean = math.fsum((t1 - t0) * (v0 + v1) / 2 for t0, t1, v0, v1 in segments) / span
    return math.fsum((t1 - t0) * ((v0 - mean) ** 2 + (v0 - mean) * (v1 - mean) + (v1 - mean) ** 2) / 3
                     for t0, t1, v0, v1 in segments) / span


def static_variance(times: list[float], values: list[float], blocks: int = 8) -> tuple[float, float]:
    """Variance over the record, and its standard error from the variances of equal blocks of time."""
    if len(values) < 16 * blocks:
        raise JitterError(f"{len(values)} points, too few for {blocks} blocks")
    edges = [times[0] + (times[-1] - times[0]) * block / blocks for block in range(blocks + 1)]
    parts = []
    for low, high in zip(edges, edges[1:]):
        inside = [index for index, time in enumerate(times) if low <= time <= high]
        parts.append(weighted_variance([times[index] for index in inside], [values[index] for index in inside]))
    return weighted_variance(times, values), spread(parts, "static record blocks") / math.sqrt(blocks)


def sinc(x: float) -> float:
    return 1.0 if x == 0 else math.sin(x) / x


def shaped(points: tuple[tuple[float, float], ...], step: float, record: float | None) -> float:
    """A .noise spectrum integrated through the shape of a source drawn as straight lines a step apart, and
    for a record of finite length through the loss of its mean.

    Straight lines between independent samples weigh a white density by sinc^4(pi f step).
    """
    weighted = [(frequency, density * sinc(math.pi * frequency * step) ** 4
                 * (1 - sinc(math.pi * frequency * record) ** 2 if record else 1)) for frequency, density in points]
    return noise.integrate(weighted, weighted[0][0], weighted[-1][0])


def ramp_expected(ramp: Source, reference: Reference, resistance: float) -> float:
    """Variance of the fitted ramp source at the crossing, integrated on the capacitor from the release and
    carried through the reset path's resistance into the reset level before it."""
    time, capacitance = reference.ramp_time, reference.crossing.capacitance
    grid = [10 ** (index / 200) for index in range(0, 200 * 10 + 61)]
    weighted = []
    for frequency in grid:
        weighted.append((frequency, ramp.density(frequency) * sinc(math.pi * frequency * reference.step) ** 4
                         * noise.reset_kernel(frequency, time, capacitance, resistance, capacitance)))
    return noise.integrate(weighted, grid[0], grid[-1]) + ramp.slow * (time / capacitance + resistance) ** 2


def read_spectrum(path: Path) -> tuple[tuple[float, float], ...]:
    """Frequency and noise density per root hertz in two columns; returned as squared densities."""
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
