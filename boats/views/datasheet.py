from __future__ import annotations

import argparse
import csv
import dataclasses
import io
import json
import math
import re
import sys
import textwrap
import tomllib
from pathlib import Path

import numpy
from matplotlib import rc_context
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from PIL import Image

from boats import delay, judge, noise, ramp, wave
from boats.spec import LIMITS, TARGETS, Corner, Row, SpecError, read_limits, read_rows, read_targets

RUN = Path("build") / "signoff" / "vtc"
ROWS = Path("signoff") / "vtc.toml"
DOC = Path("doc") / "vtc.rst"
PENDING = Path("signoff") / "pending"
OUT = Path("doc") / "datasheet.rst"
SCRIPT = "boats/views/datasheet.py"
COMMAND = "signoff run signoff/vtc.toml"

VALUES_HEADER = ("row", "where", "value", "unit", "netlist")
TABLE_HEADER = ("Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status")

# figures of the HBT safe-operation table
VCE_FIGURE = "vce.vce_max_v"
VBE_FIGURE = "vce.vbe_reverse_max_v"

# agreement of figures taken here again from a testbench's files
# The ramp's line is fitted here with numpy.polyfit, so its error may differ a little from the post script's.
RAMP_AGREEMENT = 0.05
# figures taken with the testbench's own code agree to the digits that it prints
PRINTED_AGREEMENT = 1e-3
# table.md prints five significant digits
TABLE_DIGITS = 5

# plots: inches, dots per inch and a palette of few colours, so that each PNG stays well under 100 kB
DPI = 100
COLOURS = 64
PANEL_COLUMNS = 5
PANEL_SIZE_IN = (2.1, 1.75)
LOG_SPREAD = 1e3
STYLE = {"font.size": 7, "axes.titlesize": 7, "axes.labelsize": 7, "xtick.labelsize": 6, "ytick.labelsize": 6,
         "legend.fontsize": 6, "lines.linewidth": 1.0, "lines.markersize": 3}


class DatasheetError(Exception):
    """One line naming the file at fault."""


# inputs

@dataclasses.dataclass(frozen=True)
class Specification:
    corners: tuple[Corner, ...]
    rows: tuple[Row, ...]
    locked: frozenset[str]
    abouts: dict[str, str]
    ports: tuple[str, ...]
    cells: frozenset[str]
    parasitics: str
    limits_path: Path
    rows_path: Path

    def row(self, name: str) -> Row:
        for row in self.rows:
            if row.name == name:
                return row
        raise KeyError(name)

    @property
    def typical(self) -> Corner:
        found = [corner for corner in self.corners if corner.process == "tt"]
        if len(found) != 1:
            raise DatasheetError(f"{self.limits_path}: {len(found)} corners have process tt, not one")
        return found[0]


def load_toml(path: Path) -> dict:
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except OSError:
        raise DatasheetError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: bad TOML: {error}") from None


def read_specification(limits: Path, rows: Path) -> Specification:
    try:
        _, corners, locked = read_limits(limits)
        project = read_rows(rows, corners)
    except SpecError as error:
        raise DatasheetError(str(error)) from None
    names = [row.name for row in locked + project]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise DatasheetError(f"{rows}: row {twice[0]} is also a row of {limits}")

    # about texts, which name the rows in table.md
    abouts = {}
    for path in (limits, rows):
        for table in load_toml(path).get("spec", []):
            abouts[table["name"]] = " ".join(str(table.get("about", table["name"])).split())
    shared = sorted({text for text in abouts.values() if list(abouts.values()).count(text) > 1})
    if shared:
        raise DatasheetError(f"{rows}: two rows share the about text {shared[0]!r}, so table.md cannot tell them apart")

    # the cell and its ports
    cells = load_toml(rows).get("cell", [])
    if not isinstance(cells, list) or not cells or not all(isinstance(cell, dict) for cell in cells):
        raise DatasheetError(f"{rows}: no [[cell]] table")
    ports = cells[0].get("ports")
    if not isinstance(ports, str) or not ports.split():
        raise DatasheetError(f"{rows}: [[cell]] {cells[0].get('name')} has no ports")
    return Specification(corners, locked + project, frozenset(row.name for row in locked), abouts,
                         tuple(ports.split()), frozenset(str(cell.get("name")) for cell in cells),
                         str(cells[0].get("parasitics", "")), limits, rows)


@dataclasses.dataclass(frozen=True)
class Value:
    """One line of values.csv; where is the run's own text, corner, sample and at the judge's point."""
    row: str
    where: str
    value: float
    unit: str
    netlist: str
    corner: str
    sample: int
    at: judge.Conditions


def parse_where(text: str, row: Row, spec: Specification, location: str) -> tuple[str, int, judge.Conditions]:
    """A point written as 'CORNER [NAME=NUMBER ...] [sample N]', or any text for a figure that no corner bears on,
    such as a cell's area."""
    words = text.split()
    if words and words[0] in {corner.name for corner in spec.corners}:
        rest, sample = words[1:], 0
        if len(rest) >= 2 and rest[-2] == "sample":
            if not re.fullmatch(r"[1-9]\d*", rest[-1]):
                raise DatasheetError(f"{location}: {text!r} has no sample number")
            rest, sample = rest[:-2], int(rest[-1])
        try:
            return words[0], sample, judge.conditions(" ".join(rest))
        except ValueError as error:
            raise DatasheetError(f"{location}: {text!r}: {error}") from None
    if row.figure.split(".")[0] in spec.cells:
        return judge.EVERY_CORNER, 0, ()
    raise DatasheetError(f"{location}: {text!r} names no corner of {spec.limits_path}")


def read_values(path: Path, spec: Specification) -> tuple[Value, ...]:
    try:
        lines = path.read_text(encoding="utf-8").splitlines()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file; the run wrote no values") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: cannot read: {error}") from None
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines or tuple(next(csv.reader([lines[0]]))) != VALUES_HEADER:
        raise DatasheetError(f"{path}:1: header is not {','.join(VALUES_HEADER)}")

    found = []
    for number, line in enumerate(lines[1:], 2):
        location = f"{path}:{number}"
        fields = next(csv.reader([line]), [])
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{location}: {len(fields)} fields, not {len(VALUES_HEADER)}: {line!r}")
        name, where, text, unit, netlist = fields
        try:
            row = spec.row(name)
        except KeyError:
            raise DatasheetError(f"{location}: row {name!r} is in neither {spec.limits_path} nor "
                                 f"{spec.rows_path}") from None
        if not judge.NUMBER.fullmatch(text.strip()) or not math.isfinite(float(text)):
            raise DatasheetError(f"{location}: value {text!r} of {name} is not a finite number")
        if unit != row.unit:
            raise DatasheetError(f"{location}: unit {unit!r} of {name} is not the row's {row.unit!r}")
        if not netlist:
            raise DatasheetError(f"{location}: {name} names no netlist")
        found.append(Value(name, where, float(text), unit, netlist, *parse_where(where, row, spec, location)))
    return tuple(found)


