from __future__ import annotations

import argparse
import dataclasses
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy
import scipy.integrate
from numpy.typing import ArrayLike

from boats import wave
from boats.ngspice import ERROR, KIT, RunnerError, corner_header, environment, joined, pdk_root, spice_folder
from boats.spec import SpecError, read_spec

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "noise.sp"
CROSSING = ROOT / "benches" / "noise_crossing.control"

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
BITS = 8
BAND_LOW_HZ = 1e3
LEVEL_KEYS = ("level", "offset", "residual", "gain", "current", "capacitance")

# The gain is read at the bottom of the noise sweep and the capacitance where the RAMP node is a capacitor.
GAIN_HZ = 1e3
CAPACITANCE_HZ = 10e6

# search along PATH
# VIN sweeps 60 mV either side of RAMP at each level, and the null must lie inside that.
LEVELS_V = (1.1, 1.6, 2.1)
LEVEL_MATCH_V = 1e-6
OFFSET_MAX_V = 0.06

# The DC reset level must lie within the 20 mV that the search holds RAMP about the transient's level, and agree
# with it within this much, or the transient was not settled or the sweep followed another solution.
RESET_AGREEMENT_V = 5e-3

# The search's sweep passes the later stages' trip at each null, where Y and the output inverters swing by volts
# within a few millivolts of VIN. Newton's step across it, and the gmin and source stepping after a failed one, fail
# on some samples at ff_cold, and which ones depends on the options as much as on the sample (doc/noise.rst). A lost
# sweep is run again with 400 iterations a point, then with 1 Tohm from every node to ground as well, then with the
# shunts alone.
SEARCHES = ("", "itl2=400", "itl2=400 rshunt=1e12", "rshunt=1e12")

# crossings
# Gmin stepping on the extracted cell fails at some corners within ngspice's 50 iterations a step. A crossing whose
# operating point fails is taken again with 400 iterations a step, which finds it there but takes about twice as
# long, and then once more a little farther above its null. At ff_cold the cell with the shielded RAMP run heats the
# HBTs to nan on all three at B, so a last attempt adds 1 Tohm from every node to ground. That moved the spectra of
# the crossings at A and mid-window there by less than 2e-4.
ATTEMPTS = ((3e-3, ""), (3e-3, "itl2=400"), (4.5e-3, "itl2=400"), (4.5e-3, "itl2=400 rshunt=1e12"))
BIASES_V = tuple(bias for bias, _ in ATTEMPTS)

# a failed operating point, and the line with which strict error handling then stops ngspice
OPERATING_POINT_FAILED = re.compile(r"operating point could not be simulated|operating point failed", re.I)
STOPPED = re.compile(r"^ERROR: fatal error in ngspice, exit\(1\)$")

# The sweep's points and each analysis's operating point converge to within reltol of the nodes, 1e-3 of 0.33 V at
# the first stage's outputs, so the two agree on the output to a few tenths of a millivolt. The gain at 1 kHz must
# match the sweep's slope, which a false operating point with the later stages at their trip does not.
DIFFERENCE_AGREEMENT_V = 1e-3
CURRENT_AGREEMENT = 0.01
GAIN_AGREEMENT = 0.05

# the optimiser's testbench ends its secant search within 0.1 mV of the null at the first stage's output
RESIDUAL_MAX_V = 1e-4

# nets the search carries as nodesets into each crossing, as the bench names them
NODESET_NETS = ("comp_e", "comp_x", "comp_vg", "comp_c1", "comp_c2", "comp_o1", "comp_o2", "comp_pbf", "comp_t2",
                "comp_d1", "comp_d2", "comp_y", "ramp_pbr", "ramp_pcr", "ramp_pbb", "ramp_pbg", "ramp_pcg",
                "ramp_src", "ramp_nl", "ramp_vr", "ramp_vcl")
NODESET_HEAT = (("heat_q1", "xcomp.xq1.t"), ("heat_q2", "xcomp.xq2.t"), ("heat_qd", "xcomp.xqd.t"))

# a process still running after the guard is stopped and the run fails
GUARD_S = 600

