from __future__ import annotations

import copy
import csv
import dataclasses
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from boats import apply, devices, equations, judge, ngspice, noise, ramp, start
from boats.judge import Judgement, Record
from boats.spec import Corner, Row, Spec, read_limits, read_rows, read_spec

BENCH = Path(__file__).with_name("optimise.sp")
GENERATOR = Path(__file__).parent / "layout" / "vtc.py"
CORNERS = ("tt", "ss_hot", "ff_cold", "sf", "fs")
METHODS = ("tpe", "random", "nsga2")

# grids of the decisions; a bound comes from a relation of the equation layer inside its grid
UNIT_COUNTS = start.UNIT_COUNTS
LOAD_LENGTHS = tuple(step / 2 for step in range(1, 121))
SOURCE_WIDTHS = tuple(step / 2 for step in range(2, 41))
SOURCE_LENGTHS = start.SOURCE_LENGTHS
CASCODE_LENGTHS = (0.5, 0.75, 1.0, 1.5, 2.0, 2.5, 3.0, 4.0, 5.0, 6.0)
CAPACITOR_STEP = 0.5

# The layout generator draws npn13G2 with one emitter and refuses more, since its ring and leads fit that PCell
# alone. A first search with the kit's range chose three emitters, whose layout failed DRC and LVS.
DRAWN_EMITTERS = 1

# the converter's timing as the testbench drives it: the measured ramp and the supply period
RAMP_START_S = 2.25e-6
RAMP_END_S = 2.7e-6

# figures of the testbench that each candidate must print, and the rows' names for them
PRINTED = ("reset_level_v", "clamp_v", "current_ua", "stage_low_v", "stage_high_drop_v", "out_rises", "vce_max_v",
           "vbe_reverse_max_v", "vce_window_min_v")
FIGURES = {"current_ua": "supply.current_ua", "stage_low_v": "supply.stage_low_v",
           "stage_high_drop_v": "supply.stage_high_drop_v", "out_rises": "supply.out_rises",
           "vce_max_v": "vce.vce_max_v", "vbe_reverse_max_v": "vce.vbe_reverse_max_v",
           "vce_window_min_v": "vce.vce_window_min_v"}
MEASURED = {*FIGURES.values(), "ramp.nonlinearity_pct", "ramp.window_ns", "noise.total_mv", "vtc.area_um2"}
NOISE = "noise.total_mv"
CURRENT = "supply.current_ua"
AREA = "vtc.area_um2"
FAILED_RATE = 1.0
FAILED_NOISE_MV = 1e3

# sizes each decision sets
DEVICES = {
    "tail": "comparator MNT m, with the bootstrap MPS l and RS b that follow the tail",
    "fold": "comparator MPF1 and MPF2 m, units over the tail",
    "emitters": "comparator Q1 and Q2 nx",
    "load": "comparator RL1 and RL2 l",
    "source": "ramp MPS, MPD and MPK w, with CR's side for the same slope, MNI m for the same reset fall and MNV w "
              "for the same reset level",
    "source_length": "ramp MPS, MPR and MPD l",
    "cascode_length": "ramp MPK l",
}


class OptimiseError(Exception):
    """One line naming the input or the step at fault."""


# decisions and their bounds
@dataclass(frozen=True)
class Decision:
    name: str
    grid: tuple[float, ...]
    low: int
    high: int
    low_reason: str
    high_reason: str

    @property
    def values(self) -> tuple[float, ...]:
        return self.grid[self.low:self.high + 1]


def edge(grid: tuple, passes: Callable[[float], bool], inside: int, upward: bool) -> int:
    """Farthest grid index from inside, in one direction, that passes, for a test that holds up to some point.

    The test must hold at inside. The search doubles its step and then halves it, so a grid of n points costs
    about 2 log2(n) tests.
    """
    if not passes(grid[inside]):
        raise OptimiseError(f"the drawn value {grid[inside]:g} fails its own bound")
    sign = 1 if upward else -1
    end = len(grid) - 1 if upward else 0
    good, step = inside, 1
    while True:
        probe = inside + sign * step
        if (probe - end) * sign >= 0:
            if passes(grid[end]):
                return end
            bad = end
            break
        if not passes(grid[probe]):
            bad = probe
            break
        good, step = probe, step * 2
    while abs(bad - good) > 1:
        middle = (good + bad) // 2
        if passes(grid[middle]):
            good = middle
        else:
            bad = middle
    return good


def nearest(grid: tuple, value: float) -> int:
    index = min(range(len(grid)), key=lambda position: abs(grid[position] - value))
    if abs(grid[index] - value) > 1e-9 * max(1.0, abs(value)):
        raise OptimiseError(f"the drawn value {value:g} is not on the grid {grid[0]:g} to {grid[-1]:g}")
    return index