def read_table(path: Path) -> list[dict[str, str]]:
    """The run's own table of rows, as markdown."""
    try:
        lines = [line.strip() for line in path.read_text(encoding="utf-8").splitlines() if line.strip()]
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file; the run wrote no table") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: cannot read: {error}") from None

    def cells(line: str) -> list[str]:
        return [cell.strip() for cell in line.strip("|").split("|")]

    if not lines or cells(lines[0]) != list(TABLE_HEADER):
        raise DatasheetError(f"{path}:1: header is not | {' | '.join(TABLE_HEADER)} |")
    if len(lines) < 2 or not re.fullmatch(r"\|(?:\s*:?-+:?\s*\|)+", lines[1]):
        raise DatasheetError(f"{path}:2: no rule under the header")
    rows = []
    for number, line in enumerate(lines[2:], 3):
        found = cells(line)
        if not line.startswith("|") or len(found) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}:{number}: garbled line {line!r}")
        rows.append(dict(zip(TABLE_HEADER, found)))
    return rows


@dataclasses.dataclass(frozen=True)
class Report:
    verdict: str
    checks: tuple[tuple[str, str, tuple[str, ...]], ...]


def read_report(path: Path) -> Report:
    try:
        data = json.loads(path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise DatasheetError(f"{path}: cannot read: {error}") from None
    if not isinstance(data, dict) or not isinstance(data.get("verdict"), str):
        raise DatasheetError(f"{path}: no verdict")
    checks = data.get("checks")
    if not isinstance(checks, dict) or not checks:
        raise DatasheetError(f"{path}: no checks")
    found = []
    for name, check in checks.items():
        if not isinstance(check, dict) or not isinstance(check.get("status"), str):
            raise DatasheetError(f"{path}: check {name} has no status")
        items = check.get("items", [])
        failing = tuple(str(item.get("name")) for item in items
                        if isinstance(item, dict) and item.get("status") not in ("pass", "n/a"))
        found.append((name, check["status"], failing))
    return Report(data["verdict"], tuple(found))


def read_pending(path: Path) -> tuple[tuple[str, str], ...]:
    try:
        lines = path.read_text(encoding="utf-8").splitlines()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file") from None
    found = []
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split(None, 1)
        if len(words) != 2:
            raise DatasheetError(f"{path}:{number}: {words[0]} gives no reason")
        found.append((words[0], " ".join(words[1].split())))
    return tuple(found)


# the cell's document

@dataclasses.dataclass(frozen=True)
class Document:
    path: Path
    title: str
    opening: tuple[str, ...]
    sections: dict[str, tuple[str, ...]]

    def section(self, title: str) -> tuple[str, ...]:
        if title not in self.sections:
            raise DatasheetError(f"{self.path}: no section {title}")
        return self.sections[title]

    def find(self, title: str, pattern: str) -> tuple[str, ...]:
        """The groups of a pattern in one section, its text joined into one line."""
        text = " ".join(" ".join(self.section(title)).split())
        found = re.search(pattern, text)
        if not found:
            raise DatasheetError(f"{self.path}: section {title} does not say {pattern!r}")
        return found.groups()


def paragraphs(lines: list[str]) -> tuple[str, ...]:
    found, current = [], []
    for line in lines + [""]:
        if line.strip():
            current.append(line)
        elif current:
            found.append("\n".join(current))
            current = []
    return tuple(found)


def read_document(path: Path) -> Document:
    try:
        lines = path.read_text(encoding="utf-8").splitlines()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file") from None
    if len(lines) < 2 or not re.fullmatch(r"=+", lines[1]) or not lines[0].strip():
        raise DatasheetError(f"{path}:1: no title")
    headings = [index for index in range(2, len(lines) - 1)
                if lines[index].strip() and re.fullmatch(r"-+", lines[index + 1])
                and len(lines[index + 1]) >= len(lines[index].rstrip())]
    sections = {}
    for number, index in enumerate(headings):
        end = headings[number + 1] if number + 1 < len(headings) else len(lines)
        sections[lines[index].strip()] = paragraphs(lines[index + 2:end])
    opening = paragraphs(lines[2:headings[0] if headings else len(lines)])
    return Document(path, lines[0].strip(), opening, sections)


def simple_table(document: Document, title: str) -> tuple[list[str], list[list[str]]]:
    """The first simple table of a section: its header and rows, a row's continuation lines joined to it."""
    block = next((paragraph for paragraph in document.section(title) if paragraph.lstrip().startswith("=")), None)
    lines = block.splitlines() if block else []
    borders = [index for index, line in enumerate(lines) if re.fullmatch(r"=+(?: +=+)+", line.rstrip())]
    if len(borders) < 3:
        raise DatasheetError(f"{document.path}: section {title} has no table")
    starts = [found.start() for found in re.finditer(r"=+", lines[borders[0]])]

    def cells(line: str) -> list[str]:
        ends = starts[1:] + [None]
        return [line[start:end].strip() for start, end in zip(starts, ends)]

    header = cells(lines[borders[0] + 1])
    rows: list[list[str]] = []
    for line in lines[borders[1] + 1:borders[2]]:
        found = cells(line)
        if found[0] or not rows:
            rows.append(found)
        else:
            rows[-1] = [" ".join(part for part in pair if part) for pair in zip(rows[-1], found)]
    return header, rows


def read_ports(document: Document, spec: Specification) -> tuple[list[str], list[list[str]]]:
    header, rows = simple_table(document, "Ports")
    names = tuple(row[0] for row in rows)
    if names != spec.ports:
        raise DatasheetError(f"{document.path}: the Ports table lists {' '.join(names)}, and {spec.rows_path} "
                             f"gives the cell's ports as {' '.join(spec.ports)}")
    return header, rows


# judging the rows

@dataclasses.dataclass(frozen=True)
class Outcome:
    row: Row
    about: str
    locked: bool
    result: judge.Result
    where: str
    values: tuple[Value, ...]

    @property
    def failing(self) -> bool:
        return self.result.verdict != "met"

    @property
    def status(self) -> str:
        word = "failing" if self.failing else "met"
        return f"{word} as stretch" if self.row.stretch else word


def judge_row(row: Row, spec: Specification, values: tuple[Value, ...]) -> Outcome:
    """The row's worst value, where and margin, by the judge; the least margin wins, so the order of the values
    never matters."""
    own = tuple(value for value in values if value.row == row.name)
    needed = {point.where: (point.corner, point.sample, point.at) for point in judge.points(row, spec.corners)}
    for value in own:
        if value.corner != judge.EVERY_CORNER and (value.corner, value.sample, value.at) not in needed.values():
            raise DatasheetError(f"row {row.name} has a value at {value.where}, which is no point of the row")
    records = [judge.Record(value.corner, value.sample, value.at, row.figure, value.value) for value in own]
    try:
        result = judge.judge([row], spec.corners, records).results[0]
    except judge.JudgeError as error:
        raise DatasheetError(f"row {row.name}: {error}") from None

    # the worst point as the run names it
    if result.verdict == "missing":
        where = result.reason
    else:
        point = (judge.EVERY_CORNER, 0, ()) if result.where == judge.EVERY_CORNER else needed[result.where]
        where = next(value.where for value in own
                     if (value.corner, value.sample, value.at) == point and value.value == result.value)
    return Outcome(row, spec.abouts[row.name], row.name in spec.locked, result, where, own)


def judge_rows(spec: Specification, values: tuple[Value, ...]) -> tuple[Outcome, ...]:
    return tuple(judge_row(row, spec, values) for row in spec.rows)


def printed_as(text: str, value: float, digits: int) -> bool:
    """Whether text is value rounded to so many significant digits."""
    if value == 0:
        return float(text) == 0
    step = 10 ** (math.floor(math.log10(abs(value))) - digits + 1)
    return abs(float(text) - value) <= 0.5 * step * (1 + 1e-9)


def compare_table(outcomes: tuple[Outcome, ...], table: list[dict[str, str]], path: Path) -> None:
    """Hold the rows judged here against the run's own table: the same rows, worst values and verdicts."""
    by_about = {outcome.about: outcome for outcome in outcomes}
    seen = set()
    for line in table:
        about = " ".join(line["Row"].split())
        outcome = by_about.get(about)
        if outcome is None:
            raise DatasheetError(f"{path}: row {about!r} is no row of the specification")
        seen.add(about)
        name = outcome.row.name
        if line["Unit"] != outcome.row.unit:
            raise DatasheetError(f"{path}: {name} is in {line['Unit']!r}, the row in {outcome.row.unit!r}")
        met = line["Status"].split()[:1] == ["met"]
        if met == outcome.failing:
            raise DatasheetError(f"{path}: {name} is {line['Status']!r} there and {outcome.status} in values.csv")
        if outcome.result.value is not None:
            if not judge.NUMBER.fullmatch(line["Worst"]):
                raise DatasheetError(f"{path}: worst value {line['Worst']!r} of {name} is not a number")
            if not printed_as(line["Worst"], outcome.result.value, TABLE_DIGITS):
                raise DatasheetError(f"{path}: the worst value of {name} is {line['Worst']} there and "
                                     f"{outcome.result.value:.6g} in values.csv")
    missing = [outcome.row.name for outcome in outcomes if outcome.about not in seen]
    if missing:
        raise DatasheetError(f"{path}: no line for row {missing[0]}")


def nominal(outcomes: tuple[Outcome, ...], figure: str, corner: str) -> list[float]:
    return [value.value for outcome in outcomes if outcome.row.figure == figure for value in outcome.values
            if value.corner == corner and value.sample == 0]


def agree(what: str, found: float, outcomes: tuple[Outcome, ...], figure: str, corner: str,
          tolerance: float) -> float:
    """Each nominal value of a figure at a corner against the same figure taken here again; returns the value."""
    given = nominal(outcomes, figure, corner)
    if not given:
        raise DatasheetError(f"values.csv has no {figure} at {corner} to hold {what} against")
    for value in given:
        if not math.isclose(found, value, rel_tol=tolerance, abs_tol=1e-12):
            raise DatasheetError(f"{what} gives {found:.6g} and the run's {figure} at {corner} is {value:.6g}, "
                                 f"{abs(found / value - 1) * 100:.2g} % apart, beyond {tolerance * 100:g} %")
    return given[0]


# figures taken again from the testbenches' files

@dataclasses.dataclass(frozen=True)
class RampPlot:
    times: numpy.ndarray
    volts: numpy.ndarray
    grid: numpy.ndarray
    levels: numpy.ndarray
    error: numpy.ndarray
    low: float
    high: float
    error_pct: float
    bench_pct: float


def ramp_plot(path: Path, low: float, high: float, outcomes: tuple[Outcome, ...], corner: str) -> RampPlot:
    try:
        times, volts = ramp.read_wave(str(path))
    except ramp.RampError as error:
        raise DatasheetError(str(error)) from None
    try:
        start, end = ramp.crossings(times, volts, low, high)
        grid, levels = ramp.resample(times, volts, start, end)
    except ramp.RampError as error:
        raise DatasheetError(f"{path}: {error}") from None

    # straight line over the window
    grid, levels = numpy.array(grid), numpy.array(levels)
    slope, intercept = numpy.polyfit(grid, levels, 1)
    error = levels - (slope * grid + intercept)
    error_pct = float(100 * numpy.max(numpy.abs(error)) / (high - low))
    bench = agree("the ramp's straight-line error", error_pct, outcomes, "ramp.nonlinearity_pct", corner,
                  RAMP_AGREEMENT)
    agree("the ramp's window", (end - start) * 1e9, outcomes, "ramp.window_ns", corner, PRINTED_AGREEMENT)
    return RampPlot(numpy.array(times), numpy.array(volts), grid - start, levels, error, low, high, error_pct, bench)


@dataclasses.dataclass(frozen=True)
class NoisePlot:
    level: float
    frequency: numpy.ndarray
    comparator: numpy.ndarray
    ramp_frequency: numpy.ndarray
    ramp: numpy.ndarray
    figures: noise.Figures
    band_high: float
    total: float


def noise_plot(folder: Path, temperature: float, high: float, outcomes: tuple[Outcome, ...],
               corner: str) -> NoisePlot:
    """The crossing at B as the noise driver weights it, from the files of its run."""
    try:
        printed = {}
        log = folder / "command.log"
        try:
            lines = log.read_text().splitlines()
        except OSError:
            raise DatasheetError(f"{log}: no such file") from None
        for line in lines:
            found = noise.LINE.match(line)
            if found:
                try:
                    printed[found.group(1)] = wave.number(log, found.group(2))
                except wave.WaveError as error:
                    raise DatasheetError(str(error)) from None
        for key in ("reset_level_v", "reset_path_kohm", "total_mv", "total_low_mv", "total_mid_mv",
                    "total_high_mv", "comp_high_mv", "ramp_high_mv"):
            if key not in printed:
                raise DatasheetError(f"{log}: no {key}")

        # crossings, read as the driver reads them
        crossings = []
        for index, level in enumerate(noise.LEVELS_V, 1):
            comparator = folder / f"comparator_{index}"
            frequency, output, source = noise.read_noise(comparator)
            gain = noise.transfer_at(comparator, frequency, output, source, noise.GAIN_HZ)
            ramp_file = folder / f"ramp_{index}"
            ramp_frequency, ramp_output, ramp_source = noise.read_noise(ramp_file)
            admittance = noise.transfer_at(ramp_file, ramp_frequency, ramp_output, ramp_source, noise.CAPACITANCE_HZ)
            current = noise.read_values(folder / f"crossing_{index}", ("difference", "current"))["current"]
            crossings.append(noise.Crossing(level, 0.0, gain, current,
                                            admittance / (2 * math.pi * noise.CAPACITANCE_HZ),
                                            tuple(zip(frequency.tolist(), (output ** 2).tolist())),
                                            tuple(zip(ramp_frequency.tolist(), (ramp_output ** 2).tolist()))))
        measurement = noise.Measurement(printed["reset_level_v"], printed["reset_path_kohm"] * 1e3, tuple(crossings))
        figures, band_high = noise.evaluate(measurement, temperature)
    except (noise.NoiseError, ValueError) as error:
        raise DatasheetError(str(error)) from None

    # the driver's own figures
    for name, item in zip(("low", "mid", "high"), figures):
        if not math.isclose(item.total * 1e3, printed[f"total_{name}_mv"], rel_tol=PRINTED_AGREEMENT):
            raise DatasheetError(f"{log}: total_{name}_mv is {printed[f'total_{name}_mv']:g}, and its files give "
                                 f"{item.total * 1e3:.6g}")
    if not math.isclose(max(item.total for item in figures) * 1e3, printed["total_mv"], rel_tol=PRINTED_AGREEMENT):
        raise DatasheetError(f"{log}: total_mv is {printed['total_mv']:g}, not the largest of its crossings")
    agree("the noise run's total_mv", printed["total_mv"], outcomes, "noise.total_mv", corner, PRINTED_AGREEMENT)

    # spectra at B
    if high not in noise.LEVELS_V:
        raise DatasheetError(f"the noise testbench takes no crossing at B = {high:g} V")
    index = noise.LEVELS_V.index(high)
    crossing, item = crossings[index], figures[index]
    time = noise.ramp_time(measurement.reset_level, crossings, index)
    frequency = numpy.array([point[0] for point in crossing.comparator])
    comparator = numpy.sqrt([point[1] for point in crossing.comparator]) / crossing.gain
    ramp_frequency = numpy.array([point[0] for point in crossing.ramp])
    weighted = [density * noise.reset_kernel(point, time, crossing.capacitance, measurement.reset_resistance,
                                             crossings[0].capacitance) for point, density in crossing.ramp]
    return NoisePlot(high, frequency, comparator, ramp_frequency, numpy.sqrt(weighted), item, band_high,
                     printed["total_mv"])


@dataclasses.dataclass(frozen=True)
class DelayPlot:
    levels: numpy.ndarray
    delays: numpy.ndarray
    error: numpy.ndarray
    figures: dict[str, float]


def delay_plot(path: Path, low: float, high: float, outcomes: tuple[Outcome, ...], corner: str) -> DelayPlot:
    try:
        table = wave.read_table(path, delay.COLUMNS)
        figures = delay.measure(table, low, high, str(path))
        found, _ = delay.conversions(table, str(path))
    except (delay.DelayError, wave.WaveError) as error:
        raise DatasheetError(str(error)) from None
    for figure in ("spread_ns", "rst_to_out_ns", "conversion_error_pct"):
        agree(f"the delay testbench's {figure}", figures[figure], outcomes, f"delay.{figure}", corner,
              PRINTED_AGREEMENT)

    # conversion error as a voltage, from the straight line of RST-to-OUT against VIN
    levels = numpy.array([conversion.vin for conversion in found])
    times = numpy.array([conversion.rst_to_out for conversion in found])
    slope, intercept = numpy.polyfit(levels, times, 1)
    error = (times - (slope * levels + intercept)) / slope
    delays = numpy.array([conversion.delay for conversion in found])
    return DelayPlot(levels, delays, error, figures)


# drawing

def start_figure(size: tuple[float, float], rows: int, columns: int, stamp: str) -> tuple[Figure, numpy.ndarray]:
    """A figure on the Agg canvas, with the run in its top line."""
    figure = Figure(figsize=size)
    FigureCanvasAgg(figure)
    axes = figure.subplots(rows, columns, squeeze=False)
    figure.suptitle(stamp, fontsize=6, color="0.35", x=0.01, y=0.995, ha="left", va="top")
    return figure, axes


def save(figure: Figure, path: Path) -> None:
    figure.tight_layout(rect=(0, 0, 1, 0.97))
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    buffer.seek(0)
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(colors=COLOURS).save(path, optimize=True)


def draw_ramp(plot: RampPlot, stamp: str, corner: str, path: Path) -> None:
    figure, axes = start_figure((7.5, 5.0), 2, 1, stamp)
    top, bottom = axes[0][0], axes[1][0]
    top.plot(plot.times * 1e6, plot.volts, color="tab:blue")
    for level, name in ((plot.low, "A"), (plot.high, "B")):
        top.axhline(level, color="0.5", linestyle="--")
        top.annotate(f"{name} = {level:g} V", (plot.times[0] * 1e6, level), fontsize=6, va="bottom")
    top.set(xlabel="time (us)", ylabel="RAMP (V)", title=f"RAMP at {corner}")
    bottom.plot(plot.levels, plot.error * 1e3, color="tab:blue")
    bottom.axhline(0, color="0.5", linewidth=0.5)
    bottom.set(xlabel="RAMP (V)", ylabel="error (mV)",
               title=f"error from the best-fit line over A to B: largest {plot.error_pct:.4f} % of swing, "
                     f"ramp testbench {plot.bench_pct:.4f} %")
    save(figure, path)


def draw_noise(plot: NoisePlot, stamp: str, corner: str, path: Path) -> None:
    figure, axes = start_figure((7.5, 5.0), 2, 1, stamp)
    density, total = axes[0][0], axes[1][0]
    item = plot.figures
    density.loglog(plot.frequency, plot.comparator * 1e9, label="comparator, referred to the input")
    density.loglog(plot.ramp_frequency, plot.ramp * 1e9, label="ramp source, as it moves the crossing")
    for edge in (noise.BAND_LOW_HZ, plot.band_high):
        density.axvline(edge, color="0.5", linestyle="--")
    density.set(xlabel="frequency (Hz)", ylabel="density (nV/rtHz)",
                title=f"input-referred noise at the crossing at B = {plot.level:g} V, {corner}")
    density.legend(loc="lower left")

    # cumulative over the band from its lower edge to its top
    for frequency, values, label, whole in ((plot.frequency, plot.comparator, "comparator", item.comparator),
                                            (plot.ramp_frequency, plot.ramp, "ramp source", item.ramp)):
        points = list(zip(frequency.tolist(), (values ** 2).tolist()))
        tops = [*frequency[(frequency >= noise.BAND_LOW_HZ) & (frequency < plot.band_high)], plot.band_high]
        running = [math.sqrt(noise.integrate(points, noise.BAND_LOW_HZ, top)) * 1e3 for top in tops]
        total.semilogx(tops, running, label=f"{label}, {whole * 1e3:.3f} mV")
    total.axhline(item.ktc * 1e3, color="tab:green", label=f"kT/C, {item.ktc * 1e3:.3f} mV")
    total.axhline(item.total * 1e3, color="tab:red", linestyle="--", label=f"total, {item.total * 1e3:.3f} mV")
    total.axvline(plot.band_high, color="0.5", linestyle="--")
    total.set(xlabel="upper end of the band (Hz)", ylabel="rms from 1 kHz (mV)",
              title=f"integrated to the band's top, {plot.band_high * 1e-6:.0f} MHz")
    total.legend(loc="upper left")
    save(figure, path)


def draw_delay(plot: DelayPlot, stamp: str, corner: str, path: Path) -> None:
    figure, axes = start_figure((7.5, 5.0), 2, 1, stamp)
    top, bottom = axes[0][0], axes[1][0]
    top.plot(plot.levels, plot.delays * 1e9, marker="o", color="tab:blue")
    top.set(xlabel="VIN (V)", ylabel="delay (ns)",
            title=f"delay from RAMP = VIN to OUT at {corner}: spread {plot.figures['spread_ns']:.3f} ns")
    bottom.plot(plot.levels, plot.error * 1e3, marker="o", color="tab:blue")
    bottom.axhline(0, color="0.5", linewidth=0.5)
    bottom.set(xlabel="VIN (V)", ylabel="error (mV)",
               title=f"RST-to-OUT from its best-fit line, as a voltage: largest "
                     f"{plot.figures['conversion_error_pct']:.4f} % of swing")
    save(figure, path)


def draw_rows(outcomes: list[Outcome], spec: Specification, stamp: str, path: Path) -> None:
    count = len(outcomes)
    rows = -(-count // PANEL_COLUMNS)
    figure, axes = start_figure((PANEL_SIZE_IN[0] * PANEL_COLUMNS, PANEL_SIZE_IN[1] * rows + 0.2), rows,
                                PANEL_COLUMNS, stamp)
    for panel, outcome in zip(axes.flat, outcomes):
        row = outcome.row
        points = judge.points(row, spec.corners)
        place = {(point.corner, point.sample, point.at): index for index, point in enumerate(points)}
        if row.samples:
            xs = [value.sample for value in outcome.values]
        else:
            xs = [0 if value.corner == judge.EVERY_CORNER else place[(value.corner, value.sample, value.at)]
                  for value in outcome.values]
        ys = [value.value for value in outcome.values]
        past = [judge.margin(row, value) < 0 for value in ys]
        panel.scatter(xs, ys, s=6, c=["tab:red" if bad else "tab:blue" for bad in past], zorder=3)
        limits = sorted({limit for limit in (row.low, row.high) if limit is not None})
        for limit in limits:
            panel.axhline(limit, color="tab:red", linestyle="--", linewidth=0.8)

        # a log axis where the values sit decades below the limit
        every = ys + limits
        if every and min(every) > 0 and max(every) / min(every) > LOG_SPREAD:
            panel.set_yscale("log")
        if row.samples:
            corners = sorted({point.corner for point in points})
            panel.set_xlabel(f"sample at {', '.join(corners)}")
        elif all(value.corner == judge.EVERY_CORNER for value in outcome.values):
            panel.set_xticks([0], ["layout"])
        else:
            panel.set_xticks(range(len(points)), [point.where for point in points], rotation=90, fontsize=5)
        if outcome.failing:
            panel.set_title(f"{row.name}, failing", color="tab:red")
        else:
            panel.set_title(row.name)
        panel.set_ylabel(row.unit)
    for panel in list(axes.flat)[count:]:
        panel.set_visible(False)
    save(figure, path)


# text

def escape(text: str) -> str:
    """Inline text with no markup: asterisks, backquotes, bars and a word's closing underscore kept as written."""
    text = re.sub(r"([\\*`|])", r"\\\1", text)
    return re.sub(r"(?<=\w)_(?=\W|$)", r"\\_", text)


def literal(text: str) -> str:
    return f"``{text}``"


def number(value: float) -> str:
    return f"{value:.5g}"


def volts(value: float) -> str:
    """A supply or rating with at least one decimal, as 3.0 V."""
    text = f"{value:g}"
    return f"{text if '.' in text or 'e' in text else text + '.0'} V"


def prose(text: str) -> list[str]:
    return [*textwrap.wrap(text, 120, break_long_words=False, break_on_hyphens=False), ""]


def limit_text(row: Row) -> str:
    if row.low is not None and row.high is not None:
        return f"exactly {row.low:g}" if row.low == row.high else f"{row.low:g} to {row.high:g}"
    return f"at most {row.high:g}" if row.high is not None else f"at least {row.low:g}"


def table(header: list[str], rows: list[list[str]]) -> list[str]:
    """A simple table; a cell of the first column is never empty, which would make its line a continuation."""
    rows = [[cell or "-" for cell in row] for row in rows]
    widths = [max(len(cell) for cell in column) for column in zip(header, *rows)]
    border = "  ".join("=" * width for width in widths)

    def line(cells: list[str]) -> str:
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return [border, line(header), border, *(line(row) for row in rows), border, ""]


def heading(title: str) -> list[str]:
    return [title, "-" * len(title), ""]


def figure_block(name: str, caption: str) -> list[str]:
    return [f".. figure:: {name}", "", *textwrap.wrap(caption, 120, initial_indent="   ", subsequent_indent="   ",
                                                      break_long_words=False, break_on_hyphens=False), ""]


@dataclasses.dataclass(frozen=True)
class Inputs:
    spec: Specification
    values: tuple[Value, ...]
    outcomes: tuple[Outcome, ...]
    report: Report
    pending: tuple[tuple[str, str], ...]
    document: Document
    ports: tuple[list[str], list[list[str]]]
    conditions: list[list[str]]
    ratings: list[list[str]]
    ramp: RampPlot
    noise: NoisePlot
    delay: DelayPlot


def conditions(document: Document, spec: Specification, targets: Path) -> list[list[str]]:
    """Operating conditions with the document section or file that gives each."""
    ports = dict((row[0], row[-1]) for row in read_ports(document, spec)[1])
    cite = f"*{document.title}*"

    def port(name: str, pattern: str) -> tuple[str, ...]:
        found = re.search(pattern, ports.get(name, ""))
        if not found:
            raise DatasheetError(f"{document.path}: the Ports table does not give {name} as {pattern!r}")
        return found.groups()

    # supply and temperature against the corners
    nominal_v, low_v, high_v = (float(text) for text in port("VDD", r"([\d.]+) V, ([\d.]+) V to ([\d.]+) V"))
    supplies = [corner.vdd for corner in spec.corners]
    if (min(supplies), max(supplies)) != (low_v, high_v):
        raise DatasheetError(f"{document.path}: VDD is {low_v:g} V to {high_v:g} V, and the corners of "
                             f"{spec.limits_path} run from {min(supplies):g} V to {max(supplies):g} V")
    temperatures = [corner.temp for corner in spec.corners]

    # input window against the testbenches' targets
    window = tuple(float(text) for text in port("VIN", r"window ([\d.]+) V to ([\d.]+) V"))
    absolute = port("VIN", r"absolute range ([\d.]+) V to ([\d.]+) V")
    try:
        given = ramp.read_window(str(targets))
        aims = read_targets(targets)
    except (ramp.RampError, SpecError) as error:
        raise DatasheetError(str(error)) from None
    if window != given:
        raise DatasheetError(f"{document.path}: the window is {window[0]:g} V to {window[1]:g} V, and {targets} "
                             f"gives {given[0]:g} V to {given[1]:g} V")
    bias = port("IBIAS", r"^(.+)$")[0]

    # reset timing and the VIN driver
    rate, high_ns, low_ns = (float(text) for text in document.find(
        "Operation", r"RST runs at ([\d.]+) MHz, asserted for ([\d.]+) ns and low for ([\d.]+) ns"))
    if (rate * 1e6, high_ns * 1e-9, low_ns * 1e-9) != (aims.frequency_hz, aims.reset_high_s, aims.reset_low_s):
        raise DatasheetError(f"{document.path}: RST runs at {rate:g} MHz, {high_ns:g} ns asserted, and {targets} "
                             f"gives {aims.frequency_hz * 1e-6:g} MHz, {aims.reset_high_s * 1e9:g} ns")
    logic = port("RST", r"^ramp reset, (.+)$")[0]
    hold_mv, = document.find("Driving VIN", r"hold VIN to within ([\d.]+) mV")
    resistance, = document.find("Driving VIN", r"output resistance of at most ([\d.]+ k?ohm)")
    recovery, = document.find("Driving VIN", r"at least ([\d.]+) ns after RST rises")
    sink_level, = document.find("Protection", r"With VIN at ([\d.]+) V and RST low")
    sink, = document.find("Protection", r"sink up to ([\d.]+) uA")
    load, = port("OUT", r"([\d.]+) fF load")

    return [
        ["Supply, VDD", f"{volts(low_v)} to {volts(high_v)}, {volts(nominal_v)} nominal",
         f"{cite}, Ports, and the corners of {spec.limits_path}"],
        ["Temperature", f"{min(temperatures):g} C to {max(temperatures):g} C", f"the corners of {spec.limits_path}"],
        ["VIN, conversion window", f"{window[0]:g} V to {window[1]:g} V", f"{cite}, Ports"],
        ["VIN, absolute range", f"{absolute[0]} V to {absolute[1]} V", f"{cite}, Ports"],
        ["IBIAS", bias, f"{cite}, Ports"],
        ["RST", f"{rate:g} MHz, asserted for {high_ns:g} ns and low for {low_ns:g} ns, {logic}",
         f"{cite}, Operation and Ports"],
        ["OUT load", f"{load} fF", f"{cite}, Ports"],
        ["VIN drive", f"output resistance at most {resistance}, so that VIN holds within {hold_mv} mV at each "
                      f"crossing, and recovery from the sink current by the next crossing, at least {recovery} ns "
                      f"after RST rises", f"{cite}, Driving VIN"],
        ["VIN sink", f"up to {sink} uA with VIN at {sink_level} V and RST low", f"{cite}, Protection"],
    ]


def ratings(document: Document, spec: Specification, outcomes: tuple[Outcome, ...]) -> list[list[str]]:
    """The kit's BVCEO and BVEBO, as the document and the rows give them, against the run's worst values."""
    texts = [(f"*{document.title}*, {title}", " ".join(" ".join(body).split()))
             for title, body in document.sections.items()]
    texts += [(f"row {literal(name)}", about) for name, about in spec.abouts.items()]
    found = []
    for rating, figure, quantity in (("BVCEO", VCE_FIGURE, "VCE"), ("BVEBO", VBE_FIGURE, "reverse VBE")):
        given = [(source, float(match)) for source, text in texts
                 for match in re.findall(rf"{rating} (?:of|is) ([\d.]+) V", text)]
        if not given:
            raise DatasheetError(f"neither {document.path} nor a row gives the kit's {rating}")
        if len({value for _, value in given}) != 1:
            raise DatasheetError(f"the kit's {rating} is given as " +
                                 ", ".join(f"{value:g} V in {source}" for source, value in given))
        rating_v = given[0][1]
        values = [(value.value, value.where, outcome.row.name) for outcome in outcomes
                  if outcome.row.figure == figure for value in outcome.values]
        if not values:
            raise DatasheetError(f"values.csv has no {figure}")
        worst, where, name = max(values)
        sources = "; ".join(dict.fromkeys(source for source, _ in given))
        held = ", ".join(f"{literal(outcome.row.name)} {limit_text(outcome.row)} {outcome.row.unit}"
                         for outcome in outcomes if outcome.row.figure == figure)
        found.append([f"{quantity}, kit's {rating}", volts(rating_v), sources, f"{worst:.4g} V",
                      f"{where} ({literal(name)})", f"{rating_v - worst:.3g} V", held])
    return found


def gather(run: Path, spec: Specification, document: Document, targets: Path, pending: Path) -> Inputs:
    values = read_values(run / "spec" / "values.csv", spec)
    outcomes = judge_rows(spec, values)
    compare_table(outcomes, read_table(run / "spec" / "table.md"), run / "spec" / "table.md")
    report = read_report(run / "report.json")
    typical = spec.typical
    try:
        low, high = ramp.read_window(str(targets))
    except ramp.RampError as error:
        raise DatasheetError(str(error)) from None
    return Inputs(spec, values, outcomes, report, read_pending(pending), document, read_ports(document, spec),
                  conditions(document, spec, targets), ratings(document, spec, outcomes),
                  ramp_plot(run / "spec" / "ramp" / typical.name / "ramp.txt", low, high, outcomes, typical.name),
                  noise_plot(run / "spec" / "noise" / typical.name, typical.temp, high, outcomes, typical.name),
                  delay_plot(run / "spec" / "delay" / typical.name / "delay.txt", low, high, outcomes, typical.name))


def typical_rows(inputs: Inputs) -> list[list[str]]:
    """One line for each figure and at point with a nominal value at tt, named by the first row that holds the
    figure there; a figure that no corner bears on, such as the area, is given as it is."""
    typical = inputs.spec.typical.name
    groups: dict[tuple, list[Outcome]] = {}
    for outcome in inputs.outcomes:
        groups.setdefault((outcome.row.figure, outcome.row.at), []).append(outcome)
    found = []
    for (figure, _), members in groups.items():
        holders = [outcome for outcome in members if any(
            (value.corner == typical and value.sample == 0) or value.corner == judge.EVERY_CORNER
            for value in outcome.values)]
        if not holders:
            continue
        row = holders[0].row
        nominal_values = [value.value for value in holders[0].values if value.sample == 0]
        at_tt = [value.value for value in holders[0].values
                 if value.corner in (typical, judge.EVERY_CORNER) and value.sample == 0]
        worst = min(at_tt, key=lambda value: judge.margin(row, value))
        found.append([escape(members[0].about), literal(figure), number(worst), number(min(nominal_values)),
                      number(max(nominal_values)), escape(row.unit)])
    return found


def limit_rows(outcomes: list[Outcome]) -> list[list[str]]:
    return [[literal(outcome.row.name), escape(outcome.about), limit_text(outcome.row), escape(outcome.row.unit),
             number(outcome.result.value) if outcome.result.value is not None else "none",
             escape(outcome.where), number(outcome.result.margin) if outcome.result.margin is not None else "none",
             outcome.status] for outcome in outcomes]


def render(inputs: Inputs, label: str, commit: str, plots: str) -> str:
    spec, outcomes = inputs.spec, inputs.outcomes
    typical = spec.typical
    cite = f"*{inputs.document.title}*"
    failing = [outcome for outcome in outcomes if outcome.failing]
    lines = [f".. Written by {SCRIPT} from {label} at commit {commit}.",
             "   Any edit is lost when the script runs again on a new run.", ""]
    title = "Voltage-to-time cell datasheet"
    lines += [title, "=" * len(title), ""]
    netlists = sorted({value.netlist for value in inputs.values})
    extracted = {"rc": "R/C-extracted", "c": "C-extracted"}.get(spec.parasitics, "extracted")
    source = (f"the {extracted} layout of the cell" if netlists == ["layout"]
              else "the netlists " + ", ".join(literal(name) for name in netlists))
    lines += prose(f"This datasheet is written by {literal(SCRIPT)} from the output of {escape(label)} at commit "
                   f"{commit}, and is written again for each new run. Every value, table and figure below comes from that run, "
                   f"whose verdict was SIGNOFF {inputs.report.verdict}. Its values come from {source}.")

    # function and ports
    lines += heading("Function")
    for paragraph in inputs.document.opening + inputs.document.section("Operation")[:1]:
        lines += [paragraph, ""]
    lines += prose(f"The text above and the ports below are those of {cite}, its opening and the sections "
                   f"Operation and Ports.")
    header, rows = inputs.ports
    lines += table(header, rows)

    # typical figures
    lines += heading("Typical figures")
    lines += prose(f"The values at {typical.name}, the nominal run without mismatch at {volts(typical.vdd)} and "
                   f"{typical.temp:g} C, with the least and greatest of the nominal runs over the "
                   f"{len(spec.corners)} corners. A figure printed more than once in a run, such as the VCE of each "
                   f"state of the vce testbench, gives its worst value at {typical.name}.")
    lines += table(["Quantity", "Figure", f"At {typical.name}", "Least", "Greatest", "Unit"], typical_rows(inputs))

    # guaranteed limits
    lines += heading("Guaranteed limits")
    lines += prose(f"Every row of the specification, judged over the corners and mismatch samples that it holds. "
                   f"The worst value is the one with the least margin, so the order of the values never changes it. "
                   f"The margin is in the row's unit and is positive when the row is met. A stretch row gates "
                   f"nothing. Of the {len(outcomes)} rows, {len(outcomes) - len(failing)} are met and "
                   f"{len(failing)} fail"
                   f"{': ' + ', '.join(literal(outcome.row.name) for outcome in failing) if failing else ''}.")
    header = ["Row", "Holds", "Limit", "Unit", "Worst", "Where", "Margin", "Status"]
    lines += prose(f"The locked rows of the specification, from {spec.limits_path}.")
    lines += table(header, limit_rows([outcome for outcome in outcomes if outcome.locked]))
    lines += prose(f"The project's own rows, from {spec.rows_path}: the same figures at every corner, and the "
                   f"findings of the design reviews.")
    lines += table(header, limit_rows([outcome for outcome in outcomes if not outcome.locked]))

    # operating conditions
    lines += heading("Operating conditions")
    lines += table(["Condition", "Value", "Source"], inputs.conditions)
    lines += prose(f"The corners, in the order of {spec.limits_path}.")
    lines += table(["Corner", "Process", "VDD", "Temperature", "Resistors", "Capacitors", "HBTs"],
                   [[corner.name, corner.process, volts(corner.vdd), f"{corner.temp:g} C", corner.res, corner.cap,
                     corner.hbt] for corner in spec.corners])

    # HBT safe operation
    lines += heading("HBT safe operation")
    lines += prose("The kit's smallest breakdown voltages of the HBTs against the largest VCE and reverse VBE of "
                   "any HBT in the run, over every corner and sample of the rows that hold them.")
    lines += table(["Quantity", "Kit", "Given in", "Worst", "Where", "Headroom", "Rows"], inputs.ratings)

    # plots
    lines += heading("Plots")
    lines += prose(f"Every plot comes from the run named at the top, at {typical.name}, and names it in its top "
                   f"line.")
    plot = inputs.ramp
    lines += figure_block(f"{plots}/ramp.png",
                          f"RAMP at {typical.name} from the ramp testbench's waveform, and its error from the "
                          f"least-squares line over A = {plot.low:g} V to B = {plot.high:g} V. The largest error is "
                          f"{plot.error_pct:.4f} % of the swing, against the testbench's {plot.bench_pct:.4f} %.")
    item = inputs.noise.figures
    lines += figure_block(f"{plots}/noise.png",
                          f"Input-referred noise at the crossing at B = {inputs.noise.level:g} V at {typical.name}, "
                          f"from the noise testbench's spectra weighted as its driver weights them. The comparator "
                          f"gives {item.comparator * 1e3:.3f} mV, the ramp source {item.ramp * 1e3:.3f} mV and kT/C "
                          f"{item.ktc * 1e3:.3f} mV, {item.total * 1e3:.3f} mV in all. The run printed "
                          f"{inputs.noise.total:g} mV at its worst crossing.")
    lines += figure_block(f"{plots}/delay.png",
                          f"Delay from RAMP passing VIN to OUT rising, against VIN at {typical.name}, from the delay "
                          f"testbench's waveform, and the error of RST-to-OUT from its best-fit line as a voltage.")
    lines += figure_block(f"{plots}/rows_corners.png",
                          "Each row without mismatch samples at each corner, against its limit (dashed). A value "
                          "past the limit is red.")
    if any(outcome.row.samples for outcome in outcomes):
        lines += figure_block(f"{plots}/rows_samples.png",
                              "Each row with mismatch samples over its samples, against its limit (dashed). A value "
                              "past the limit is red.")

    # open rows and parts
    lines += heading("Open rows and parts")
    if failing:
        lines += prose("These rows fail in the run: " +
                       ", ".join(literal(outcome.row.name) for outcome in failing) + ".")
    else:
        lines += prose("No row of the specification fails in the run.")
    lines += prose("The run's checks, from its report, with the items that did not pass.")
    lines += table(["Check", "Status", "Items not passed"],
                   [[name, status, ", ".join(literal(item) for item in items)]
                    for name, status, items in inputs.report.checks])
    lines += prose("Every part of the specification that is not built or not met yet stands in the project's "
                   "pending list, one line each, as below.")
    lines += table(["Item", "What is open"], [[literal(key), escape(reason)] for key, reason in inputs.pending])
    return "\n".join(lines).rstrip() + "\n"


def write(run: Path, commit: str, label: str, out: Path, limits: Path = LIMITS, rows: Path = ROWS,
          doc: Path = DOC, pending: Path = PENDING, targets: Path = TARGETS) -> list[Path]:
    """Read and check everything, then write the plots and the datasheet; returns the files written."""
    if not re.fullmatch(r"[0-9a-f]{7,40}", commit):
        raise DatasheetError(f"commit {commit!r} is not a hash")
    spec = read_specification(limits, rows)
    inputs = gather(run, spec, read_document(doc), targets, pending)
    folder = out.parent / out.stem
    text = render(inputs, label, commit, out.stem)

    # plots, each with the run named in its top line
    folder.mkdir(parents=True, exist_ok=True)
    stamp = f"{label}, commit {commit}"
    typical = spec.typical.name
    written = []
    with rc_context(STYLE):
        draw_ramp(inputs.ramp, stamp, typical, folder / "ramp.png")
        draw_noise(inputs.noise, stamp, typical, folder / "noise.png")
        draw_delay(inputs.delay, stamp, typical, folder / "delay.png")
        written += [folder / "ramp.png", folder / "noise.png", folder / "delay.png"]
        for name, chosen in (("rows_corners", [outcome for outcome in inputs.outcomes if not outcome.row.samples]),
                             ("rows_samples", [outcome for outcome in inputs.outcomes if outcome.row.samples])):
            if chosen:
                draw_rows(chosen, spec, stamp, folder / f"{name}.png")
                written.append(folder / f"{name}.png")
    out.write_text(text)
    return [out, *written]


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m boats.views.datasheet",
                                     description="Writes the cell's datasheet and its plots from a sign-off run.")
    parser.add_argument("--run", type=Path, default=RUN, help=f"the run's folder (default {RUN})")
    parser.add_argument("--commit", required=True, help="the commit the run was made at")
    parser.add_argument("--run-label", help=f"the run as the datasheet names it, such as '{COMMAND} in .ci/run' "
                                            f"(default '{COMMAND} into' the folder)")
    parser.add_argument("--out", type=Path, default=OUT, help=f"the datasheet (default {OUT}); plots go into the "
                                                              "folder of its name beside it")
    parser.add_argument("--limits", type=Path, default=LIMITS, help=f"locked limits (default {LIMITS})")
    parser.add_argument("--rows", type=Path, default=ROWS, help=f"the project's rows and cell (default {ROWS})")
    parser.add_argument("--doc", type=Path, default=DOC, help=f"the cell's document (default {DOC})")
    parser.add_argument("--pending", type=Path, default=PENDING, help=f"open items (default {PENDING})")
    parser.add_argument("--targets", type=Path, default=TARGETS, help=f"the design targets (default {TARGETS})")
    args = parser.parse_args(argv)
    label = args.run_label or f"{COMMAND} into {args.run}"
    try:
        written = write(args.run, args.commit, label, args.out, args.limits, args.rows, args.doc, args.pending,
                        args.targets)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