NODE_PATH = re.compile(r"(?<![\w.])xdut((?:\.\w+)+)", re.I)
NODESET_LOST = re.compile(r"(?i)nodeset.*non-?existent|non-?existent node")
LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class NoiseError(Exception):
    """One line naming the file at fault."""


class SolutionLeft(NoiseError):
    """A crossing's analyses found another operating point than the search's."""


@dataclasses.dataclass(frozen=True)
class Crossing:
    """offset is VIN - RAMP at the first stage's null, bias where the spectra and the gain were taken."""
    level: float
    offset: float
    gain: float
    current: float
    capacitance: float
    comparator: tuple[tuple[float, float], ...]
    ramp: tuple[tuple[float, float], ...]
    bias: float | None = None


@dataclasses.dataclass(frozen=True)
class Measurement:
    """What the testbench measured: the reset level and path, and the three crossings from A to B."""
    reset_level: float
    reset_resistance: float
    crossings: tuple[Crossing, ...]
    retries: int = 0


@dataclasses.dataclass(frozen=True)
class Figures:
    level: float
    comparator: float
    ramp: float
    ktc: float

    @property
    def total(self) -> float:
        return math.sqrt(self.comparator ** 2 + self.ramp ** 2 + self.ktc ** 2)


# integration

def integrate(points: ArrayLike, low: float, high: float) -> float:
    """Trapezoid on a table of rising frequencies from low to high, the ends interpolated; the table must span them."""
    table = numpy.asarray(points, dtype=float).reshape(-1, 2)
    if not len(table) or table[0, 0] > low * (1 + 1e-9) or table[-1, 0] < high * (1 - 1e-9):
        span = f"{table[0, 0]:.3g} Hz to {table[-1, 0]:.3g} Hz" if len(table) else "nothing"
        raise ValueError(f"table spans {span}, not {low:.3g} to {high:.3g}")
    frequency, level = table.T
    if not numpy.all(numpy.diff(frequency) > 0):
        raise ValueError("the table's frequencies do not rise")
    grid = numpy.concatenate(([low], frequency[(frequency > low) & (frequency < high)], [high]))
    return float(scipy.integrate.trapezoid(numpy.interp(grid, frequency, level), grid))


def reset_kernel(frequency: ArrayLike, time: float, capacitance: float, resistance: float,
                 reset_capacitance: float) -> numpy.ndarray:
    """Weight of a current noise density at f after integrating it on C for a time T, with the same current
    flowing through the reset path before RST falls.

    During reset the current raises RAMP through the path's resistance in parallel with the node's capacitance, and
    from the release it is integrated on the capacitor, so noise slower than a conversion moves the crossing by
    R + T/C per ampere rather than T/C. The frequency may be an array.
    """
    omega = 2 * numpy.pi * numpy.asarray(frequency, dtype=float)
    level = resistance / (1 + 1j * omega * resistance * reset_capacitance)
    integrated = numpy.expm1(1j * omega * time) / (1j * omega * capacitance)
    return numpy.abs(level + integrated) ** 2


# readers

def _number(path: Path, text: str) -> float:
    try:
        return wave.number(path, text)
    except wave.WaveError as error:
        raise NoiseError(str(error)) from None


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


def read_table(path: Path, names: tuple[str, ...], **options) -> dict[str, numpy.ndarray]:
    """Columns of a wrdata file, the scale first; options as for wave.read_table."""
    try:
        return wave.read_table(path, names, **options)
    except wave.WaveError as error:
        raise NoiseError(str(error)) from None


def read_spectrum(path: Path) -> tuple[tuple[float, float], ...]:
    """Frequency and noise density per root hertz in two columns without a header; returned as squared
    densities."""
    table = read_table(path, ("density",), vecnames=False, rising=True)
    frequency, density = table["scale"], table["density"]
    if not (frequency[0] > 0 and numpy.all(density >= 0)):
        raise NoiseError(f"{path}: a frequency is not above zero or a density is negative")
    return tuple(zip(frequency.tolist(), (density ** 2).tolist()))