def kit_emitter_range() -> tuple[int, int]:
    """The npn13G2 PCell's range of Nx, read from the kit."""
    path = (ngspice.pdk_root() / ngspice.KIT / "libs.tech" / "klayout" / "python" / "sg13g2_pycell_lib" / "ihp" /
            "npn13G2_code.py")
    try:
        text = path.read_text()
    except OSError:
        raise OptimiseError(f"{path}: cannot read the kit's npn13G2 PCell") from None
    match = re.search(r"specs\('Nx',\s*\d+,\s*'[^']*',\s*RangeConstraint\((\d+),\s*(\d+)\)\)", text)
    if not match:
        raise OptimiseError(f"{path}: no RangeConstraint for Nx")
    return int(match.group(1)), int(match.group(2))


class Space:
    """The decisions of the search, and the sizes that a choice of them gives."""

    def __init__(self, spec: Spec, rules: start.Rules, sizes: dict, evaluate: start.Evaluate):
        self.spec, self.rules = spec, rules
        self.sizes = copy.deepcopy(sizes)
        self.job = start.Start(spec, rules, sizes, evaluate)
        self.decisions: dict[str, Decision] = {}
        self.log: list[str] = []

    # drawn choice
    def drawn(self) -> dict[str, float]:
        ramp_sizes, comparator = self.sizes["vtc_ramp"], self.sizes["vtc_comparator"]
        return {"tail": comparator["MNT"]["m"], "fold": comparator["MPF1"]["m"] - comparator["MNT"]["m"],
                "emitters": comparator["Q1"].get("nx", 1), "load": comparator["RL1"]["l"],
                "source": ramp_sizes["MPS"]["w"], "source_length": ramp_sizes["MPS"]["l"],
                "cascode_length": ramp_sizes["MPK"]["l"]}

    def reference(self) -> start.Evaluation:
        return self.job.numbers(self.sizes)

    # sizes of a choice
    def changes(self, choice: dict[str, float]) -> dict[tuple[str, str, str], float]:
        unknown = set(choice) - set(DEVICES)
        if unknown:
            raise OptimiseError(f"unknown decision {sorted(unknown)[0]}")
        drawn = self.drawn()
        choice = {**drawn, **choice}
        reference = self.reference()

        # comparator: the bootstrap follows the tail as in the starting sizes, the folding sources and loads are
        # the search's own
        tail = int(choice["tail"])
        found, _ = self.job.comparator_set(tail, reference)
        changes = {key: value for key, value in found.items() if key[1] in ("MNT", "MPS", "RS")}
        for device in ("MPF1", "MPF2"):
            changes[("vtc_comparator", device, "m")] = tail + int(choice["fold"])
        for device in ("Q1", "Q2"):
            changes[("vtc_comparator", device, "nx")] = int(choice["emitters"])
        for device in ("RL1", "RL2"):
            changes[("vtc_comparator", device, "l")] = choice["load"]

        # ramp: the capacitor scales with the source current, which holds the slope, the reset limit with both,
        # which holds the fall, and the reset level diode with the current through it
        scale = choice["source"] / drawn["source"]
        side = self.sizes["vtc_ramp"]["CR"]["w"] * math.sqrt(scale)
        side = max(CAPACITOR_STEP, round(side / CAPACITOR_STEP) * CAPACITOR_STEP)
        for device in ("MPS", "MPD", "MPK"):
            changes[("vtc_ramp", device, "w")] = choice["source"]
        changes[("vtc_ramp", "CR", "w")] = side
        changes[("vtc_ramp", "CR", "l")] = side
        changes[("vtc_ramp", "MNI", "m")] = max(1, round(self.sizes["vtc_ramp"]["MNI"]["m"] * scale))
        changes[("vtc_ramp", "MNV", "w")] = round(self.sizes["vtc_ramp"]["MNV"]["w"] * scale, 1)
        for device in ("MPS", "MPR", "MPD"):
            changes[("vtc_ramp", device, "l")] = choice["source_length"]
        changes[("vtc_ramp", "MPK", "l")] = choice["cascode_length"]
        return changes

    def sizes_of(self, choice: dict[str, float]) -> dict:
        return self.job.trial(self.changes(choice))

    # bounds from the equation layer
    def holds(self, choice: dict[str, float], names: tuple[str, ...], supply: bool) -> bool:
        sizes = self.sizes_of(choice)
        if supply:
            flow = devices.currents(sizes, self.spec.targets.bias_a)
            if flow.supply > self.spec.row("supply_current").high * 1e-6:
                return False
        if not names:
            return True

        # The device runs fail to converge at some sizes, at one corner or two. Such a size is left inside the
        # bounds, with the failure in the log, since the testbench judges every candidate in full anyway.
        try:
            evaluation = self.job.numbers(sizes)
        except devices.DeviceError as error:
            changed = {key: value for key, value in choice.items() if value != self.drawn()[key]}
            self.log.append(f"  {', '.join(f'{key} {value:g}' for key, value in changed.items())}: the layer could "
                            f"not judge it ({error}), so it stays inside the bounds")
            return True
        return all(numbers.figures[name].margin >= 0 for _, numbers in evaluation.values() for name in names)

    def bound(self, name: str, grid: tuple, low: tuple[str, ...], high: tuple[str, ...], supply: bool) -> Decision:
        drawn = self.drawn()
        inside = nearest(grid, drawn[name])

        def passes(names, with_supply):
            return lambda value: self.holds({**drawn, name: value}, names, with_supply)

        low_index = edge(grid, passes(low, False), inside, upward=False) if low else 0
        high_index = edge(grid, passes(high, supply), inside, upward=True)

        def reason(names, with_supply, index, end):
            words = list(names) + (["supply_current"] if with_supply else [])
            if not words:
                return "the grid's end"
            text = " and ".join(words)
            return f"{text} at every corner" + (", up to the grid's end" if index == end else "")

        decision = Decision(name, grid, low_index, high_index, reason(low, False, low_index, 0),
                            reason(high, supply, high_index, len(grid) - 1))
        self.log.append(f"{name}: {grid[low_index]:g} to {grid[high_index]:g}, drawn {drawn[name]:g}; low end by "
                        f"{decision.low_reason}, high end by {decision.high_reason}")
        return decision

    def derive(self) -> dict[str, Decision]:
        self.decisions["tail"] = self.bound("tail", UNIT_COUNTS, ("total",),
                                            ("cascode_drain", "second_stage"), supply=True)
        # A folding source below one unit over the tail leaves a fully switched cascode without current.
        fold = self.bound("fold", UNIT_COUNTS, (), ("cascode_drain", "second_stage"), supply=True)
        self.decisions["fold"] = dataclasses.replace(fold, low_reason="one unit over the tail, so that a fully "
                                                     "switched cascode keeps its current")
        low, high = kit_emitter_range()
        grid = tuple(float(count) for count in range(low, high + 1))
        drawn = min(high, DRAWN_EMITTERS) - low
        self.decisions["emitters"] = Decision("emitters", grid, 0, drawn, "the kit's npn13G2 Nx range",
                                              "the layout generator, which draws one emitter")
        self.log.append(f"emitters: {low} to {grid[drawn]:g} of the kit's {low} to {high}, drawn "
                        f"{self.drawn()['emitters']:g}; no relation of the layer bounds the count, and the layout "
                        "generator draws one emitter")
        self.decisions["load"] = self.bound("load", LOAD_LENGTHS, ("total",), ("cascode_drain", "second_stage"),
                                            supply=False)
        self.decisions["source"] = self.bound("source", SOURCE_WIDTHS, ("total",), ("ramp_source_at_b",),
                                              supply=True)
        self.decisions["source_length"] = self.bound("source_length", SOURCE_LENGTHS, ("total",),
                                                     ("ramp_source_at_b",), supply=False)
        self.decisions["cascode_length"] = self.bound("cascode_length", CASCODE_LENGTHS, (),
                                                      ("ramp_source_at_b",), supply=False)
        return self.decisions

    def choice(self, indices: dict[str, int]) -> dict[str, float]:
        """Values of grid indices; a decision of one value may be left out."""
        return {name: decision.grid[int(indices.get(name, decision.low))] for name, decision in self.decisions.items()}

    def free(self) -> list[str]:
        return [name for name, decision in self.decisions.items() if decision.high > decision.low]

    def indices(self, choice: dict[str, float]) -> dict[str, int]:
        return {name: nearest(decision.grid, choice[name]) for name, decision in self.decisions.items()}


