from __future__ import annotations

import argparse
import math
import random
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy
import scipy.integrate
import scipy.optimize
import scipy.signal
from numpy.typing import ArrayLike

from boats import noise, wave
from boats.ngspice import ERROR, RunnerError, corner_header, corner_libraries, environment, joined, spice_folder
from boats.spec import LIMITS, TARGETS, SpecError, read_spec

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "jitter.sp"

# source fit
# Below the split each source is a constant drawn for each ramp, since a conversion lasts a fraction of a
# microsecond. The ramp current is fitted up to 30 MHz only. Above it the current rises through capacitances,
# which the integration on the ramp capacitor leaves at a thousandth of the ramp term.
SECTIONS = 5
SPLIT_HZ = 100e3
FIT_TOP_HZ = 30e6
CORNERS_HZ = tuple(SPLIT_HZ * 10 ** (index / 2) for index in range(SECTIONS))
RISE_HENRY = 1e-6

# timing of a run, from its operating point
RELEASE_S = 100e-9
TAIL_S = 50e-9
RECORD_S = 4e-6
SLOPE_SPAN_S = 10e-9

# The settling run gives only the nodesets, and each run's operating point is solved exactly. The cascode gate
# still creeps by a few millivolts at 4 us through its large capacitor, so the check on the last half
# microsecond only catches a power-up still on its way. A run whose RAMP starts 10 mV off is refused.
SETTLED_V = 20e-3
START_V = 10e-3

# agreement
STATIC_TOLERANCE = 0.05
RAMP_TOLERANCE = 0.25
MINIMUM_RAMPS = 10
MOST_WORKERS = 4

# current into RAMP for the run that measures the reset path
PROBE_A = 10e-9

# a process still running after the guard is stopped and its run fails
GUARD_S = 900

ASSIGNMENT = re.compile(r"(?<=\s)([A-Za-z_]\w*)=(\{[^}]*\}|\S+)")


class JitterError(Exception):
    """One line naming the run or file at fault."""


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

    def density(self, frequency: ArrayLike) -> numpy.ndarray:
        """The fitted density at a frequency or an array of them."""
        frequency = numpy.asarray(frequency, dtype=float)
        sections = numpy.asarray(self.densities) / (1 + (frequency[..., None] / numpy.asarray(CORNERS_HZ)) ** 2)
        return self.white + self.rise * frequency ** 2 + sections.sum(axis=-1)


@dataclass(frozen=True)
class Reference:
    """The noise testbench's figures at its worst crossing, and what the sources come from."""
    crossing: noise.Crossing
    figures: noise.Figures
    reset_level: float
    ramp_time: float
    window: float
    band_high: float
    step: float
    charge: float


@dataclass(frozen=True)
class Ramp:
    start: float
    ramp_time: float
    stage_time: float
    out_time: float
    slope: float


@dataclass(frozen=True)
class Static:
    measured: float
    error: float
    expected: float
    band: float

    @property
    def ratio(self) -> float:
        return math.sqrt(self.measured / self.expected)


@dataclass(frozen=True)
class Spread:
    count: int
    stage: float
    out: float
    slope: float

    @property
    def stage_v(self) -> float:
        return self.stage * self.slope

    @property
    def out_v(self) -> float:
        return self.out * self.slope


@dataclass(frozen=True)
class Result:
    reference: Reference
    comparator: Source
    ramp: Source
    static: Static
    spread: Spread
    ramps: tuple[Ramp, ...]
    reset_path: float


# fitting the sources

def nonnegative_fit(basis: ArrayLike, target: ArrayLike) -> list[float]:
    """Least squares of basis times x against target with x >= 0."""
    try:
        found, _ = scipy.optimize.nnls(numpy.asarray(basis, dtype=float), numpy.asarray(target, dtype=float))
    except RuntimeError as error:
        raise JitterError(f"the non-negative fit of the noise sources failed: {error}") from None
    if not numpy.any(found > 0):
        raise JitterError("no non-negative fit of the noise sources exists")
    return found.tolist()