def read_crossing(folder: Path, index: int) -> Crossing:
    """One crossing as the optimiser's testbench writes it, with the spectra in two columns."""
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
    return Crossing(values["level"], values["offset"], values["gain"], values["current"], values["capacitance"],
                    read_spectrum(folder / f"comparator_{index}"), read_spectrum(folder / f"ramp_{index}"))


def read_noise(path: Path) -> tuple[numpy.ndarray, numpy.ndarray, numpy.ndarray]:
    """Frequency, output and input noise density of one .noise analysis, checked for rising frequencies."""
    table = read_table(path, ("onoise_spectrum", "inoise_spectrum"))
    frequency, output, source = table["scale"], table["onoise_spectrum"], table["inoise_spectrum"]
    if not (numpy.all(frequency > 0) and numpy.all(numpy.diff(frequency) > 0)):
        raise NoiseError(f"{path}: the frequencies do not rise")
    if not (numpy.all(output >= 0) and numpy.all(source > 0)):
        raise NoiseError(f"{path}: a noise density is negative, or the input density is zero")
    return frequency, output, source


def transfer_at(path: Path, frequency: numpy.ndarray, output: numpy.ndarray, source: numpy.ndarray,
                at: float) -> float:
    """|output / input| of the analysis at one frequency of its grid, onoise over inoise."""
    found = numpy.flatnonzero(numpy.isclose(frequency, at, rtol=1e-6))
    if found.size != 1:
        raise NoiseError(f"{path}: no point at {at:g} Hz")
    return float(output[found[0]] / source[found[0]])


# the search along PATH

@dataclasses.dataclass(frozen=True)
class Null:
    """The first stage's null at one level, and the point above it where the spectra are taken, as the sweep found
    them."""
    level: float
    offset: float
    bias: float
    path: float
    difference: float
    slope: float
    current: float
    nodesets: dict[str, float]


def search_columns() -> tuple[str, ...]:
    nets = tuple(f"v(xdut.x{net.replace('_', '.', 1)})" for net in NODESET_NETS)
    heat = tuple(f"v(xdut.{node})" for _, node in NODESET_HEAT)
    return ("v(level)", "v(vin)", "v(ramp)", "v(rst)", "difference", "current") + nets + heat


def _nodeset_names() -> tuple[str, ...]:
    return NODESET_NETS + tuple(name for name, _ in NODESET_HEAT)


def read_search(path: Path, renamed: dict[str, str] | None = None) -> dict[str, numpy.ndarray]:
    """The search table, its node columns named as the bench names them."""
    columns = search_columns()
    written = tuple((renamed or {}).get(name, name) for name in columns)
    table = read_table(path, written)
    found = {"path": table["scale"], **{name: table[label] for name, label in zip(columns, written)}}
    if not numpy.all(numpy.diff(found["path"]) > 0):
        raise NoiseError(f"{path}: PATH does not rise from row to row")
    return found


def sign_changes(values: numpy.ndarray) -> numpy.ndarray:
    """Indices i where values pass through zero between points i and i + 1, a zero counted once."""
    return numpy.flatnonzero(((values[:-1] > 0) & (values[1:] <= 0)) | ((values[:-1] < 0) & (values[1:] >= 0)))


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
    reset_level = numpy.interp(0.0, current[[first + 1, first]], level[[first + 1, first]])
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
        pair = first + numpy.argsort(values[first:first + 2])
        return float(numpy.interp(0.0, values[pair], scale[pair]))
    return float(origin + found[0] * span)