# runner parameters of a sizes table
def parameters(sizes: dict, reference: dict, cell: ngspice.Cell) -> dict[str, float]:
    """Runner parameters for every size that differs from the reference sizes."""
    found = {}
    for block, prefix in ngspice.BLOCKS:
        for device, table in sizes[block].items():
            for key, value in table.items():
                if key in ("model", "note") or reference[block][device].get(key) == value:
                    continue
                name = f"{prefix}_{device.lower()}_{key.lower()}"
                if name not in cell.defaults:
                    raise OptimiseError(f"[{block}.{device}] {key} is no size of the netlist ({name})")
                scale = 1e-6 if key in ("w", "l") else 1.0
                found[name] = value * scale
    return found


# figures of one candidate at one corner
def corner_records(result: ngspice.Result, corner: Corner, window: tuple[float, float]) -> list[Record]:
    if not result.passed:
        raise OptimiseError(result.reason)
    records = [judge.record(corner.name, FIGURES[name], result.figures[name]) for name in FIGURES]

    # ramp fitted over the measured ramp alone
    times, volts = ramp.read_wave(str(result.folder / "ramp"))
    pairs = [(moment, volt) for moment, volt in zip(times, volts) if RAMP_START_S <= moment <= RAMP_END_S]
    try:
        figures = ramp.measure([moment for moment, _ in pairs], [volt for _, volt in pairs], *window)
    except ramp.RampError as error:
        raise OptimiseError(f"ramp: {error}") from None
    records += [judge.record(corner.name, "ramp.nonlinearity_pct", figures["nonlinearity_pct"]),
                judge.record(corner.name, "ramp.window_ns", figures["window_ns"])]

    # noise at B
    try:
        reset_level = noise.read_values(result.folder / "noise_reset", ("reset_level",))["reset_level"]
        total = crossing_noise(reset_level, noise.read_crossing(result.folder, 1), figures["window_ns"] * 1e-9,
                               corner.temp)
    except (noise.NoiseError, ValueError) as error:
        raise OptimiseError(f"noise: {error}") from None
    records.append(judge.record(corner.name, NOISE, total * 1e3))
    return records