def fit_source(points: tuple[tuple[float, float], ...], top: float, rises: bool, what: str) -> Source:
    """White part, sections and an f^2 part fitted on the relative error from the split to the top, and the
    slow band below the split."""
    frequency, density = numpy.asarray(points, dtype=float).reshape(-1, 2).T
    inside = (frequency >= SPLIT_HZ) & (frequency <= top)
    fitted_at, measured = frequency[inside], density[inside]
    if fitted_at.size < 2 * (SECTIONS + 2):
        raise JitterError(f"{what}: {fitted_at.size} points between {SPLIT_HZ:g} and {top:g} Hz, too few to fit")
    if measured.min() <= 0:
        raise JitterError(f"{what}: a density of zero between {SPLIT_HZ:g} and {top:g} Hz")

    # relative error, so that every frequency weighs the same
    columns = ([numpy.ones_like(fitted_at)] + ([(fitted_at / top) ** 2] if rises else []) +
               [1 / (1 + (fitted_at / corner) ** 2) for corner in CORNERS_HZ])
    found = nonnegative_fit(numpy.column_stack(columns) / measured[:, None], numpy.ones(fitted_at.size))
    white = found[0]
    rise = found[1] / top ** 2 if rises else 0.0
    densities = tuple(found[2:] if rises else found[1:])
    fitted = Source(white, rise, densities, 0.0, 0.0)
    error = float(numpy.max(numpy.abs(fitted.density(fitted_at) / measured - 1)))

    # The slow band carries what the table holds from 1 kHz to the split, less what the fitted parts put there,
    # both summed alike on the table's frequencies.
    low = noise.BAND_LOW_HZ
    below = noise.integrate(points, low, SPLIT_HZ)
    carried = noise.integrate(numpy.column_stack((frequency, fitted.density(frequency))), low, SPLIT_HZ)
    if carried > below * (1 + 1e-9):
        raise JitterError(f"{what}: the fit puts {carried:.3g} between {low:g} Hz and {SPLIT_HZ:g} Hz, more than "
                          f"the measured {below:.3g}")
    return Source(white, rise, densities, max(below - carried, 0.0), error)


def input_density(output: tuple[tuple[float, float], ...], response: tuple[ArrayLike, ArrayLike], what: str
                  ) -> tuple[tuple[float, float], ...]:
    """The first stage's output noise referred to VIN at each frequency, the response taken between its points
    on logarithmic scales, since ngspice's ac grid drifts from the noise grid."""
    frequencies, magnitudes = (numpy.asarray(column, dtype=float) for column in response)
    if magnitudes.min() <= 0:
        raise JitterError(f"{what}: a response of zero")
    frequency, density = numpy.asarray(output, dtype=float).reshape(-1, 2).T
    if frequencies[0] > frequency[0] * (1 + 1e-9) or frequencies[-1] < frequency[-1] * (1 - 1e-9):
        raise JitterError(f"{what}: the response spans {frequencies[0]:g} to {frequencies[-1]:g} Hz, not the "
                          f"spectrum's {frequency[0]:g} to {frequency[-1]:g} Hz")
    magnitude = numpy.exp(numpy.interp(numpy.log(frequency), numpy.log(frequencies), numpy.log(magnitudes)))
    return tuple(zip(frequency.tolist(), (density / magnitude ** 2).tolist()))


# drawing the sources

def samples(source: Source, count: int, step: float, generator: random.Random) -> list[float]:
    """One source at count points a step apart, to be joined by straight lines as trnoise joins its own.

    The white part starts at zero as trnoise's does. Each section is a first-order process whose state starts
    from a draw of its own spread, so that it is stationary from the first point.
    """
    white = math.sqrt(source.white / (2 * step))
    values = numpy.array([0.0] + [generator.gauss(0, white) for _ in range(count - 1)])
    for index, corner in enumerate(CORNERS_HZ):
        deviation = math.sqrt(source.section_variance(index))
        decay = math.exp(-2 * math.pi * corner * step)
        kick = deviation * math.sqrt(1 - decay ** 2)

        # One kick more than the points is drawn and left unused, so that each seed draws the sources it drew
        # when the state was stepped point by point.
        drawn = [generator.gauss(0, deviation)] + [generator.gauss(0, kick) for _ in range(count)]
        values += scipy.signal.lfilter([1.0], [1.0, -decay], drawn[:count])
    slow = generator.gauss(0, math.sqrt(source.slow))
    return (values + slow).tolist()


