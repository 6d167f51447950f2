from __future__ import annotations

import math
import os
from pathlib import Path

import numpy


class WaveError(Exception):
    """One line naming the file at fault."""


def number(path: Path | str, text: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise WaveError(f"{path}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise WaveError(f"{path}: {text} is not finite")
    return value


def read_table(path: Path, names: tuple[str, ...], *, vecnames: bool | None = True, singlescale: bool = True,
               rising: bool = False) -> dict[str, numpy.ndarray]:
    """Columns of a wrdata file, the scale first, as ngspice writes them with its options wr_vecnames and
    wr_singlescale set or unset.

    With vecnames None a first line of numbers is read as data. Without singlescale every vector has the scale
    before it, and the copies must agree. With rising the scale must rise from row to row.
    """
    try:
        text = Path(path).read_text()
    except UnicodeDecodeError:
        raise WaveError(f"{path}: not a text file") from None
    except OSError:
        raise WaveError(f"{path}: the bench wrote no such file") from None
    lines = [(line_number, line) for line_number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise WaveError(f"{path}: empty file")
    width = len(names) + 1 if singlescale else 2 * len(names)

    # header
    header = [word.lower() for word in lines[0][1].split()]
    wanted = [name.lower() for name in names]
    if vecnames or (vecnames is None and not all(_is_number(word) for word in header)):
        vectors = header[1:] if singlescale else header[1::2]
        scales = header[:1] if singlescale else header[0::2]
        if vectors != wanted or len(header) != width or len(set(scales)) != 1:
            raise WaveError(f"{path}: columns {' '.join(header)}, not the scale and {' '.join(wanted)}")
        scale_name, lines = header[0], lines[1:]
    else:
        scale_name = "the scale"

    # rows
    rows = []
    for line_number, line in lines:
        words = line.split()
        if len(words) != width:
            raise WaveError(f"{path}:{line_number}: garbled line {line!r}")
        rows.append([number(f"{path}:{line_number}", word) for word in words])
    if len(rows) < 2:
        raise WaveError(f"{path}: fewer than 2 rows")
    columns = numpy.array(rows).T

    # one scale
    scale = columns[0]
    if not singlescale:
        differing = numpy.flatnonzero(numpy.any(columns[0::2] != scale, axis=0))
        if differing.size:
            raise WaveError(f"{path}:{lines[differing[0]][0]}: the scale columns differ")
        columns = numpy.vstack([scale, columns[1::2]])
    if rising:
        falling = numpy.flatnonzero(numpy.diff(scale) <= 0)
        if falling.size:
            raise WaveError(f"{path}:{lines[falling[0] + 1][0]}: {scale_name} does not rise from row to row")
    return {"scale": scale, **dict(zip(names, columns[1:]))}


def _is_number(text: str) -> bool:
    try:
        float(text)
    except ValueError:
        return False
    return True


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