def crossing_noise(reset_level: float, crossing: noise.Crossing, window_s: float, temperature: float) -> float:
    """Total input noise at one crossing, as the noise testbench's post script takes it, with the window from the
    fitted ramp and the ramp's time from the slope at the crossing."""
    if not reset_level < crossing.level:
        raise noise.NoiseError(f"reset level {reset_level:g} V is not below the crossing at {crossing.level:g} V")
    if not window_s > 0:
        raise noise.NoiseError(f"window {window_s:g} s is not above zero")
    band_high = 2 ** noise.BITS / (2 * window_s)
    ramp_time = (crossing.level - reset_level) * crossing.capacitance / crossing.current
    return noise.crossing_figures(crossing, ramp_time, band_high, crossing.capacitance, temperature).total


# area from the layout generator
AREA_LINE = re.compile(r"wrote \S+: ([\d.]+) x ([\d.]+) um, (\d+) um2")


def area(sizes_file: Path, folder: Path) -> float:
    # The kit's PCell library writes its preprocessed modules under fixed names in the temporary folder and removes
    # them, so each candidate's generator takes the candidate's folder as its own.
    environment = dict(os.environ, PDK_ROOT=str(ngspice.pdk_root()), PDK=ngspice.KIT,
                       KLAYOUT_PATH=str(ngspice.pdk_root() / ngspice.KIT / "libs.tech" / "klayout"),
                       TMPDIR=str(folder.resolve()))
    if shutil.which("klayout") is None:
        raise OptimiseError("klayout is not on PATH")
    done = subprocess.run(["klayout", "-zz", "-r", str(GENERATOR.resolve()), "-rd", f"sizes={sizes_file.resolve()}",
                           "-rd", f"output={(folder / 'vtc.gds').resolve()}"], capture_output=True, text=True,
                          env=environment, timeout=600)
    match = AREA_LINE.search(done.stdout)
    if done.returncode != 0 or not match:
        lines = [line for line in (done.stdout + done.stderr).splitlines() if line.strip()]
        raise OptimiseError(f"layout: {lines[0] if lines else 'the generator printed nothing'}")
    (folder / "vtc.gds").unlink(missing_ok=True)
    return float(match.group(1)) * float(match.group(2))


# evaluation of a batch
@dataclass
class Evaluation:
    records: list[Record] = field(default_factory=list)
    reason: str = ""

    @property
    def passed(self) -> bool:
        return not self.reason

    def worst(self, figure: str) -> float:
        values = [item.value for item in self.records if item.figure == figure]
        if not values:
            raise OptimiseError(f"no {figure} recorded")
        return max(values)


class Evaluator:
    def __init__(self, space: Space, cell: ngspice.Cell, corners: list[Corner], folder: Path, workers: int,
                 sizes_path: Path, window: tuple[float, float]):
        self.space, self.cell, self.corners = space, cell, corners
        self.folder, self.workers, self.sizes_path, self.window = folder, workers, sizes_path, window
        self.bench = BENCH.read_text()
        self.count = 0
        self.simulated = 0
        self.seconds = 0.0

    def __call__(self, choices: list[dict[str, float]]) -> list[Evaluation]:
        start_time = time.perf_counter()
        batch = self.folder / f"batch_{self.count:04d}"
        batch.mkdir(parents=True, exist_ok=True)
        self.count += 1
        sizes = [self.space.sizes_of(choice) for choice in choices]
        candidates = [parameters(table, self.space.sizes, self.cell) for table in sizes]
        files = []
        for index, table in enumerate(sizes):
            trial = batch / f"trial_{index:02d}"
            trial.mkdir(exist_ok=True)
            files.append(trial / "vtc.sizes.toml")
            start.write(self.sizes_path, files[-1], table, {}, "Sizes of one optimiser candidate.")

        # layouts alongside the simulations, on one core
        with ThreadPoolExecutor(max_workers=1) as pool:
            areas = [pool.submit(area, path, path.parent) for path in files]
            results = ngspice.run(self.bench, self.cell, candidates, self.corners, batch / "runs", self.workers,
                                  figures=PRINTED)
            evaluations = []
            for index, job in enumerate(areas):
                evaluation = Evaluation()
                try:
                    for corner in self.corners:
                        evaluation.records += corner_records(results[(corner.name, index)], corner, self.window)
                    evaluation.records.append(judge.record(judge.EVERY_CORNER, AREA, job.result()))
                except (OptimiseError, ramp.RampError) as error:
                    evaluation = Evaluation(reason=str(error))
                    job.cancel()
                evaluations.append(evaluation)
        self.simulated += len(choices) * len(self.corners)
        self.seconds += time.perf_counter() - start_time
        return evaluations