def rise_samples(source: Source, count: int, step: float, generator: random.Random) -> list[float]:
    """Current through the rise inductor whose voltage carries the source's f^2 part."""
    current = math.sqrt(source.rise / (2 * step)) / (2 * math.pi * RISE_HENRY)
    return [0.0] + [generator.gauss(0, current) for _ in range(count - 1)]


def pwl(line: str, step: float, values: list[float]) -> str:
    pairs = [f"{index * step:.12g} {value:.7g}" for index, value in enumerate(values)]
    rows = [" ".join(pairs[start:start + 8]) for start in range(0, len(pairs), 8)]
    return f"{line} pwl(" + "\n+ ".join(rows) + ")\n"


def quiet(current: float) -> str:
    """The sources without noise, with a constant current into RAMP."""
    return (f"Vcomparator noisy level dc 0\nIrise 0 rise dc 0\nLrise rise 0 {RISE_HENRY:.12g}\n"
            f"Iramp 0 ramp dc {current:.12g}\n")


def sources(comparator: Source, ramp: Source, step: float, stop: float, generator: random.Random) -> str:
    count = math.ceil(stop / step) + 2
    return (pwl("Vcomparator noisy level", step, samples(comparator, count, step, generator)) +
            pwl("Irise 0 rise", step, rise_samples(comparator, count, step, generator)) +
            f"Lrise rise 0 {RISE_HENRY:.12g}\n" +
            pwl("Iramp 0 ramp", step, samples(ramp, count, step, generator)))


# decks

def compose(bench: str, corner, netlist: Path, values: dict[str, float], lines: list[str]) -> str:
    """A deck of the bench at a corner, its parameters set to values, with lines added before .control."""
    lines_joined = joined(bench)
    if not lines_joined or not lines_joined[0].startswith("*"):
        raise JitterError("the bench has no title line")
    values = {name.lower(): value for name, value in values.items()}
    declared = set()

    def assigned(match: re.Match) -> str:
        name = match.group(1).lower()
        declared.add(name)
        return f"{match.group(1)}={values[name]:.12g}" if name in values else match.group(0)

    body = [ASSIGNMENT.sub(assigned, line) if line.lower().startswith(".param") else line for line in lines_joined[1:]]
    unknown = sorted(set(values) - declared)
    if unknown:
        raise JitterError(f"the bench declares no parameter {unknown[0]}")
    control = next((index for index, line in enumerate(body) if line.strip().lower() == ".control"), None)
    if control is None:
        raise JitterError("the bench has no .control block")
    head = [lines_joined[0], *corner_libraries(corner), f".temp {corner.temp:g}", f".include {netlist.resolve()}"]
    return "\n".join(head + body[:control] + lines + body[control:]) + "\n"


def run_ngspice(folder: Path, deck: str, noise_sources: str | None = None) -> str:
    """One ngspice process on one thread in its own folder, beside the kit's .spiceinit; returns its output."""
    try:
        spice_folder(folder)
    except RunnerError as error:
        raise JitterError(str(error)) from None
    (folder / "deck.sp").write_text(deck)
    if noise_sources is not None:
        (folder / "sources.sp").write_text(noise_sources)
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment(), capture_output=True,
                              text=True, timeout=GUARD_S, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise JitterError(f"{folder}: ngspice ran past the {GUARD_S} s guard") from None
    output = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(output)
    errors = [line.strip() for line in output.split("\n") if ERROR.search(line)]
    if done.returncode != 0 or errors:
        reason = errors[0][:200] if errors else f"exit code {done.returncode}"
        raise JitterError(f"{folder}: ngspice: {reason}")
    return output


# the noise testbench as reference

def worst(figures: list[noise.Figures]) -> int:
    """Index of the crossing with the largest total, the first of equals."""
    if not figures:
        raise JitterError("no crossings to pick the worst from")
    totals = [item.total for item in figures]
    return totals.index(max(totals))


def reference(netlist: Path, corner, folder: Path) -> Reference:
    """The noise testbench at the corner, its worst crossing and the time step that its band gives."""
    header = "\n".join([".option seed=1", *corner_header(corner)]) + "\n"
    try:
        measurement = noise.measure(netlist, header, corner.vdd, folder)
    except (noise.NoiseError, ValueError) as error:
        raise JitterError(f"noise testbench: {error}") from None
    return reference_of(measurement, corner.temp)


