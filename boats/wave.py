from __future__ import annotations

import math
import os
from pathlib import Path

import numpy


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


def crossings(times: numpy.ndarray, values: numpy.ndarray, level: float, rising: bool) -> numpy.ndarray:
    """Times where values pass level in one sense, interpolated within the step.

    A sample on the level counts as past it, so a crossing is found once.
    """
    above = values >= level if rising else values <= level
    steps = numpy.flatnonzero(~above[:-1] & above[1:])
    start, end = values[steps], values[steps + 1]
    return times[steps] + (level - start) * (times[steps + 1] - times[steps]) / (end - start)


def bench_file(given: str | None, name: str) -> Path:
    """The file that a post script reads: the one given, or the bench's own in signoff's run folder."""
    if given is not None:
        return Path(given)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WaveError("no wave file given and SIGNOFF_DIR is not set")
    return Path(folder) / name


def print_figures(figures: dict[str, float]) -> None:
    for name, value in figures.items():
        print(f"{name} = {value:.9g}")