# constraints
def constraint_rows(limits: Path, rows: Path | None, corners: list[Corner]) -> tuple[tuple[Row, ...], list[str]]:
    """The rows the optimiser judges, at its corners and without samples, and the rows it leaves to sign-off."""
    _, all_corners, limit_rows = read_limits(limits)
    project = read_rows(rows, all_corners) if rows is not None else ()
    names = {corner.name for corner in corners}
    kept, left = [], []
    for row in limit_rows + project:
        if row.figure not in MEASURED:
            left.append(f"{row.name}: {row.figure} is not measured by the optimiser's testbench")
            continue
        if row.corners and not set(row.corners) <= names:
            left.append(f"{row.name}: its corners {', '.join(row.corners)} are not among the optimiser's")
            continue
        kept.append(dataclasses.replace(row, samples=0, at=()))
    return tuple(kept), left


def budget_rows(current_ua: float, area_um2: float) -> tuple[Row, ...]:
    return (Row("budget_current", CURRENT, None, current_ua, "uA", 0, (), False),
            Row("budget_area", AREA, None, area_um2, "um2", 0, (), False))


def violations(judgement: Judgement, rows: tuple[Row, ...]) -> list[float]:
    """One number per gating row, at most zero when the row is met, else its shortfall over the limit's size."""
    found = []
    for row, result in zip(rows, judgement.results):
        if result.stretch:
            continue
        if result.margin is None:
            found.append(FAILED_RATE)
            continue
        size = max(abs(value) for value in (row.low, row.high) if value is not None) or 1.0
        found.append(-result.margin / size)
    return found


@dataclass
class Trial:
    method: str
    number: int
    choice: dict[str, float]
    evaluation: Evaluation
    noise_mv: float = math.inf
    current_ua: float = math.inf
    area_um2: float = math.inf
    feasible: bool = False
    meets: bool = False
    failing: tuple[str, ...] = ()
    violation: list[float] = field(default_factory=list)


def assess(trial: Trial, rows: tuple[Row, ...], corners: list[Corner]) -> Trial:
    if not trial.evaluation.passed:
        trial.failing = (f"run failed: {trial.evaluation.reason}",)
        trial.violation = [FAILED_RATE] * sum(not row.stretch for row in rows)
        return trial
    judgement = judge.judge(rows, corners, trial.evaluation.records)
    trial.noise_mv = trial.evaluation.worst(NOISE)
    trial.current_ua = trial.evaluation.worst(CURRENT)
    trial.area_um2 = trial.evaluation.worst(AREA)
    trial.violation = violations(judgement, rows)
    trial.failing = tuple(f"{result.name} {result.value:.4g} at {result.where}" if result.value is not None
                          else f"{result.name}: {result.reason}" for result in judgement.failing)
    trial.feasible = judgement.met
    trial.meets = judgement.met
    return trial


def best(trials: list[Trial]) -> Trial | None:
    """Least noise of the feasible trials, the earlier trial on a tie; a failed run is never feasible."""
    feasible = [trial for trial in trials if trial.feasible and trial.evaluation.passed]
    if not feasible:
        return None
    return min(feasible, key=lambda trial: (trial.noise_mv, trial.number))


def trials_to_within(trials: list[Trial], target: float, share: float = 0.05, after: int = 0) -> int | None:
    """Number of the first trial after the given one whose feasible noise is within share of target."""
    for trial in sorted(trials, key=lambda item: item.number):
        if trial.number > after and trial.feasible and trial.noise_mv <= target * (1 + share):
            return trial.number
    return None


def front(trials: list[Trial]) -> list[Trial]:
    """Trials that meet every row and that no other such trial beats on noise and current together."""
    feasible = [trial for trial in trials if trial.meets]
    kept = []
    for trial in feasible:
        beaten = any(other.noise_mv <= trial.noise_mv and other.current_ua <= trial.current_ua and
                     (other.noise_mv < trial.noise_mv or other.current_ua < trial.current_ua) for other in feasible)
        if not beaten:
            kept.append(trial)
    return sorted(kept, key=lambda trial: trial.current_ua)