def find_null(table: dict[str, numpy.ndarray], level: float, where: Path, bias: float = BIASES_V[0]) -> Null:
    """The first stage's null at one level, and the point bias above it, from the sweep's points."""
    rows = numpy.flatnonzero((numpy.abs(table["v(level)"] - level) < LEVEL_MATCH_V) & (table["v(rst)"] < 1e-6))
    if rows.size < 2:
        raise NoiseError(f"{where}: fewer than two rows with RAMP held at {level:g} V")
    offset = table["v(vin)"][rows] - table["v(ramp)"][rows]
    if offset.min() > -OFFSET_MAX_V + 1e-4 or offset.max() < OFFSET_MAX_V - 1e-4:
        raise NoiseError(f"{where}: VIN spans {offset.min() * 1e3:.3g} mV to {offset.max() * 1e3:.3g} mV about "
                         f"{level:g} V, not the search's {OFFSET_MAX_V * 1e3:g} mV either side")
    difference = table["difference"][rows]
    signs = sign_changes(difference)
    if signs.size == 0:
        raise NoiseError(f"{where}: the first stage does not cross its null at {level:g} V, so the null lies beyond "
                         f"the search's {OFFSET_MAX_V * 1e3:g} mV")
    if signs.size > 1:
        raise NoiseError(f"{where}: the first stage crosses its null {signs.size} times at {level:g} V")
    first = signs[0]
    scale = table["path"][rows]
    null = root(scale, difference, first)

    # Just above the null, RAMP below VIN, as before a crossing. At the null itself the later stages sit at their
    # trip, where on the extracted cell their current through the rails' resistance moves the first stage, and the
    # operating point there has more than one solution.
    per_path = (offset[first + 1] - offset[first]) / (scale[first + 1] - scale[first])
    path = null + bias / per_path
    if not scale[0] <= path <= scale[-1]:
        raise NoiseError(f"{where}: the null at {level:g} V lies within {bias * 1e3:g} mV of the search's end")
    at = {name: float(numpy.interp(path, scale, values[rows])) for name, values in table.items()}
    step = min(max(int(numpy.searchsorted(scale, path)) - 1, 0), len(scale) - 2)
    slope = (difference[step + 1] - difference[step]) / (offset[step + 1] - offset[step])
    nodesets = dict(zip(_nodeset_names(), (at[name] for name in search_columns()[6:])))
    return Null(level, float(numpy.interp(null, scale, offset)), at["v(vin)"] - at["v(ramp)"], float(path),
                at["difference"], float(slope), at["current"], nodesets)


# node names of the netlist in hand

@dataclasses.dataclass(frozen=True)
class Subcircuit:
    nets: frozenset[str]
    instances: dict[str, str]