def reference_of(measurement: noise.Measurement, temperature: float) -> Reference:
    """The worst crossing of the noise testbench's measurement and the time step that its band gives."""
    try:
        figures, band_high = noise.evaluate(measurement, temperature)
    except (noise.NoiseError, ValueError) as error:
        raise JitterError(f"noise testbench: {error}") from None
    index = worst(figures)
    crossings, reset_level = list(measurement.crossings), measurement.reset_level

    # kT/C as the noise testbench takes it, on the capacitance at the lowest crossing
    charge = figures[index].ktc * crossings[0].capacitance
    return Reference(crossings[index], figures[index], reset_level, noise.ramp_time(reset_level, crossings, index),
                     noise.window(crossings), band_high, 1 / (2 * band_high), charge)


# reading the runs

def read_state(path: Path) -> dict[str, float]:
    """Node voltages of the cell at the last point of an ASCII raw file, checked for settling."""
    try:
        lines = path.read_text().split("\n")
    except OSError:
        raise JitterError(f"{path}: the settling run wrote no such file") from None
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise JitterError(f"{path}: no ASCII raw header") from None
    names = []
    for line in lines[start:start + count]:
        words = line.split()
        if len(words) != 3:
            raise JitterError(f"{path}: garbled variable line {line!r}")
        names.append(words[1])
    numbers = " ".join(lines[values_at:]).split()
    if points < 2 or len(numbers) != points * (count + 1):
        raise JitterError(f"{path}: {len(numbers)} numbers, not {points} points of {count} variables")
    try:
        first = [float(word) for word in numbers[1:count + 1]]
        last = [float(word) for word in numbers[-count:]]
    except ValueError:
        raise JitterError(f"{path}: a value is not a number") from None

    # nets of the cell, without the models' internal nodes
    state = {}
    for name, early, late in zip(names, first, last):
        found = re.fullmatch(r"v\((xdut\.[\w.]+|ramp|out|ibias)\)", name)
        if not found:
            continue
        if not (math.isfinite(early) and math.isfinite(late)):
            raise JitterError(f"{path}: {name} is not finite")
        if abs(late - early) > SETTLED_V:
            raise JitterError(f"{path}: {name} moves {abs(late - early) * 1e3:.3g} mV over the saved end of the "
                              f"power-up, not settled")
        state[found.group(1)] = late
    if "ramp" not in state or "xdut.xcomp.o1" not in state:
        raise JitterError(f"{path}: the cell's nets are missing")
    return state


def read_wave(path: Path, names: tuple[str, ...], scale: str = "time") -> list[numpy.ndarray]:
    """Columns of a wrdata file with the vector names as header, the scale first and rising."""
    try:
        lines = [line for line in path.read_text().split("\n") if line.strip()]
    except OSError:
        raise JitterError(f"{path}: the run wrote no such file") from None
    if not lines:
        raise JitterError(f"{path}: empty file")

    # the shared reader takes the scale's name on trust
    if lines[0].split() != [scale, *names]:
        raise JitterError(f"{path}: header is {lines[0].strip()!r}, not {scale} and {' '.join(names)}")
    try:
        table = wave.read_table(path, names)
    except wave.WaveError as error:
        # the shared reader names no line for a value that is not a number, so the first such row is named here
        row = next((number for number, line in enumerate(lines[1:], start=2) if _garbled(line, len(names) + 1)),
                   None)
        if row is None:
            raise JitterError(str(error)) from None
        raise JitterError(f"{path}:{row}: garbled row {lines[row - 1].strip()!r}") from None
    columns = [table["scale"], *(table[name] for name in names)]
    falling = numpy.flatnonzero(numpy.diff(columns[0]) <= 0)
    if falling.size:
        raise JitterError(f"{path}:{falling[0] + 3}: the {scale} does not rise")
    return columns


def _garbled(line: str, count: int) -> bool:
    words = line.split()
    try:
        return len(words) != count or not all(math.isfinite(float(word)) for word in words)
    except ValueError:
        return True


