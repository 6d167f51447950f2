from __future__ import annotations

import argparse
import math
import os
import random
import re
import shutil
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

from boats.spec import Corner, SpecError, read_spec

KIT = "ihp-sg13g2"
CANDIDATE = Path(__file__).with_name("candidate.sp")
BLOCKS = (("vtc_ramp", "ramp"), ("vtc_comparator", "comparator"))
SIZED_KEYS = ("w", "l", "m", "ng", "b")
SIZED = {**{model: SIZED_KEYS for model in ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos", "rppd",
                                             "rhigh", "cap_cmim", "dpantenna")},
         "npn13g2": ("nx",)}
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?", re.I)
MARK = "@@boats"

# a process is stopped after this guard; its candidate is failed, never passed
GUARD_START_S = 300
GUARD_CANDIDATE_S = 600

# lines of ngspice output that make a candidate's figures worthless
ERROR = re.compile(r"(?i)^\s*(error|fatal)\b|failed!|no such command|aborted|timestep too small|is not available|"
                   r"undefined parameter|unable to|not found|cannot|can't find|singular matrix|interrupted|"
                   r"too (few|many) parameters|unknown (parameter|device|model|subckt)|, ignored|"
                   r"no such file or directory")
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
ASSIGNMENT = re.compile(r"(?<=\s)([A-Za-z_]\w*)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s{}']+)")


class RunnerError(Exception):
    """One line naming the input at fault."""


@dataclass(frozen=True)
class Cell:
    """The cell's netlist with every kit device size as a parameter, and the drawn sizes as defaults."""
    text: str
    defaults: dict[str, float]


@dataclass(frozen=True)
class Bench:
    """A testbench split into deck lines and control lines, with the figures each candidate must print."""
    title: str
    deck: tuple[str, ...]
    control: tuple[str, ...]
    parameters: dict[str, float | None]
    figures: tuple[str, ...]
    altered: tuple[str, ...] = ()


@dataclass(frozen=True)
class Result:
    corner: str
    index: int
    figures: dict[str, float] = field(default_factory=dict)
    reason: str = ""
    folder: Path | None = None

    @property
    def passed(self) -> bool:
        return not self.reason


def pdk_root() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def environment() -> dict[str, str]:
    return dict(os.environ, PDK_ROOT=str(pdk_root()), PDK=KIT)