# searches
def search_optuna(method: str, space: Space, evaluate: Callable, rows: tuple[Row, ...], corners: list[Corner],
                  trials: int, seed: int, batch: int, first: dict[str, float] | None) -> list[Trial]:
    import optuna

    optuna.logging.set_verbosity(optuna.logging.WARNING)

    if method == "tpe":
        sampler = optuna.samplers.TPESampler(seed=seed, constant_liar=True)
    else:
        sampler = optuna.samplers.RandomSampler(seed=seed)
    study = optuna.create_study(direction="minimize", sampler=sampler)
    if first is not None:
        study.enqueue_trial(space.indices(first))

    done: list[Trial] = []
    while len(done) < trials:
        asked = [study.ask() for _ in range(min(batch, trials - len(done)))]
        indices = [{name: ask.suggest_int(name, decision.low, decision.high)
                    for name, decision in space.decisions.items()} for ask in asked]
        choices = [space.choice(index) for index in indices]
        for ask, choice, evaluation in zip(asked, choices, evaluate(choices)):
            trial = assess(Trial(method, len(done) + 1, choice, evaluation), rows, corners)
            done.append(trial)
            for row, value in zip([row for row in rows if not row.stretch], trial.violation):
                ask.set_constraint(row.name, value)

            # A failed run is told as infeasible on every row, so that the sampler learns to avoid its region. Its
            # placeholder noise never reaches a report, since best() takes passed runs alone.
            study.tell(ask, trial.noise_mv if trial.evaluation.passed else FAILED_NOISE_MV)
    return done


def search_nsga2(space: Space, evaluate: Callable, rows: tuple[Row, ...], corners: list[Corner], trials: int,
                 seed: int, batch: int) -> list[Trial]:
    import numpy
    from pymoo.algorithms.moo.nsga2 import NSGA2
    from pymoo.core.problem import Problem
    from pymoo.operators.crossover.sbx import SBX
    from pymoo.operators.mutation.pm import PM
    from pymoo.operators.repair.rounding import RoundingRepair
    from pymoo.operators.sampling.rnd import IntegerRandomSampling

    names = space.free()
    gating = sum(not row.stretch for row in rows)
    problem = Problem(n_var=len(names), n_obj=3, n_ieq_constr=gating,
                      xl=numpy.array([space.decisions[name].low for name in names]),
                      xu=numpy.array([space.decisions[name].high for name in names]), vtype=int)
    algorithm = NSGA2(pop_size=batch, sampling=IntegerRandomSampling(),
                      crossover=SBX(prob=0.9, eta=15, vtype=float, repair=RoundingRepair()),
                      mutation=PM(eta=20, vtype=float, repair=RoundingRepair()), eliminate_duplicates=True)
    algorithm.setup(problem, termination=("n_evals", trials), seed=seed, verbose=False)

    done: list[Trial] = []
    while len(done) < trials and algorithm.has_next():
        population = algorithm.ask()
        variables = population.get("X")[:trials - len(done)]
        choices = [space.choice(dict(zip(names, row))) for row in variables]
        objectives, limits = [], []
        for choice, evaluation in zip(choices, evaluate(choices)):
            trial = assess(Trial("nsga2", len(done) + 1, choice, evaluation), rows, corners)
            done.append(trial)
            if trial.evaluation.passed:
                objectives.append([trial.noise_mv, trial.current_ua, trial.area_um2])
            else:
                objectives.append([1e9, 1e9, 1e9])
            limits.append(trial.violation)
        if len(variables) < len(population):
            population = population[:len(variables)]
        population.set("F", numpy.array(objectives, dtype=float), "G", numpy.array(limits, dtype=float))
        algorithm.tell(infills=population)
    return done


# report
def write_trials(path: Path, trials: list[Trial], names: list[str]) -> None:
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["method", "trial", *names, "noise_mv", "current_ua", "area_um2", "feasible", "failing"])
        for trial in trials:
            writer.writerow([trial.method, trial.number, *(f"{trial.choice[name]:g}" for name in names),
                             f"{trial.noise_mv:.6g}", f"{trial.current_ua:.6g}", f"{trial.area_um2:.6g}",
                             int(trial.feasible), "; ".join(trial.failing)])


def plot(path: Path, trials: list[Trial], landed: Trial) -> None:
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(7, 4.5))
    feasible = [trial for trial in trials if trial.meets]
    infeasible = [trial for trial in trials if not trial.meets and trial.evaluation.passed]
    axes.scatter([trial.current_ua for trial in infeasible], [trial.noise_mv for trial in infeasible], s=8,
                 color="0.8", label="fails a row")
    points = axes.scatter([trial.current_ua for trial in feasible], [trial.noise_mv for trial in feasible], s=12,
                          c=[trial.area_um2 for trial in feasible], cmap="viridis", label="meets every row")
    edge_trials = front(trials)
    axes.plot([trial.current_ua for trial in edge_trials], [trial.noise_mv for trial in edge_trials], color="C3",
              label="front")
    axes.scatter([landed.current_ua], [landed.noise_mv], marker="*", s=160, color="C1", edgecolor="k",
                 label="landed cell", zorder=5)
    figure.colorbar(points, label="cell area (um2)")
    axes.set_xlabel("supply current, worst corner (uA)")
    axes.set_ylabel("input noise, worst corner (mV rms)")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    pyplot.close(figure)


def digest(paths: list[Path]) -> str:
    hashed = hashlib.sha256()
    for path in paths:
        hashed.update(path.read_bytes())
    return hashed.hexdigest()