def rising(times: numpy.ndarray, values: numpy.ndarray, level: float, what: str) -> float:
    """First time the values rise through the level, between the two points around it."""
    found = wave.crossings(times, values, level, True)
    if not found.size:
        raise JitterError(f"{what} never rises through {level:.6g} (from {values[0]:.6g}, at most "
                          f"{values.max():.6g})")
    return float(found[0])


def value_at(times: numpy.ndarray, values: numpy.ndarray, time: float, what: str) -> float:
    if not times[0] <= time <= times[-1]:
        raise JitterError(f"{what}: {time * 1e9:.6g} ns lies outside the record")
    return float(numpy.interp(time, times, values))


def read_ramp(path: Path, level: float, vdd: float, settled_ramp: float) -> Ramp:
    """Crossing times of RAMP through VIN, of the first stage through zero and of OUT through VDD/2."""
    times, stage, out, ramp = read_wave(path, ("stage", "v(out)", "v(ramp)"))
    if abs(ramp[0] - settled_ramp) > START_V:
        raise JitterError(f"{path}: RAMP starts at {ramp[0]:.6g} V, off the settled {settled_ramp:.6g} V")
    ramp_time = rising(times, ramp, level, f"{path}: RAMP")
    slope = (value_at(times, ramp, ramp_time + SLOPE_SPAN_S, f"{path}: RAMP")
             - value_at(times, ramp, ramp_time - SLOPE_SPAN_S, f"{path}: RAMP")) / (2 * SLOPE_SPAN_S)
    return Ramp(float(ramp[0]), ramp_time, rising(times, stage, 0.0, f"{path}: the first stage"),
                rising(times, out, vdd / 2, f"{path}: OUT"), slope)


# statistics

def spread(values: ArrayLike, what: str) -> float:
    """Sample standard deviation; fails on fewer than two values and on values that are all equal."""
    values = numpy.asarray(values, dtype=float)
    if values.size < 2:
        raise JitterError(f"{what}: {values.size} values, too few for a spread")
    deviation = float(numpy.std(values, ddof=1))

    # equal values are tested as such, since their mean may differ from them in the last digit
    if numpy.all(values == values[0]) or not deviation > 0:
        raise JitterError(f"{what}: every value is the same, so the noise sources are off")
    return deviation


def summarise(ramps: list[Ramp]) -> Spread:
    if len(ramps) < MINIMUM_RAMPS:
        raise JitterError(f"{len(ramps)} ramps, fewer than the {MINIMUM_RAMPS} that a spread needs")
    slopes = [ramp.slope for ramp in ramps]
    if not min(slopes) > 0:
        raise JitterError("a ramp's slope at the crossing is not above zero")
    return Spread(len(ramps), spread([ramp.stage_time for ramp in ramps], "first stage crossings"),
                  spread([ramp.out_time for ramp in ramps], "OUT crossings"), float(numpy.mean(slopes)))


def weighted_variance(times: numpy.ndarray, values: numpy.ndarray) -> float:
    """Variance over time of the straight lines through the points, about their mean."""
    span = times[-1] - times[0]
    if not span > 0:
        raise JitterError("a record of no length")
    deviation = values - scipy.integrate.trapezoid(values, times) / span

    # the square of a straight line from a to b integrates exactly to (a^2 + a b + b^2) / 3 over its step
    early, late = deviation[:-1], deviation[1:]
    return float(numpy.sum(numpy.diff(times) * (early ** 2 + early * late + late ** 2) / 3) / span)


def static_variance(times: numpy.ndarray, values: numpy.ndarray, blocks: int = 8) -> tuple[float, float]:
    """Variance over the record, and its standard error from the variances of equal blocks of time."""
    times, values = numpy.asarray(times, dtype=float), numpy.asarray(values, dtype=float)
    if len(values) < 16 * blocks:
        raise JitterError(f"{len(values)} points, too few for {blocks} blocks")
    edges = times[0] + (times[-1] - times[0]) * numpy.arange(blocks + 1) / blocks
    parts = [weighted_variance(times[inside], values[inside])
             for inside in ((times >= low) & (times <= high) for low, high in zip(edges, edges[1:]))]
    return weighted_variance(times, values), spread(parts, "static record blocks") / math.sqrt(blocks)


