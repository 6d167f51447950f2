from __future__ import annotations

import csv
import itertools
import math
import re
from dataclasses import dataclass
from pathlib import Path
from typing import Iterable, Mapping

from boats.spec import LIMITS, Corner, Row, read_limits, read_rows

ROWS = Path("signoff") / "vtc.toml"
HEADER = ("corner", "sample", "at", "figure", "value")
EVERY_CORNER = "-"
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
CONDITION = re.compile(r"([A-Za-z_]\w*)=(\S+)")
FIGURE = re.compile(r"[^\s,]+")

Conditions = tuple[tuple[str, float], ...]


class JudgeError(Exception):
    """One line that names the file and line, or the record, at fault."""


@dataclass(frozen=True)
class Record:
    corner: str
    sample: int
    at: Conditions
    figure: str
    value: float


@dataclass(frozen=True)
class Point:
    corner: str
    sample: int
    at: Conditions
    at_text: str

    @property
    def where(self) -> str:
        words = [self.corner, f"sample {self.sample}" if self.sample else "", self.at_text]
        return " ".join(word for word in words if word)


@dataclass(frozen=True)
class Result:
    name: str
    figure: str
    verdict: str
    where: str | None
    value: float | None
    margin: float | None
    limit: str
    unit: str
    stretch: bool
    reason: str

    @property
    def gating(self) -> bool:
        return not self.stretch


@dataclass(frozen=True)
class Judgement:
    results: tuple[Result, ...]

    @property
    def met(self) -> bool:
        return not self.failing

    @property
    def failing(self) -> tuple[Result, ...]:
        return tuple(result for result in self.results if result.gating and result.verdict != "met")

    def result(self, name: str) -> Result:
        for result in self.results:
            if result.name == name:
                return result
        raise KeyError(name)


# at conditions
def conditions(at: Mapping[str, float] | str) -> Conditions:
    """Conditions sorted by name, from a mapping or from text such as 'temp=-40 vdd=3.3'."""
    if isinstance(at, str):
        pairs = {}
        for word in at.split():
            match = CONDITION.fullmatch(word)
            if not match or not NUMBER.fullmatch(match[2]) or not math.isfinite(float(match[2])):
                raise ValueError(f"at {at!r}: {word!r} is not name=number")
            if match[1] in pairs:
                raise ValueError(f"at {at!r}: {match[1]} is given twice")
            pairs[match[1]] = float(match[2])
        at = pairs
    for key, value in at.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"at {key} = {value!r} is not a finite number")
    return tuple(sorted((key, float(value)) for key, value in at.items()))


def record(corner: str, figure: str, value: float, sample: int = 0, at: Mapping[str, float] | str = "") -> Record:
    return Record(corner, sample, conditions(at), figure, value)


# rows
def limit_text(row: Row) -> str:
    if row.low is not None and row.high is not None:
        text = f"= {row.low:g}" if row.low == row.high else f"{row.low:g} to {row.high:g}"
    elif row.high is not None:
        text = f"<= {row.high:g}"
    else:
        text = f">= {row.low:g}"
    return f"{text} {row.unit}".rstrip()


def margin(row: Row, value: float) -> float:
    margins = []
    if row.high is not None:
        margins.append(row.high - value)
    if row.low is not None:
        margins.append(value - row.low)
    return min(margins)


def typical(row: Row, corners: Iterable[Corner]) -> str:
    names = [corner.name for corner in corners if corner.process == "tt"]
    if len(names) != 1:
        raise JudgeError(f"row {row.name} has samples and no corners, so it needs one corner with process tt, "
                         f"not {len(names)}")
    return names[0]


def points(row: Row, corners: tuple[Corner, ...]) -> list[Point]:
    """Every corner, sample and at point that the row needs, in the spec's corner order, then sample, then at."""
    if row.corners:
        names = list(row.corners)
    elif row.samples:
        names = [typical(row, corners)]
    else:
        names = [corner.name for corner in corners]
    samples = range(1, row.samples + 1) if row.samples else [0]
    keys = [key for key, _ in row.at]
    combinations = list(itertools.product(*(values for _, values in row.at)))
    found = []
    for name, sample, values in itertools.product(names, samples, combinations):
        text = " ".join(f"{key}={value:g}" for key, value in zip(keys, values))
        found.append(Point(name, sample, tuple(sorted(zip(keys, values))), text))
    return found


def spans(numbers: list[int]) -> str:
    groups = []
    for _, run in itertools.groupby(enumerate(numbers), lambda pair: pair[1] - pair[0]):
        run = [number for _, number in run]
        groups.append(f"{run[0]}" if len(run) == 1 else f"{run[0]}-{run[-1]}")
    return ", ".join(groups)


def missing_text(missing: list[Point]) -> str:
    parts = []
    for (corner, text), group in itertools.groupby(missing, lambda point: (point.corner, point.at_text)):
        samples = [point.sample for point in group]
        words = [corner]
        if samples != [0]:
            words.append(f"sample{'s' if len(samples) > 1 else ''} {spans(samples)}")
        if text:
            words.append(text)
        parts.append(" ".join(words))
    return "; ".join(parts)