def spice_folder(folder: Path) -> None:
    """A run folder with the kit's .spiceinit in it, for a deck beside it; fails where the kit or ngspice is missing."""
    init = pdk_root() / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not init.is_file():
        raise RunnerError(f"{init}: the kit's .spiceinit is missing")
    if shutil.which("ngspice") is None:
        raise RunnerError("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(init, folder / ".spiceinit")


def corner_libraries(corner: Corner) -> list[str]:
    models = pdk_root() / KIT / "libs.tech" / "ngspice" / "models"
    diode = {"ss": "dio_ss", "ff": "dio_ff"}.get(corner.process, "dio_tt")
    sections = [("cornerMOSlv.lib", f"mos_{corner.process}"), ("cornerMOShv.lib", f"mos_{corner.process}"),
                ("cornerRES.lib", f"res_{corner.res}"), ("cornerCAP.lib", f"cap_{corner.cap}"),
                ("cornerHBT.lib", f"hbt_{corner.hbt}"), ("cornerDIO.lib", diode)]
    return [f".lib {models / library} {section}" for library, section in sections]


def corner_header(corner: Corner) -> list[str]:
    return corner_libraries(corner) + [f".temp {corner.temp:g}", f".param vdd={corner.vdd:.12g}"]


def spice_number(text: str) -> float:
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(text)
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def joined(text: str) -> list[str]:
    lines: list[str] = []
    for line in text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parametrise(netlist: str) -> Cell:
    lines = joined(netlist)
    defaults: dict[str, float] = {}
    for block, prefix in BLOCKS:
        starts = [index for index, line in enumerate(lines)
                  if [word.lower() for word in line.split()[:2]] == [".subckt", block]]
        if len(starts) != 1:
            raise RunnerError(f"the netlist holds {len(starts)} .subckt {block}, not one")
        start = starts[0]
        end = next((index for index in range(start + 1, len(lines)) if lines[index].lower().startswith(".ends")),
                   None)
        if end is None:
            raise RunnerError(f".subckt {block} has no .ends")

        declarations = []
        for index in range(start + 1, end):
            tokens = lines[index].split()
            if not tokens or not tokens[0].lower().startswith("x"):
                continue

            # model is the word before the first key=value
            keyed = [position for position, token in enumerate(tokens) if "=" in token]
            model = tokens[keyed[0] - 1] if keyed else tokens[-1]
            device = tokens[0][1:].lower()
            if model.lower() not in SIZED:
                raise RunnerError(f"{block}: {tokens[0]} is a {model}, which is no kit device the runner sizes")

            values = []
            for position in keyed:
                key, _, text = tokens[position].partition("=")
                if key.lower() not in SIZED[model.lower()]:
                    continue
                name = f"{prefix}_{device}_{key.lower()}"
                if name in defaults:
                    raise RunnerError(f"{block}: parameter {name} comes from two devices")
                try:
                    defaults[name] = spice_number(text)
                except ValueError:
                    raise RunnerError(f"{block}: {tokens[0]} {key}={text} is not a number") from None
                tokens[position] = f"{key}={{{name}}}"
                values.append(f"{name}={defaults[name]:.12g}")
            lines[index] = " ".join(tokens)
            if values:
                declarations.append(".param " + " ".join(values))
        lines[start:start] = declarations
    return Cell("\n".join(lines), defaults)


def read_bench(text: str, figures: tuple[str, ...] | None = None) -> Bench:
    lines = [line.rstrip() for line in joined(text)]
    title = lines[0].lstrip("* ").strip() if lines and lines[0].startswith("*") else "bench"
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or not starts[0] < ends[0]:
        raise RunnerError(f"bench {title!r}: needs exactly one .control block, found {len(starts)} .control "
                          f"and {len(ends)} .endc")
    control = tuple(line.strip() for line in lines[starts[0] + 1:ends[0]]
                    if line.strip() and not line.strip().startswith("*"))
    altered = []
    for line in control:
        word = line.split()[0].lower()
        if word in ("quit", "exit", "source", "run", "cd"):
            raise RunnerError(f"bench {title!r}: control line {line!r} would upset the runner's loop")
        if word == "alterparam":
            match = re.fullmatch(r"alterparam\s+([A-Za-z_]\w*)\s*=\s*\S+", line, re.I)
            if not match:
                raise RunnerError(f"bench {title!r}: control line {line!r} is not alterparam NAME=VALUE")
            altered.append(match.group(1).lower())

    # The corner sets vdd, and the last .param of a name wins, so the bench's own default is taken out.
    deck = []
    parameters: dict[str, float | None] = {}
    for line in lines[1:starts[0]] + lines[ends[0] + 1:]:
        if line.strip().lower() == ".end":
            continue
        if line.lower().startswith(".param"):
            line = ASSIGNMENT.sub(lambda match: "" if match.group(1).lower() == "vdd" else match.group(0), line)
            line = re.sub(r"\s+", " ", line).strip()
            for name, value in ASSIGNMENT.findall(line):
                try:
                    parameters[name.lower()] = spice_number(value)
                except ValueError:
                    parameters[name.lower()] = None
            if line.lower() == ".param":
                continue
        deck.append(line)

    # figures are the names of measures and of single-value prints
    if figures is None:
        found = []
        for line in control:
            words = line.split()
            if words[0].lower() in ("meas", "measure") and len(words) > 2:
                found.append(words[2].lower())
            elif words[0].lower() == "print":
                found += [word.lower() for word in words[1:] if re.fullmatch(r"[A-Za-z_]\w*", word)]
        figures = tuple(dict.fromkeys(found))
    if not figures:
        raise RunnerError(f"bench {title!r}: prints no figure")
    for name in altered:
        if name not in parameters:
            raise RunnerError(f"bench {title!r}: alterparam {name} is no parameter of the bench's own")
        if parameters[name] is None:
            raise RunnerError(f"bench {title!r}: the default of {name}, which the bench alters, is no number to "
                              "return to")
    return Bench(title, tuple(deck), control, parameters, tuple(name.lower() for name in figures),
                 tuple(dict.fromkeys(altered)))


def _check(candidates: list[dict[str, float]], cell: Cell, bench: Bench) -> None:
    clash = sorted(set(bench.parameters) & set(cell.defaults))
    if clash:
        raise RunnerError(f"bench {bench.title!r}: redefines the cell parameter {clash[0]}")
    defaults = {**cell.defaults, **bench.parameters}
    for index, candidate in enumerate(candidates):
        for name, value in candidate.items():
            if name.lower() not in defaults:
                raise RunnerError(f"candidate {index}: unknown parameter {name}")
            if defaults[name.lower()] is None:
                raise RunnerError(f"candidate {index}: the bench's default of {name} is no number to return to")
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise RunnerError(f"candidate {index}: {name} = {value!r} is not a finite number")


def _assigned(lines: list[str], values: dict[str, float]) -> list[str]:
    def value(match: re.Match) -> str:
        name = match.group(1).lower()
        return f"{match.group(1)}={values[name]:.12g}" if name in values else match.group(0)
    return [ASSIGNMENT.sub(value, line) if line.lower().startswith(".param") else line for line in lines]


def candidate_folder(index: int) -> str:
    return f"candidate_{index:04d}"


def deck(bench: Bench, cell: Cell, corner: Corner, candidates: list[tuple[int, dict[str, float]]]) -> str:
    # alterparam holds until it is given again, so every candidate sets each name that any candidate here changes,
    # and each name that the bench's own control lines change
    defaults = {**cell.defaults, **bench.parameters}
    touched = list(dict.fromkeys([name.lower() for _, candidate in candidates for name in candidate] +
                                 list(bench.altered)))
    settings = [{name: {key.lower(): value for key, value in candidate.items()}.get(name, defaults[name])
                 for name in touched} for _, candidate in candidates]

    # the first candidate's values are the defaults, so it needs no reset
    lines = [f"* {bench.title} at {corner.name}",
             # nothing in these decks draws random numbers, but a seed keeps any that do repeatable
             ".option seed=1",
             *corner_header(corner), *_assigned(cell.text.split("\n"), settings[0]),
             *_assigned(list(bench.deck), settings[0]),
             ".control", "set num_threads=1", "set numdgt=10"]
    for order, ((index, _), values) in enumerate(zip(candidates, settings)):
        lines.append(f"echo {MARK} begin {index}")
        if order:
            lines += [f"alterparam {name}={value:.12g}" for name, value in values.items()]
            lines.append("reset")
        # files that the bench writes land in the candidate's own folder
        lines += [f"cd {candidate_folder(index)}", *bench.control, "destroy all", "cd ..",
                  f"echo {MARK} end {index}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def _figures(lines: list[str], figures: tuple[str, ...]) -> tuple[dict[str, float], str]:
    errors = [line.strip() for line in lines if ERROR.search(line)]
    if errors:
        return {}, f"ngspice: {errors[0][:200]}"
    # a bench may print other values many times, but each figure once
    printed: dict[str, str] = {}
    for line in lines:
        match = VALUE.match(line)
        if not match:
            continue
        name = match.group(1).lower()
        if name in printed and name in figures:
            return {}, f"{name} printed twice"
        printed[name] = match.group(2)
    found = {}
    for name in figures:
        if name not in printed:
            return {}, f"no {name} printed"
        try:
            found[name] = float(printed[name])
        except ValueError:
            return {}, f"{name} = {printed[name]} is not a number"
        if not math.isfinite(found[name]):
            return {}, f"{name} = {printed[name]} is not finite"
    return found, ""


def parse(output: str, indices: list[int], figures: tuple[str, ...], corner: str,
          stop: str | None) -> tuple[dict[int, Result], list[int]]:
    """The results of the candidates that the output covers, and the candidates still to run.

    stop is None when ngspice ended with exit code 0, else what ended it.
    """
    ended = stop or "exit code 0"
    results: dict[int, Result] = {}
    preamble: list[str] = []
    block: list[str] | None = None
    position = 0
    garbled = None
    for line in output.split("\n"):
        words = line.split()
        if words[:1] == [MARK]:
            following = str(indices[position]) if position < len(indices) else None
            if words[1:] == ["begin", following] and block is None:
                block = []
            elif words[1:] == ["end", following] and block is not None:
                results[indices[position]] = Result(corner, indices[position], *_figures(block, figures))
                block = None
                position += 1
            else:
                garbled = line.strip()
                break
        elif block is not None:
            block.append(line)
        elif not results:
            preamble.append(line)

    # a broken deck fails every candidate, even where ngspice ran on without the broken line
    errors = [line.strip() for line in preamble if ERROR.search(line)]
    if errors:
        return {index: Result(corner, index, reason=f"ngspice: {errors[0][:200]}") for index in indices}, []
    if not results and block is None and garbled is None:
        return {index: Result(corner, index, reason=f"ngspice ran no candidate ({ended})") for index in indices}, []

    # the candidate where the output broke off fails, and the rest run again
    if position < len(indices) and (garbled is not None or block is not None):
        reason = f"garbled output {garbled[:100]!r}" if garbled else f"ngspice stopped inside this candidate ({ended})"
        results[indices[position]] = Result(corner, indices[position], reason=reason)
    elif position == len(indices) and (stop or garbled):
        reason = f"garbled output {garbled[:100]!r}" if garbled else f"ngspice ended badly ({ended})"
        for index in indices:
            if results[index].passed:
                results[index] = Result(corner, index, reason=f"{reason} after the last candidate")
    return results, [index for index in indices if index not in results]


def _process(bench: Bench, cell: Cell, corner: Corner, candidates: list[dict[str, float]], indices: list[int],
             folder: Path, program: str, guard_s: float | None) -> dict[int, Result]:
    results: dict[int, Result] = {}
    init = pdk_root() / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not init.is_file():
        raise RunnerError(f"{init}: the kit's .spiceinit is missing")
    for tool in ("stdbuf", program):
        if shutil.which(tool) is None:
            raise RunnerError(f"{tool} is not on PATH")

    # one folder per process; a crash reruns the rest in a fresh one
    pending = list(indices)
    while pending:
        work = folder / f"{corner.name}_{pending[0]:04d}"
        work.mkdir(parents=True, exist_ok=True)
        shutil.copy(init, work / ".spiceinit")
        for index in pending:
            (work / candidate_folder(index)).mkdir(exist_ok=True)
        (work / "deck.sp").write_text(deck(bench, cell, corner, [(index, candidates[index]) for index in pending]))
        limit = guard_s if guard_s is not None else GUARD_START_S + GUARD_CANDIDATE_S * len(pending)

        # Without stdbuf, ngspice's messages on stderr land out of order against the markers on stdout.
        stop = None
        with open(work / "ngspice.log", "w") as log:
            try:
                process = subprocess.Popen(["stdbuf", "-oL", program, "-b", "deck.sp"], cwd=work, env=environment(),
                                           stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
            except OSError as error:
                raise RunnerError(f"cannot start {program}: {error.strerror or error}") from None
            try:
                code = process.wait(timeout=limit)
                if code != 0:
                    stop = f"exit code {code}"
            except subprocess.TimeoutExpired:
                process.kill()
                process.wait()
                stop = f"time-out after {limit:g} s"
        output = (work / "ngspice.log").read_text(errors="replace")
        done, pending = parse(output, pending, bench.figures, corner.name, stop)
        results.update({index: replace(result, folder=work / candidate_folder(index))
                        for index, result in done.items()})
    return {index: results[index] for index in indices}


def _chunk(count: int, corners: int, workers: int) -> int:
    """Candidates per process that finish soonest, a process start counted as one candidate."""
    def finish(size: int) -> int:
        rounds = math.ceil(corners * math.ceil(count / size) / workers)
        return rounds * (size + 1)
    return min(range(max(1, count), 0, -1), key=finish)


def cores() -> int:
    return len(os.sched_getaffinity(0))


def run(bench_text: str, cell: Cell, candidates: list[dict[str, float]], corners: list[Corner],
        folder: Path | str | None = None, workers: int | None = None, chunk: int | None = None,
        figures: tuple[str, ...] | None = None, program: str = "ngspice",
        guard_s: float | None = None) -> dict[tuple[str, int], Result]:
    bench = read_bench(bench_text, figures)
    _check(candidates, cell, bench)
    workers = max(1, workers or cores())
    names = [corner.name for corner in corners]
    if len(set(names)) != len(names):
        raise RunnerError("a corner is given twice")

    if chunk is not None and chunk < 1:
        raise RunnerError(f"chunk = {chunk} is not a count of candidates")
    chunk = chunk or _chunk(len(candidates), len(corners), workers)
    groups = [list(range(start, min(start + chunk, len(candidates)))) for start in range(0, len(candidates), chunk)]

    with tempfile.TemporaryDirectory(prefix="boats-runner-") as scratch:
        base = Path(folder) if folder is not None else Path(scratch)
        with ThreadPoolExecutor(max_workers=workers) as pool:
            jobs = [pool.submit(_process, bench, cell, corner, candidates, group, base, program, guard_s)
                    for corner in corners for group in groups]
            found = {}
            for job in jobs:
                for index, result in job.result().items():
                    found[(result.corner, index)] = result
    return {(corner.name, index): found[(corner.name, index)] for corner in corners for index in range(len(candidates))}


def variations(cell: Cell, count: int, seed: int = 1) -> list[dict[str, float]]:
    """Seeded changes of a few sizes, for the benchmark."""
    generator = random.Random(seed)
    candidates = []
    for _ in range(count):
        load = generator.uniform(0.9, 1.1)
        candidates.append({
            "ramp_mps_l": cell.defaults["ramp_mps_l"] * generator.uniform(0.8, 1.25),
            "comparator_mnt_m": generator.choice((3, 4, 5)),
            "comparator_rl1_l": cell.defaults["comparator_rl1_l"] * load,
            "comparator_rl2_l": cell.defaults["comparator_rl2_l"] * load,
        })
    return candidates


def _timed(bench_text: str, cell: Cell, candidates: list[dict[str, float]], corners: list[Corner], folder: Path,
           workers: int, chunk: int | None) -> tuple[float, dict[tuple[str, int], Result]]:
    start = time.perf_counter()
    results = run(bench_text, cell, candidates, corners, folder, workers, chunk)
    return time.perf_counter() - start, results


def largest_difference(first: dict[tuple[str, int], Result], second: dict[tuple[str, int], Result]) -> float:
    """Largest relative difference of a figure between two runs of the same candidates, where both passed."""
    largest = 0.0
    for key, result in first.items():
        if result.passed and second[key].passed:
            for name, value in result.figures.items():
                other = second[key].figures[name]
                largest = max(largest, abs(value - other) / max(abs(value), abs(other), 1e-30))
    return largest


def _failures(name: str, results: dict[tuple[str, int], Result]) -> list[str]:
    return [f"  {name} at {corner}, candidate {index}: {result.reason}"
            for (corner, index), result in results.items() if not result.passed]


def _parse_seconds(cell: Cell, corner: Corner, candidates: list[dict[str, float]], folder: Path) -> float:
    """Wall time of one process that loads the candidates and runs no analysis."""
    text = re.sub(r"(?s)\.control.*\.endc", ".control\nlet parsed = 1\nprint parsed\n.endc", CANDIDATE.read_text())
    bench = read_bench(text)
    folder.mkdir(parents=True)
    shutil.copy(pdk_root() / KIT / "libs.tech" / "ngspice" / ".spiceinit", folder)
    for index in range(len(candidates)):
        (folder / candidate_folder(index)).mkdir()
    (folder / "deck.sp").write_text(deck(bench, cell, corner, list(enumerate(candidates))))

    # ngspice ends with exit code 1 when a batch runs no analysis, so the markers and figures are counted instead
    start = time.perf_counter()
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment(), capture_output=True,
                          text=True, timeout=GUARD_START_S + GUARD_CANDIDATE_S * len(candidates))
    seconds = time.perf_counter() - start
    output = done.stdout + done.stderr
    if output.count(f"{MARK} end") != len(candidates) or output.count("parsed = 1") != len(candidates):
        raise RunnerError(f"the run without analysis did not load every candidate, see {folder}")
    return seconds


def benchmark(arguments: argparse.Namespace) -> int:
    spec = read_spec(arguments.limits)
    corners = [spec.corner(name) for name in arguments.corner.split(",")]
    try:
        cell = parametrise(Path(arguments.netlist).read_text())
    except OSError as error:
        raise RunnerError(f"{arguments.netlist}: {error.strerror or error}") from None
    candidates = variations(cell, arguments.candidates, arguments.seed)
    workers = arguments.workers or cores()
    print(f"{len(candidates)} candidates at {len(corners)} corners ({', '.join(c.name for c in corners)}), "
          f"{workers} workers on {cores()} cores (nproc)")
    failures = []

    with tempfile.TemporaryDirectory(prefix="boats-bench-") as scratch:
        one_s = _parse_seconds(cell, corners[0], candidates[:1], Path(scratch) / "start")
        all_s = _parse_seconds(cell, corners[0], candidates, Path(scratch) / "reset")
        reset_s = (all_s - one_s) / max(1, len(candidates) - 1)
        print(f"no analysis at {corners[0].name} on one worker: a process with the kit's models starts in "
              f"{one_s:.2f} s, alterparam and reset take {reset_s:.3f} s per candidate")

        for path in (Path(arguments.candidate_bench), Path(arguments.transient_bench)):
            text = path.read_text()
            batch_s, batch = _timed(text, cell, candidates, corners, Path(scratch) / path.stem / "batch", workers, None)
            alone_s, alone = _timed(text, cell, candidates, corners, Path(scratch) / path.stem / "alone", workers, 1)
            failures += _failures(f"{path.name} batch", batch) + _failures(f"{path.name} alone", alone)

            spread = largest_difference(batch, alone)
            each_s = batch_s * workers / len(batch)
            print(f"{path.name}: batch {batch_s:.1f} s, one process per candidate {alone_s:.1f} s, "
                  f"ratio {alone_s / batch_s:.2f}, about {each_s:.2f} s per candidate and corner, "
                  f"figures of the two ways within {spread:.1e}")
            if each_s > 4 * one_s:
                print(f"  {path.name}: each candidate's own simulation takes many times the start of a process, "
                      f"so the batch saves little here")

    if failures:
        print(f"{len(failures)} runs failed:")
        print("\n".join(failures))
        return 1
    return 0


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m boats.ngspice")
    parser.add_argument("netlist", help="the cell's netlist as xschem writes it")
    parser.add_argument("--limits", default=str(Path("signoff") / "vtc.limits.toml"))
    parser.add_argument("--corner", default="tt,ss_hot,ff_cold,sf,fs")
    parser.add_argument("--candidates", type=int, default=32)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--workers", type=int, default=0)
    parser.add_argument("--candidate-bench", default=str(CANDIDATE))
    parser.add_argument("--transient-bench", default=str(Path("benches") / "supply.sp"))
    arguments = parser.parse_args(argv)
    sys.stdout.reconfigure(line_buffering=True)
    try:
        return benchmark(arguments)
    except (RunnerError, SpecError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