def shaped(points: tuple[tuple[float, float], ...], step: float, record: float | None) -> float:
    """A .noise spectrum integrated through the shape of a source drawn as straight lines a step apart, and
    for a record of finite length through the loss of its mean.

    Straight lines between independent samples weigh a white density by sinc^4(pi f step).
    """
    frequency, density = numpy.asarray(points, dtype=float).reshape(-1, 2).T
    weight = numpy.sinc(frequency * step) ** 4
    if record:
        weight = weight * (1 - numpy.sinc(frequency * record) ** 2)
    return noise.integrate(numpy.column_stack((frequency, density * weight)), frequency[0], frequency[-1])


def ramp_expected(ramp: Source, reference: Reference, resistance: float) -> float:
    """Variance of the fitted ramp source at the crossing, integrated on the capacitor from the release and
    carried through the reset path's resistance into the reset level before it."""
    time, capacitance = reference.ramp_time, reference.crossing.capacitance
    grid = 10 ** (numpy.arange(200 * 10 + 61) / 200)
    weighted = (ramp.density(grid) * numpy.sinc(grid * reference.step) ** 4
                * noise.reset_kernel(grid, time, capacitance, resistance, capacitance))
    return (noise.integrate(numpy.column_stack((grid, weighted)), grid[0], grid[-1])
            + ramp.slow * (time / capacitance + resistance) ** 2)


# the runs

def kit_corner(name: str):
    try:
        return read_spec(ROOT / LIMITS, ROOT / TARGETS).corner(name)
    except SpecError as error:
        raise JitterError(str(error)) from None


def held(reference: Reference, corner) -> dict[str, float]:
    # VIN where the noise testbench took the first stage's spectrum, so that the response is taken there too
    bias = reference.crossing.bias if reference.crossing.bias is not None else reference.crossing.offset
    return {"vdd": corner.vdd, "level": reference.crossing.level, "offset": bias,
            "hold": 1e-3, "reset": 0, "step": reference.step}


def running(reference: Reference, corner) -> dict[str, float]:
    return {"vdd": corner.vdd, "level": reference.crossing.level, "offset": reference.crossing.offset,
            "hold": 1e12, "reset": 1, "release": RELEASE_S, "step": reference.step}


def nodesets(state: dict[str, float]) -> list[str]:
    return [f".nodeset v({name})={value:.12g}" for name, value in state.items()]


def settle(bench: str, corner, netlist: Path, folder: Path, values: dict[str, float]) -> dict[str, float]:
    # RST stays as it is set through the whole power-up
    run_ngspice(folder, compose(bench, corner, netlist, {**values, "settle": 1, "release": 1}, []),
                quiet(0.0))
    return read_state(folder / "settled.raw")


def probe(bench: str, corner, netlist: Path, folder: Path, reference: Reference, state: dict[str, float],
          current: float) -> Ramp:
    """One ramp without noise, with a constant current into RAMP."""
    values = {**running(reference, corner), "settle": 0, "start": RELEASE_S,
              "stop": RELEASE_S + reference.ramp_time + TAIL_S}
    run_ngspice(folder, compose(bench, corner, netlist, values, nodesets(state)), quiet(current))
    level = reference.crossing.level + reference.crossing.offset
    return read_ramp(folder / "wave.txt", level, corner.vdd, state["ramp"])


def reset_resistance(quiet: Ramp, probed: Ramp) -> float:
    """Resistance of the reset path, from the reset level's move under the probe current."""
    resistance = (probed.start - quiet.start) / PROBE_A
    if not resistance > 0:
        raise JitterError(f"the reset level moves {(probed.start - quiet.start) * 1e6:.3g} uV under "
                          f"{PROBE_A * 1e9:g} nA into RAMP, not up")
    return resistance


def run_static(bench: str, corner, netlist: Path, folder: Path, reference: Reference, comparator: Source,
               ramp: Source, state: dict[str, float], seed: int, record: float) -> Static:
    """First stage's output noise with VIN and RAMP held at the null, against .noise through the source's
    shape."""
    stop = RELEASE_S + record
    values = {**held(reference, corner), "settle": 0, "start": RELEASE_S, "stop": stop}
    drawn = sources(comparator, ramp, reference.step, stop, random.Random(seed * 1_000_003))
    run_ngspice(folder, compose(bench, corner, netlist, values, nodesets(state)), drawn)
    times, stage, _, _ = read_wave(folder / "wave.txt", ("stage", "v(out)", "v(ramp)"))
    measured, error = static_variance(times, stage)
    span = times[-1] - times[0]
    points = reference.crossing.comparator
    band = noise.integrate(list(points), 1 / span, reference.band_high)
    return Static(measured, error, shaped(points, reference.step, span), band)