def load_bounds(path: Path, key: str, space: Space) -> bool:
    try:
        data = json.loads(path.read_text())
    except (OSError, ValueError):
        return False
    if data.get("key") != key:
        return False
    space.decisions = {name: Decision(name, tuple(item["grid"]), item["low"], item["high"], item["low_reason"],
                                      item["high_reason"]) for name, item in data["decisions"].items()}
    space.log = data["log"]
    return True


def save_bounds(path: Path, key: str, space: Space) -> None:
    data = {"key": key, "log": space.log,
            "decisions": {name: dataclasses.asdict(decision) for name, decision in space.decisions.items()}}
    path.write_text(json.dumps(data, indent=1))


# the whole run
@dataclass
class Outcome:
    landed: Trial
    trials: dict[str, list[Trial]]
    seconds: dict[str, float]
    rates: dict[str, float]
    chosen: Trial | None
    left: list[str]
    log: list[str]
    space: Space


def check_netlist(cell: ngspice.Cell, sizes: dict, path: Path) -> None:
    """The netlist's drawn values must be the sizes file's, since unchanged sizes keep the netlist's value."""
    for block, prefix in ngspice.BLOCKS:
        for device, table in sizes[block].items():
            for key, value in table.items():
                name = f"{prefix}_{device.lower()}_{key.lower()}"
                if key in ("model", "note") or name not in cell.defaults:
                    continue
                drawn = value * (1e-6 if key in ("w", "l") else 1.0)
                if abs(cell.defaults[name] - drawn) > 1e-9 * max(abs(drawn), 1e-12):
                    raise OptimiseError(f"{path}: {name} is {cell.defaults[name]:g} in the netlist and {drawn:g} in "
                                        "the sizes file; run make netlist")


def run(arguments) -> Outcome:
    spec = read_spec(arguments.limits, arguments.targets)
    rules = start.read_rules(arguments.targets)
    sizes = devices.read_sizes(arguments.sizes)
    try:
        netlist = Path(arguments.netlist).read_text()
    except OSError as error:
        raise OptimiseError(f"{arguments.netlist}: {error.strerror or error}") from None
    cell = ngspice.parametrise(netlist)
    check_netlist(cell, sizes, Path(arguments.netlist))
    corners = [spec.corner(name) for name in arguments.corner.split(",")]
    folder = Path(arguments.output)
    folder.mkdir(parents=True, exist_ok=True)
    workers = arguments.workers or ngspice.cores()
    window = (spec.targets.window_low_v, spec.targets.window_high_v)

    # bounds at the search's corners, kept while their inputs stay the same
    space = Space(spec, rules, sizes, lambda trial: start.measure(spec, trial, corners))
    inputs = [Path(arguments.sizes), Path(arguments.targets), Path(arguments.limits), Path(arguments.netlist),
              Path(devices.__file__).with_name("devices.sp"), Path(equations.__file__), Path(__file__)]
    key = digest(inputs) + arguments.corner
    if not load_bounds(folder / "bounds.json", key, space):
        space.derive()
        save_bounds(folder / "bounds.json", key, space)
    log = list(space.log)

    # the landed cell sets the budgets
    evaluate = Evaluator(space, cell, corners, folder / "runs", workers, Path(arguments.sizes), window)
    rows, left = constraint_rows(Path(arguments.limits), Path(arguments.rows) if arguments.rows else None, corners)
    drawn = space.drawn()
    landed = assess(Trial("landed", 0, drawn, evaluate([drawn])[0]), rows, corners)
    if not landed.evaluation.passed:
        raise OptimiseError(f"the landed cell's run failed: {landed.evaluation.reason}")
    budgets = rows + budget_rows(landed.current_ua, landed.area_um2)

    # searches
    trials: dict[str, list[Trial]] = {}
    seconds: dict[str, float] = {}
    rates: dict[str, float] = {}
    for method in arguments.method.split(","):
        if method not in METHODS:
            raise OptimiseError(f"unknown method {method} (methods: {', '.join(METHODS)})")
        simulated, spent = evaluate.simulated, evaluate.seconds
        begun = time.perf_counter()
        if method == "nsga2":
            found = search_nsga2(space, evaluate, rows, corners, arguments.trials, arguments.seed,
                                 arguments.population)
        else:
            first = drawn if method == "tpe" else None
            found = search_optuna(method, space, evaluate, budgets, corners, arguments.trials, arguments.seed,
                                  workers, first)
        seconds[method] = time.perf_counter() - begun
        rates[method] = (evaluate.simulated - simulated) / max(evaluate.seconds - spent, 1e-9)
        trials[method] = found

    # every trial judged on the rows alone, and at the landed cell's current and area
    for found in trials.values():
        for trial in found:
            if trial.evaluation.passed:
                trial.meets = assess(dataclasses.replace(trial), rows, corners).feasible
                judged = assess(dataclasses.replace(trial), budgets, corners)
                trial.feasible, trial.failing = judged.feasible, judged.failing
    chosen = best([trial for found in trials.values() for trial in found])
    return Outcome(landed, trials, seconds, rates, chosen, left, log, space)