def _subcircuits(text: str) -> dict[str, Subcircuit]:
    found: dict[str, Subcircuit] = {}
    current: tuple[str, set[str], dict[str, str]] | None = None
    for line in joined(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = (words[1].lower(), {word.lower() for word in words[2:] if "=" not in word}, {})
        elif head.startswith(".ends") and current:
            found[current[0]] = Subcircuit(frozenset(current[1]), current[2])
            current = None
        elif current and not head.startswith("."):
            # nodes run up to the model or value: the last word before the first key=value, for an instance
            keyed = [index for index, word in enumerate(words) if "=" in word]
            end = keyed[0] if keyed else len(words)
            if head[0] == "x":
                current[1].update(word.lower() for word in words[1:end - 1])
                current[2][head] = words[end - 1].lower()
            elif head[0] in "qmj" or head[0] == "d":
                current[1].update(word.lower() for word in words[1:end - 1])
            elif head[0] in "efgh":
                current[1].update(word.lower() for word in words[1:5 if head[0] in "eg" else 3])
            else:
                current[1].update(word.lower() for word in words[1:3])
    return found


_KIT_SUBCIRCUITS: dict[str, Subcircuit] = {}


def kit_subcircuit(name: str) -> Subcircuit | None:
    """A subcircuit of the kit's ngspice models, found by its name in the model folder."""
    if not _KIT_SUBCIRCUITS:
        for path in sorted((pdk_root() / KIT / "libs.tech" / "ngspice" / "models").glob("*.lib")):
            for key, value in _subcircuits(path.read_text(errors="replace")).items():
                _KIT_SUBCIRCUITS.setdefault(key, value)
    return _KIT_SUBCIRCUITS.get(name.lower())


def resolve(path: str, cells: dict[str, Subcircuit], top: str = "vtc") -> str:
    """The ngspice name under the instance xdut of a node that the bench names as in the schematic.

    A flattened netlist joins the path with underscores, as xcomp_e for xcomp.e, down to a kit device, whose own
    nodes keep their dot, as xcomp_xq1.t.
    """
    parts = [part.lower() for part in path.split(".")]
    found, cell = [], cells.get(top)
    if cell is None:
        raise NoiseError(f"the netlist has no .subckt {top}")
    while parts:
        for count in range(len(parts), 0, -1):
            name = "_".join(parts[:count])
            if count == len(parts) and name in cell.nets:
                return ".".join(["xdut", *found, name])
            model = cell.instances.get(name)
            if model is None:
                continue
            found.append(name)
            parts = parts[count:]
            if model in cells:
                cell = cells[model]
                break
            device = kit_subcircuit(model)
            if device is not None and not parts:
                break
            if device is None or len(parts) != 1 or parts[0] not in device.nets:
                raise NoiseError(f"the netlist has no node xdut.{path}: {name} is a {model}, which has no node "
                                 f"{'.'.join(parts) or 'inside'}")
            return ".".join(["xdut", *found, parts[0]])
        else:
            raise NoiseError(f"the netlist has no node xdut.{path}")
    raise NoiseError(f"the netlist has no node xdut.{path}: it names an instance")


def renamed(text: str, netlist: str) -> tuple[str, dict[str, str]]:
    """The bench with every xdut node named as the netlist has it, and the names that changed."""
    cells = _subcircuits(netlist)
    names: dict[str, str] = {}

    def replace(match: re.Match) -> str:
        name = resolve(match.group(1)[1:], cells)
        names[match.group(0).lower()] = name
        return name

    result = NODE_PATH.sub(replace, text)
    return result, {f"v({old})": f"v({new})" for old, new in names.items() if old != new}


# decks

def compose(bench: str, header: str, netlist: Path, control: list[str] | None = None) -> str:
    """The bench around the cell's netlist and a header of models and corner, its own vdd taken out, and its
    control block replaced where control is given."""
    lines = joined(bench)
    if not lines or not lines[0].startswith("*"):
        raise NoiseError("the bench has no title line")
    body = []
    for line in lines[1:]:
        if line.lower().startswith(".param"):
            line = re.sub(r"(?i)(?<=\s)vdd\s*=\s*\S+", "", line)
        body.append(line)
    if control is not None:
        start = next((index for index, line in enumerate(body) if line.strip().lower() == ".control"), None)
        end = next((index for index, line in enumerate(body) if line.strip().lower() == ".endc"), None)
        if start is None or end is None or end < start:
            raise NoiseError("the bench has no .control block")
        body[start + 1:end] = control
    return "\n".join([lines[0], header.rstrip("\n"), f'.include "{netlist.resolve()}"', *body]) + "\n"


def run_ngspice(folder: Path, name: str, deck: str, may_fail: re.Pattern | None = None) -> tuple[str, bool]:
    """One ngspice process on one thread, beside the kit's .spiceinit, and whether it ran to its end.

    An error or a lost nodeset fails it, except that a run which stops at an error that may_fail matches returns
    what it wrote.
    """
    try:
        spice_folder(folder)
    except RunnerError as error:
        raise NoiseError(str(error)) from None
    (folder / f"{name}.sp").write_text(deck)
    start = time.monotonic()
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment(), capture_output=True,
                              text=True, timeout=GUARD_S, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise NoiseError(f"{folder}/{name}.sp: ngspice ran past the {GUARD_S} s guard") from None
    print(f"noise: {name} took {time.monotonic() - start:.1f} s", file=sys.stderr)
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    lost = [line.strip() for line in output.split("\n") if NODESET_LOST.search(line)]
    if lost:
        raise NoiseError(f"{folder}/{name}.log: {lost[0][:200]}")
    errors = [line.strip() for line in output.split("\n") if ERROR.search(line)]
    # with strict_errorhandling ngspice stops at the first error and says so on a line of its own
    causes = [line for line in errors if not STOPPED.match(line)]
    if may_fail is not None and done.returncode != 0 and causes and all(may_fail.search(line) for line in causes):
        return output, False
    if done.returncode != 0 or errors:
        reason = errors[0][:200] if errors else f"exit code {done.returncode}"
        raise NoiseError(f"{folder}/{name}.log: ngspice: {reason}")
    return output, True


def crossing_control(nulls: list[tuple[int, Null, str]], reset_hint: float, crossing: str) -> list[str]:
    """The control lines of the crossings' run, each crossing with its own options; ngspice stops at the first
    error, so that a failed operating point ends the run there."""
    lines = ["set num_threads=1", "set strict_errorhandling", "optran 1 1 1 0 1u 0", "set wr_singlescale",
             "set wr_vecnames", f"alterparam reset_hint={reset_hint:.12g}"]
    for index, null, options in nulls:
        lines += [f"set index = {index}", f"alterparam path={null.path:.12g}",
                  *(f"alterparam {name}={value:.12g}" for name, value in null.nodesets.items()), "reset",
                  crossing.replace("option noopiter", f"option noopiter {options}".rstrip())]
    return lines


def measure(netlist: Path, header: str, vdd: float, folder: Path, bench: str | None = None) -> Measurement:
    """The search, then the spectra above each null, in ngspice processes that share one folder."""
    try:
        cell = netlist.read_text()
    except OSError:
        raise NoiseError(f"{netlist}: no such netlist") from None
    text, names = renamed(bench if bench is not None else BENCH.read_text(), cell)
    crossing, _ = renamed(CROSSING.read_text(), cell)

    # search, taken again with other options where the sweep loses its way
    for attempt, options in enumerate(SEARCHES, 1):
        for stem in ("search.txt", "reset.txt"):
            (folder / stem).unlink(missing_ok=True)
        added = f".option {options}\n" if options else ""
        _, finished = run_ngspice(folder, f"search_{attempt}", compose(text, header + added, netlist),
                                  OPERATING_POINT_FAILED)
        if finished:
            break
    else:
        raise NoiseError(f"{folder}/search_{len(SEARCHES)}.log: the search's sweep lost its operating point "
                         f"{len(SEARCHES)} times, with the options {', '.join(repr(item) for item in SEARCHES)}")
    hint = read_values(folder / "reset.txt", ("reset_level",))["reset_level"]
    where = folder / "search.txt"
    table = read_search(where, names)
    reset_level, resistance = reset_point(table, vdd, where)
    if abs(reset_level - hint) > RESET_AGREEMENT_V:
        raise NoiseError(f"{where}: the DC reset level {reset_level:.4g} V lies {abs(reset_level - hint) * 1e3:.3g} "
                         f"mV from the transient's {hint:.4g} V")

    # spectra above each null, a crossing whose operating point fails taken again farther above it
    tries = {index: 0 for index in range(1, len(LEVELS_V) + 1)}
    found: dict[int, Crossing] = {}
    run = 0
    while len(found) < len(LEVELS_V):
        run += 1
        pending = [index for index in tries if index not in found]
        nulls = [(index, find_null(table, LEVELS_V[index - 1], where, ATTEMPTS[tries[index]][0]),
                  ATTEMPTS[tries[index]][1]) for index in pending]
        for index in pending:
            for stem in ("comparator", "ramp", "crossing"):
                (folder / f"{stem}_{index}").unlink(missing_ok=True)
        name = f"crossings_{run}"
        _, finished = run_ngspice(folder, name, compose(text, header, netlist,
                                                        crossing_control(nulls, hint, crossing)),
                                  OPERATING_POINT_FAILED)
        # A crossing whose analyses left the search's solution is taken again, as one whose operating point failed.
        for index, null, _ in nulls:
            left = None
            if all((folder / f"{stem}_{index}").is_file() for stem in ("comparator", "ramp", "crossing")):
                try:
                    found[index] = read_spectra(folder, index, null)
                    continue
                except SolutionLeft as error:
                    left = error
            elif finished:
                raise NoiseError(f"{folder}/{name}.log: the run ended without the files of crossing {index}")
            tries[index] += 1
            if tries[index] == len(ATTEMPTS):
                raise NoiseError(f"{folder}/{name}.log: the operating point at {null.level:g} V failed "
                                 f"{len(ATTEMPTS)} times, from {BIASES_V[0] * 1e3:g} mV to "
                                 f"{BIASES_V[-1] * 1e3:g} mV above the null" + (f", the last: {left}" if left else ""))

            # ngspice stops at a failed operating point, so the later crossings did not run
            if left is None:
                break
    crossings = [found[index] for index in sorted(found)]
    if not reset_level < crossings[0].level:
        raise NoiseError(f"{folder}: reset level {reset_level:g} V is not below the lowest crossing")
    return Measurement(reset_level, resistance, tuple(crossings), attempt - 1 + run - 1)


def read_spectra(folder: Path, index: int, null: Null) -> Crossing:
    """One crossing's figures, its analyses held to the solution that the search followed."""
    where = folder / f"crossing_{index}"
    values = read_values(where, ("difference", "current"))
    if abs(values["difference"] - null.difference) > DIFFERENCE_AGREEMENT_V:
        raise SolutionLeft(f"{where}: the first stage's output is {values['difference'] * 1e3:.4g} mV, where the "
                         f"search found {null.difference * 1e3:.4g} mV, so the analyses left its solution")
    if not null.current > 0:
        raise NoiseError(f"{where}: the search's ramp current is {null.current:.4g} A")
    if abs(values["current"] - null.current) > CURRENT_AGREEMENT * null.current:
        raise SolutionLeft(f"{where}: the ramp current {values['current']:.4g} A differs from the search's "
                         f"{null.current:.4g} A")
    comparator = folder / f"comparator_{index}"
    frequency, output, source = read_noise(comparator)
    gain = transfer_at(comparator, frequency, output, source, GAIN_HZ)
    if abs(gain / abs(null.slope) - 1) > GAIN_AGREEMENT:
        raise SolutionLeft(f"{comparator}: the first stage's gain is {gain:.4g} at {GAIN_HZ:g} Hz against the "
                         f"search's slope of {abs(null.slope):.4g}")
    ramp = folder / f"ramp_{index}"
    ramp_frequency, ramp_output, ramp_source = read_noise(ramp)
    admittance = transfer_at(ramp, ramp_frequency, ramp_output, ramp_source, CAPACITANCE_HZ)
    return Crossing(null.level, null.offset, gain, values["current"], admittance / (2 * math.pi * CAPACITANCE_HZ),
                    tuple(zip(frequency.tolist(), (output ** 2).tolist())),
                    tuple(zip(ramp_frequency.tolist(), (ramp_output ** 2).tolist())), null.bias)


# figures

def window(crossings: list[Crossing]) -> float:
    """Time to cross from the lowest to the highest level, trapezoid on 1/s with s = I/C."""
    inverse = [crossing.capacitance / crossing.current for crossing in crossings]
    return float(scipy.integrate.trapezoid(inverse, [crossing.level for crossing in crossings]))


def ramp_time(reset_level: float, crossings: list[Crossing], index: int) -> float:
    """From the reset level to a crossing, the slope below the lowest level taken as the lowest level's."""
    first = crossings[0]
    return (first.level - reset_level) * first.capacitance / first.current + window(crossings[:index + 1])


def crossing_figures(crossing: Crossing, time: float, band_high: float, reset_capacitance: float,
                     temperature: float, resistance: float = 0.0) -> Figures:
    """Comparator, ramp and kT/C terms at one crossing, the ramp integrated on RAMP for a time from reset and
    carried through the reset path's resistance before it."""
    comparator = math.sqrt(integrate(crossing.comparator, BAND_LOW_HZ, band_high)) / crossing.gain
    frequency, density = numpy.asarray(crossing.ramp, dtype=float).reshape(-1, 2).T
    weighted = density * reset_kernel(frequency, time, crossing.capacitance, resistance, reset_capacitance)
    ramp = math.sqrt(integrate(numpy.column_stack((frequency, weighted)), BAND_LOW_HZ, band_high))
    ktc = math.sqrt(BOLTZMANN * (temperature + KELVIN) / reset_capacitance)
    return Figures(crossing.level, comparator, ramp, ktc)


def evaluate(measurement: Measurement, temperature: float) -> tuple[list[Figures], float]:
    crossings = list(measurement.crossings)
    if len(crossings) < 2:
        raise NoiseError("fewer than two crossings")
    if not measurement.reset_resistance >= 0:
        raise NoiseError(f"reset path {measurement.reset_resistance:g} ohm is negative")
    span = window(crossings)
    band_high = 2 ** BITS / (2 * span)
    found = [crossing_figures(crossing, ramp_time(measurement.reset_level, crossings, index), band_high,
                              crossings[0].capacitance, temperature, measurement.reset_resistance)
             for index, crossing in enumerate(crossings)]
    return found, band_high


def report(measurement: Measurement, temperature: float) -> list[str]:
    figures, band_high = evaluate(measurement, temperature)
    crossings = list(measurement.crossings)

    # worst crossing, then each
    worst = max(figures, key=lambda item: item.total)
    alone = evaluate(dataclasses.replace(measurement, reset_resistance=0.0), temperature)[0][figures.index(worst)]
    lines = [f"comp_mv = {worst.comparator * 1e3:.6g}",
             f"ramp_mv = {worst.ramp * 1e3:.6g}",
             f"ramp_capacitor_mv = {alone.ramp * 1e3:.6g}",
             f"total_capacitor_mv = {alone.total * 1e3:.6g}",
             f"ktc_mv = {worst.ktc * 1e3:.6g}",
             f"total_mv = {worst.total * 1e3:.6g}",
             f"worst_level_v = {worst.level:.6g}",
             f"window_ns = {window(crossings) * 1e9:.6g}",
             f"band_high_mhz = {band_high * 1e-6:.6g}",
             f"reset_level_v = {measurement.reset_level:.6g}",
             f"reset_path_kohm = {measurement.reset_resistance * 1e-3:.6g}",
             f"retries = {measurement.retries}"]
    for name, item, crossing in zip(("low", "mid", "high"), figures, crossings):
        lines += [f"comp_{name}_mv = {item.comparator * 1e3:.6g}",
                  f"ramp_{name}_mv = {item.ramp * 1e3:.6g}",
                  f"total_{name}_mv = {item.total * 1e3:.6g}",
                  f"offset_{name}_mv = {crossing.offset * 1e3:.6g}"]
    return lines


def corner_of(name: str):
    try:
        return read_spec().corner(name)
    except SpecError as error:
        raise NoiseError(str(error)) from None


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m boats.noise")
    parser.add_argument("--netlist", help="the cell's netlist; default $SIGNOFF_NETLIST")
    parser.add_argument("--corner", help="a corner of the limits file, for a run outside signoff")
    parser.add_argument("--out", help="the run folder; default $SIGNOFF_DIR")
    arguments = parser.parse_args(argv)
    try:
        if arguments.corner:
            corner = corner_of(arguments.corner)
            header = "\n".join([".option seed=1", *corner_header(corner)]) + "\n"
            vdd, temperature = corner.vdd, corner.temp
            netlist = Path(arguments.netlist or "build/netlist/vtc.spice")
            folder = Path(arguments.out or "build/noise")
        else:
            missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_TEMP",
                                         "SIGNOFF_VDD") if not os.environ.get(name)]
            if missing:
                raise NoiseError(f"{', '.join(missing)} not set; outside signoff give --corner")
            header_path = Path(os.environ["SIGNOFF_HEADER"])
            try:
                header = header_path.read_text()
            except OSError:
                raise NoiseError(f"{header_path}: no such header") from None
            vdd = _number(Path("SIGNOFF_VDD"), os.environ["SIGNOFF_VDD"])
            temperature = _number(Path("SIGNOFF_TEMP"), os.environ["SIGNOFF_TEMP"])
            netlist = Path(arguments.netlist or os.environ["SIGNOFF_NETLIST"])
            folder = Path(arguments.out or os.environ["SIGNOFF_DIR"])
        lines = report(measure(netlist, header, vdd, folder), temperature)
    except (NoiseError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