def run_ramp(bench: str, corner, netlist: Path, folder: Path, reference: Reference, comparator: Source,
             ramp: Source, state: dict[str, float], seed: int, index: int) -> Ramp:
    generator = random.Random(seed * 1_000_003 + index)
    stop = RELEASE_S + reference.ramp_time + TAIL_S
    values = {**running(reference, corner), "settle": 0, "start": RELEASE_S, "stop": stop,
              "charge": generator.gauss(0, reference.charge)}
    drawn = sources(comparator, ramp, reference.step, stop, generator)
    run_ngspice(folder, compose(bench, corner, netlist, values, nodesets(state)), drawn)
    level = reference.crossing.level + reference.crossing.offset
    return read_ramp(folder / "wave.txt", level, corner.vdd, state["ramp"])


def characterise(netlist: Path, corner_name: str, ramps: int, workers: int, seed: int, folder: Path,
                 record: float = RECORD_S) -> Result:
    if not netlist.is_file():
        raise JitterError(f"{netlist}: no such netlist")
    if not 1 <= workers <= MOST_WORKERS:
        raise JitterError(f"{workers} workers, not 1 to {MOST_WORKERS}")
    if seed < 1:
        raise JitterError(f"seed {seed}, not 1 or more")
    if ramps < MINIMUM_RAMPS:
        raise JitterError(f"{ramps} ramps, fewer than the {MINIMUM_RAMPS} that a spread needs")
    corner = kit_corner(corner_name)
    bench = BENCH.read_text()
    found = reference(netlist, corner, folder / "noise")

    # operating points, and the first stage's response at the null
    with ThreadPoolExecutor(max_workers=workers) as pool:
        held_state = pool.submit(settle, bench, corner, netlist, folder / "settle_static", held(found, corner))
        running_state = pool.submit(settle, bench, corner, netlist, folder / "settle_ramp", running(found, corner))
        held_state, running_state = held_state.result(), running_state.result()
    where = folder / "response"
    run_ngspice(where, compose(bench, corner, netlist, {**held(found, corner), "settle": 0, "response": 1},
                               nodesets(held_state)), quiet(0.0))
    response = read_wave(where / "response.txt", ("magnitude",), "frequency")

    # the comparator's source up to the band's top, the ramp's up to where the capacitor has let go
    comparator = fit_source(input_density(found.crossing.comparator, response, str(where)), found.band_high, True,
                            "comparator")
    ramp = fit_source(found.crossing.ramp, FIT_TOP_HZ, False, "ramp")

    # the static record, the reset path and the ramps, one process each
    with ThreadPoolExecutor(max_workers=workers) as pool:
        record_job = pool.submit(run_static, bench, corner, netlist, folder / "static", found, comparator, ramp,
                                 held_state, seed, record)
        probes = [pool.submit(probe, bench, corner, netlist, folder / name, found, running_state, current)
                  for name, current in (("quiet", 0.0), ("probe", PROBE_A))]
        jobs = [pool.submit(run_ramp, bench, corner, netlist, folder / f"ramp_{index:04d}", found, comparator,
                            ramp, running_state, seed, index) for index in range(1, ramps + 1)]
        crossings = tuple(job.result() for job in jobs)
        measured = record_job.result()
        resistance = reset_resistance(*(job.result() for job in probes))
    return Result(found, comparator, ramp, measured, summarise(list(crossings)), crossings, resistance)


# reporting