def report(outcome: Outcome, arguments, names: list[str]) -> str:
    lines = [f"boats optimise: {arguments.trials} trials a method, seed {arguments.seed}, corners {arguments.corner}",
             "", "bounds from the equation layer"]
    lines += [f"  {line}" for line in outcome.log]
    landed = outcome.landed
    lines += ["", f"landed cell: noise {landed.noise_mv:.4f} mV, current {landed.current_ua:.2f} uA, area "
                  f"{landed.area_um2:.0f} um2, " + ("meets every row" if landed.feasible else
                                                   "fails " + "; ".join(landed.failing))]
    everything = [trial for found in outcome.trials.values() for trial in found]
    target = best(everything)
    lines.append("")
    for method, found in outcome.trials.items():
        own = best(found)
        failed = sum(not trial.evaluation.passed for trial in found)
        reach = trials_to_within(found, target.noise_mv) if target else None
        lines.append(f"{method}: {len(found)} trials in {outcome.seconds[method]:.0f} s, "
                     f"{outcome.rates[method]:.2f} corner runs a second, {failed} runs failed, "
                     f"{sum(trial.feasible for trial in found)} meet every row at the landed current and area")
        if own:
            lines.append(f"  best noise {own.noise_mv:.4f} mV at trial {own.number}, current {own.current_ua:.2f} uA, "
                         f"area {own.area_um2:.0f} um2")
        lines.append(f"  trials to within 5 % of the best of all methods: {reach if reach else 'not reached'}")
        if method == "tpe":
            sampled = trials_to_within(found, target.noise_mv, after=1) if target else None
            lines.append(f"  the same, counting from the first sampled trial, since trial 1 is the landed cell: "
                         f"{sampled if sampled else 'not reached'}")
    if target:
        lines += ["", f"chosen: {target.method} trial {target.number}, noise {target.noise_mv:.4f} mV, current "
                      f"{target.current_ua:.2f} uA, area {target.area_um2:.0f} um2"]
        lines += [f"  {name} = {target.choice[name]:g} (landed {landed.choice[name]:g})" for name in names]
    else:
        lines += ["", "chosen: no trial meets every row at the landed current and area"]
    lines += ["", "front of noise against current, every trial judged without the budgets"]
    for trial in front(everything):
        lines.append(f"  {trial.current_ua:8.2f} uA  {trial.noise_mv:.4f} mV  {trial.area_um2:6.0f} um2  "
                     f"{trial.method} trial {trial.number}")
    lines += ["", "rows left to sign-off"] + [f"  {line}" for line in outcome.left]
    return "\n".join(lines) + "\n"


def write_sizes(space: Space, chosen: Trial, arguments) -> list[str]:
    """The chosen trial's sizes into the sizes file, each changed device's note naming the trial."""
    changed = {}
    for (block, device, key), value in space.changes(chosen.choice).items():
        if space.sizes[block][device].get(key) != value:
            changed.setdefault((block, device), []).append(f"{key} = {value:g}")
    if not changed:
        return []
    sizes = space.sizes_of(chosen.choice)
    notes = {(block, device): f"{space.sizes[block][device].get('note', '')}; {', '.join(keys)} from {chosen.method} "
                              f"trial {chosen.number} of boats optimise"
             for (block, device), keys in changed.items()}
    start.write(arguments.sizes, arguments.sizes, sizes, notes,
                f"Sizes of the voltage-to-time cell, from boats optimise ({chosen.method} trial {chosen.number}, "
                f"seed {arguments.seed}, {arguments.trials} trials a method) over the hand sizes of doc/sizing.rst.")
    return [f"{block}.{device}: {', '.join(keys)}" for (block, device), keys in changed.items()]


def command(arguments) -> int:
    outcome = run(arguments)
    folder = Path(arguments.output)
    space_names = list(DEVICES)
    everything = [outcome.landed] + [trial for found in outcome.trials.values() for trial in found]
    write_trials(folder / "trials.csv", everything, space_names)
    plot(folder / "front.png", everything[1:], outcome.landed)
    text = report(outcome, arguments, space_names)
    (folder / "report.txt").write_text(text)
    print(text, end="")
    print(f"trials in {folder / 'trials.csv'}, front in {folder / 'front.png'}")

    # the chosen sizes, unless the landed cell is still best
    if outcome.chosen is None:
        print("no trial meets every row, so the sizes file stays")
        return 1
    if arguments.dry_run:
        return 0
    made = write_sizes(outcome.space, outcome.chosen, arguments)
    if not made:
        print("the chosen trial holds the landed sizes, so the sizes file stays")
        return 0
    print(f"written to {arguments.sizes}: " + "; ".join(made))
    print("\n".join(apply.apply(arguments.sizes)))
    return 0