def judge_row(row: Row, corners: tuple[Corner, ...], values: dict, everywhere: dict, recorded: set[str]) -> Result:
    missing = []
    worst = None
    for order, point in enumerate(points(row, corners)):
        here = [(value, point.where) for value in values.get((row.figure, point.corner, point.sample, point.at), [])]
        here += [(value, EVERY_CORNER) for value in everywhere.get(row.figure, [])]
        if not here:
            missing.append(point)
        for value, where in here:
            # the value breaks a tie between equal margins of a two-sided row, so record order never matters
            key = (margin(row, value), order, value)
            if worst is None or key < worst[0]:
                worst = (key, where, value)

    common = dict(name=row.name, figure=row.figure, limit=limit_text(row), unit=row.unit, stretch=row.stretch)
    if row.figure not in recorded:
        return Result(verdict="missing", where=None, value=None, margin=None,
                      reason=f"figure {row.figure} is not recorded", **common)
    if missing or worst is None:
        return Result(verdict="missing", where=None, value=None, margin=None,
                      reason=f"no {row.figure} at {missing_text(missing)}", **common)
    (least, _, _), where, value = worst
    verdict = "met" if least >= 0 else "failed"
    return Result(verdict=verdict, where=where, value=value, margin=least, reason="", **common)


def judge(rows: Iterable[Row], corners: Iterable[Corner], records: Iterable[Record]) -> Judgement:
    rows, corners = tuple(rows), tuple(corners)
    names = {corner.name for corner in corners}
    seen = set()
    for row in rows:
        if row.name in seen:
            raise JudgeError(f"row {row.name} is given twice")
        seen.add(row.name)

    # records by figure and point
    values, everywhere, recorded = {}, {}, set()
    for item in records:
        check(item, names)
        recorded.add(item.figure)
        if item.corner == EVERY_CORNER:
            everywhere.setdefault(item.figure, []).append(item.value)
        else:
            values.setdefault((item.figure, item.corner, item.sample, item.at), []).append(item.value)

    return Judgement(tuple(judge_row(row, corners, values, everywhere, recorded) for row in rows))


def check(item: Record, names: set[str]) -> None:
    if item.corner != EVERY_CORNER and item.corner not in names:
        raise JudgeError(f"{item}: unknown corner {item.corner!r} (corners: {', '.join(sorted(names))})")
    if isinstance(item.sample, bool) or not isinstance(item.sample, int) or item.sample < 0:
        raise JudgeError(f"{item}: sample {item.sample!r} is not 0 or a sample number")
    if item.corner == EVERY_CORNER and (item.sample or item.at):
        raise JudgeError(f"{item}: a corner-free figure has sample 0 and no at")
    if isinstance(item.value, bool) or not isinstance(item.value, (int, float)) or not math.isfinite(item.value):
        raise JudgeError(f"{item}: value {item.value!r} is not a finite number")
    if not FIGURE.fullmatch(item.figure):
        raise JudgeError(f"{item}: figure {item.figure!r} is not a name")


# figures file
def read_figures(path: Path | str, corners: Iterable[Corner]) -> tuple[Record, ...]:
    try:
        lines = Path(path).read_text(encoding="utf-8").splitlines()
    except FileNotFoundError:
        raise JudgeError(f"{path}: file not found") from None
    except UnicodeDecodeError as error:
        raise JudgeError(f"{path}: not UTF-8 text: {error.reason}") from None
    except OSError as error:
        raise JudgeError(f"{path}: cannot read: {error.strerror or error}") from None

    names = {corner.name for corner in corners}
    records = []
    header = False
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = next(csv.reader([line]))
        if not header:
            if tuple(field.strip() for field in fields) != HEADER:
                raise JudgeError(f"{path}:{number}: header is not {','.join(HEADER)}")
            header = True
            continue
        records.append(parse(path, number, fields, names))
    if not header:
        raise JudgeError(f"{path}: no header {','.join(HEADER)}")
    return tuple(records)


def parse(path: Path | str, number: int, fields: list[str], names: set[str]) -> Record:
    where = f"{path}:{number}"
    if len(fields) != len(HEADER):
        raise JudgeError(f"{where}: {len(fields)} fields, not {len(HEADER)} ({','.join(HEADER)})")
    corner, sample, at, figure, value = (field.strip() for field in fields)
    if corner != EVERY_CORNER and corner not in names:
        raise JudgeError(f"{where}: unknown corner {corner!r} (corners: {', '.join(sorted(names))}, or -)")
    if not re.fullmatch(r"\d+", sample):
        raise JudgeError(f"{where}: sample {sample!r} is not 0 or a sample number")
    try:
        at = conditions(at)
    except ValueError as error:
        raise JudgeError(f"{where}: {error}") from None
    if corner == EVERY_CORNER and (int(sample) or at):
        raise JudgeError(f"{where}: a corner-free figure has sample 0 and no at")
    if not FIGURE.fullmatch(figure):
        raise JudgeError(f"{where}: figure {figure!r} is not a name")
    if not NUMBER.fullmatch(value) or not math.isfinite(float(value)):
        raise JudgeError(f"{where}: value {value!r} of {figure} is not a finite number")
    return Record(corner, int(sample), at, figure, float(value))


def judge_files(figures: Path | str, limits: Path | str = LIMITS, rows: Path | str | None = ROWS) -> Judgement:
    _, corners, limit_rows = read_limits(Path(limits))
    project_rows = read_rows(rows, corners) if rows is not None else ()
    return judge(limit_rows + project_rows, corners, read_figures(figures, corners))