def report(result: Result) -> list[str]:
    found = result.reference
    comparator_v = math.sqrt(shaped(found.crossing.comparator, found.step, None)) / found.crossing.gain
    ramp_v = math.sqrt(ramp_expected(result.ramp, found, 0.0))
    reset_v = math.sqrt(ramp_expected(result.ramp, found, result.reset_path))
    expected = math.sqrt(comparator_v ** 2 + reset_v ** 2 + found.figures.ktc ** 2)
    lines = [f"total_mv = {found.figures.total * 1e3:.6g}",
             f"comp_mv = {found.figures.comparator * 1e3:.6g}",
             f"ramp_mv = {found.figures.ramp * 1e3:.6g}",
             f"ktc_mv = {found.figures.ktc * 1e3:.6g}",
             f"worst_level_v = {found.crossing.level:.6g}",
             f"noise_step_ns = {found.step * 1e9:.6g}",
             f"comparator_fit_error_pct = {result.comparator.fit_error * 100:.3g}",
             f"ramp_fit_error_pct = {result.ramp.fit_error * 100:.3g}",
             f"source_comp_mv = {comparator_v * 1e3:.6g}",
             f"source_ramp_mv = {ramp_v * 1e3:.6g}",
             f"reset_path_kohm = {result.reset_path * 1e-3:.4g}",
             f"source_ramp_reset_mv = {reset_v * 1e3:.6g}",
             f"expected_mv = {expected * 1e3:.6g}"]
    static = result.static
    lines += [f"static_measured_mv = {math.sqrt(static.measured) * 1e3:.6g}",
              f"static_expected_mv = {math.sqrt(static.expected) * 1e3:.6g}",
              f"static_ratio = {static.ratio:.4g}",
              f"static_ratio_error = {static.error / static.measured / 2:.2g}",
              f"static_band_ratio = {math.sqrt(static.measured / static.band):.4g}"]
    crossings = result.spread
    lines += [f"ramps = {crossings.count}",
              f"slope_v_per_us = {crossings.slope * 1e-6:.6g}",
              f"stage_spread_ps = {crossings.stage * 1e12:.6g}",
              f"out_spread_ps = {crossings.out * 1e12:.6g}",
              f"jitter_mv = {crossings.stage_v * 1e3:.6g}",
              f"out_jitter_mv = {crossings.out_v * 1e3:.6g}",
              f"jitter_ratio = {crossings.stage_v / found.figures.total:.4g}",
              f"jitter_ratio_error = {1 / math.sqrt(2 * (crossings.count - 1)):.2g}",
              f"expected_ratio = {crossings.stage_v / expected:.4g}"]
    return lines


def verdicts(result: Result) -> list[str]:
    """What disagrees, one line each; empty when both cases agree."""
    failed = []
    if abs(result.static.ratio - 1) > STATIC_TOLERANCE:
        failed.append(f"static case: transient over .noise is {result.static.ratio:.4g}, beyond "
                      f"{STATIC_TOLERANCE:.0%}")
    ratio = result.spread.stage_v / result.reference.figures.total
    if abs(ratio - 1) > RAMP_TOLERANCE:
        failed.append(f"ramps: spread times slope over total_mv is {ratio:.4g}, beyond {RAMP_TOLERANCE:.0%}")
    return failed


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m boats.jitter")
    parser.add_argument("--netlist", default=str(ROOT / "build" / "netlist" / "vtc.spice"))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--ramps", type=int, default=200)
    parser.add_argument("--workers", type=int, default=MOST_WORKERS)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--out", default=str(ROOT / "build" / "jitter"))
    arguments = parser.parse_args(argv)
    folder = Path(arguments.out)
    try:
        result = characterise(Path(arguments.netlist), arguments.corner, arguments.ramps, arguments.workers,
                              arguments.seed, folder)
    except JitterError as error:
        print(f"jitter: {error}", file=sys.stderr)
        return 2

    # figures, and each ramp's crossings for the record
    lines = report(result)
    (folder / "jitter.txt").write_text("\n".join(lines) + "\n")
    (folder / "ramps.txt").write_text("start_v ramp_ns stage_ns out_ns slope_v_per_us\n" + "".join(
        f"{ramp.start:.9f} {ramp.ramp_time * 1e9:.6f} {ramp.stage_time * 1e9:.6f} {ramp.out_time * 1e9:.6f} "
        f"{ramp.slope * 1e-6:.6f}\n" for ramp in result.ramps))
    print("\n".join(lines))
    failed = verdicts(result)
    for line in failed:
        print(f"jitter: {line}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
