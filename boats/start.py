from __future__ import annotations

import copy
import math
import re
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from boats import devices, equations
from boats.devices import Measured
from boats.equations import CornerNumbers
from boats.spec import TARGETS, Spec, SpecError, _load, _number, _table

# grids of the decisions, in um or units
CAPACITOR_SIDES = tuple(side / 2 for side in range(40, 161))
SOURCE_LENGTHS = (1.0, 1.5, 2.0, 2.5, 3.0, 4.0, 5.0, 6.0, 8.0, 10.0)
UNIT_COUNTS = tuple(range(1, 13))
LENGTH_STEP = 0.5

Evaluation = dict[str, tuple[Measured, CornerNumbers]]
Evaluate = Callable[[dict], Evaluation]


class StartError(Exception):
    """One line naming the decision that found no size."""


@dataclass(frozen=True)
class Rules:
    reset_fall_max_v_per_s: float
    reset_settle_s: float
    load_level_v: float
    collector_offset_v: float
    bootstrap_share: float
    bootstrap_max_a: float
    tail_a: float


def read_rules(path: Path | str = TARGETS) -> Rules:
    path = Path(path)
    table = _table(path, _load(path), "sizing")
    share = _number(path, table, "bootstrap_share", "[sizing]", positive=True)
    if not share < 1:
        raise SpecError(f"{path}: [sizing] bootstrap_share = {share!r} is not below 1")
    return Rules(
        reset_fall_max_v_per_s=_number(path, table, "reset_fall_max_v_per_us", "[sizing]", positive=True) * 1e6,
        reset_settle_s=_number(path, table, "reset_settle_ns", "[sizing]", positive=True) * 1e-9,
        load_level_v=_number(path, table, "load_level_v", "[sizing]", positive=True),
        collector_offset_v=_number(path, table, "collector_offset_v", "[sizing]", positive=True),
        bootstrap_share=share,
        bootstrap_max_a=_number(path, table, "bootstrap_max_ua", "[sizing]", positive=True) * 1e-6,
        tail_a=_number(path, table, "tail_ua", "[sizing]", positive=True) * 1e-6,
    )


def least(grid: tuple, passes: Callable[[object], bool], start: int = 0) -> int:
    """Index of the least grid point that passes, for a test that fails below some point and passes above it."""
    if not grid:
        raise StartError("an empty grid")
    start = min(max(start, 0), len(grid) - 1)
    if passes(grid[start]):
        index = start
        while index > 0 and passes(grid[index - 1]):
            index -= 1
        return index
    for index in range(start + 1, len(grid)):
        if passes(grid[index]):
            return index
    raise StartError(f"no point of {grid[0]:g} to {grid[-1]:g} passes")


def nearest(grid: tuple, value: float) -> int:
    return min(range(len(grid)), key=lambda index: abs(grid[index] - value))


def snap_up(value: float, step: float = LENGTH_STEP) -> float:
    return math.ceil(value / step - 1e-9) * step


def measure(spec: Spec, sizes: dict, corners: list | None = None) -> Evaluation:
    flow = devices.currents(sizes, spec.targets.bias_a)
    found = devices.run(spec, sizes, corners)
    return {name: (measured, equations.evaluate(spec, flow, measured)) for name, measured in found.items()}


def _worst(evaluation: Evaluation, figure: Callable[[Measured, CornerNumbers], float],
           greatest: bool) -> tuple[str, float]:
    values = {corner: figure(*pair) for corner, pair in evaluation.items()}
    pick = max if greatest else min
    corner = pick(values, key=values.get)
    return corner, values[corner]


class Start:
    def __init__(self, spec: Spec, rules: Rules, sizes: dict, evaluate: Evaluate):
        self.spec, self.rules, self.evaluate = spec, rules, evaluate
        self.sizes = copy.deepcopy(sizes)
        self.notes: dict[tuple[str, str], str] = {}
        self.log: list[str] = []
        self._cache: dict[str, Evaluation] = {}

    def numbers(self, sizes: dict) -> Evaluation:
        key = repr(sorted((block, sorted((device, sorted(table.items())) for device, table in devices_.items()))
                          for block, devices_ in sizes.items() if isinstance(devices_, dict)))
        if key not in self._cache:
            self._cache[key] = self.evaluate(sizes)
        return self._cache[key]

    def trial(self, changes: dict[tuple[str, str, str], float]) -> dict:
        sizes = copy.deepcopy(self.sizes)
        for (block, device, key), value in changes.items():
            if device not in sizes.get(block, {}):
                raise StartError(f"no device [{block}.{device}] in the sizes")
            sizes[block][device][key] = value
        return sizes

    def settle(self, changes: dict[tuple[str, str, str], float], note: dict[tuple[str, str], str]) -> None:
        self.sizes = self.trial(changes)
        self.notes.update(note)

    def search(self, grid: tuple, changes: Callable, holds: Callable[[CornerNumbers], bool],
               current: float) -> tuple[float, Evaluation]:
        """Least point of the grid whose changes hold at every corner, searched from the current size."""
        def passes(point):
            return all(holds(numbers) for _, numbers in self.numbers(self.trial(changes(point))).values())

        point = grid[least(grid, passes, nearest(grid, current))]
        return point, self.numbers(self.trial(changes(point)))

    def capacitor(self) -> None:
        share = self.spec.targets.ktc_share_v

        def changes(side):
            return {("vtc_ramp", "CR", "w"): side, ("vtc_ramp", "CR", "l"): side}

        side, evaluation = self.search(CAPACITOR_SIDES, changes, lambda numbers: math.sqrt(numbers["ktc"]) <= share,
                                       self.sizes["vtc_ramp"]["CR"]["w"])
        corner, worst = _worst(evaluation, lambda _, numbers: math.sqrt(numbers["ktc"]), greatest=True)
        capacitance = evaluation[corner][0]["cap_f"]
        self.settle(changes(side), {("vtc_ramp", "CR"): (
            f"ramp capacitor, least square side whose kT/C meets the {share * 1e3:g} mV share at every corner: "
            f"sqrt(kT/C) = {worst * 1e3:.4f} mV at {corner}, where C = {capacitance * 1e12:.3f} pF")})
        self.log.append(f"CR {side:g} um square, sqrt(kT/C) {worst * 1e3:.4f} mV at {corner}")

    def ramp_current(self) -> None:
        slope_min = self.spec.targets.slope_min_v_per_s

        def changes(count):
            return {("vtc_ramp", "MPS", "m"): count, ("vtc_ramp", "MPK", "m"): count}

        count, evaluation = self.search(UNIT_COUNTS, changes, lambda numbers: numbers["slope"] >= slope_min,
                                        self.sizes["vtc_ramp"]["MPS"]["m"])
        corner, slowest = _worst(evaluation, lambda _, numbers: numbers["slope"], greatest=False)
        self.settle(changes(count), {
            ("vtc_ramp", "MPS"): (f"ramp source, {count} units of MPR: least count whose slope I/C reaches "
                                  f"{slope_min * 1e-6:g} V/us at every corner, {slowest * 1e-6:.3f} V/us at {corner}"),
            ("vtc_ramp", "MPK"): f"ramp cascode, one per source unit, {count} in all"})
        self.log.append(f"MPS m = {count}, slowest slope {slowest * 1e-6:.3f} V/us at {corner}")

    def reset_limit(self) -> None:
        fall_max = self.rules.reset_fall_max_v_per_s
        evaluation = self.numbers(self.sizes)
        flow = devices.currents(self.sizes, self.spec.targets.bias_a)
        replica = flow.reset - flow.ramp
        unit = devices._strength(self.sizes, "sizes", "vtc_ramp", "MNR")
        per_count = devices._strength(self.sizes, "sizes", "vtc_ramp", "MNI") / self.sizes["vtc_ramp"]["MNI"]["m"]

        # fastest fall that keeps the pair safe at tt; the other corners move with the capacitor
        typical = evaluation["tt"][0] if "tt" in evaluation else next(iter(evaluation.values()))[0]

        def fall(count, measured):
            limit = replica * count * per_count / unit
            return equations.value("reset_fall", {equations.I_limit: limit, equations.I: measured["ramp_mid_a"],
                                                  equations.C: measured["cap_f"]})

        allowed = [count for count in UNIT_COUNTS if 0 < fall(count, typical) <= fall_max]
        if not allowed:
            raise StartError(f"no count of MNI falls at most {fall_max * 1e-6:g} V/us and above zero at tt")
        count = allowed[-1]
        corner, fastest = _worst(evaluation, lambda measured, _: fall(count, measured), greatest=True)
        slowest_corner, slowest = _worst(evaluation, lambda measured, _: fall(count, measured), greatest=False)

        # the fall from the clamp leaves the reset level time to settle
        room = self.spec.targets.reset_high_s - self.rules.reset_settle_s
        for name, (measured, _) in evaluation.items():
            time = (measured["clamp_v"] - measured["reset_level_v"]) / fall(count, measured)
            if time > room:
                raise StartError(f"{name}: RAMP falls from the clamp in {time * 1e9:.0f} ns with MNI m = {count}, "
                                 f"more than the {room * 1e9:.0f} ns before the reset level must settle")
        self.settle({("vtc_ramp", "MNI", "m"): count}, {("vtc_ramp", "MNI"): (
            f"reset current limit, {count} units of the replica: largest count whose fall (I_limit - I)/C stays at "
            f"most {fall_max * 1e-6:g} V/us at tt, {fastest * 1e-6:.2f} V/us at {corner} and "
            f"{slowest * 1e-6:.2f} V/us at {slowest_corner}; the fall from the clamp leaves "
            f"{self.rules.reset_settle_s * 1e9:.0f} ns of the reset for the reset level to settle")})
        self.log.append(f"MNI m = {count}, fall {fastest * 1e-6:.2f} V/us at {corner}")

    def source_length(self) -> None:
        share = self.spec.targets.ramp_share_v

        def changes(length):
            return {("vtc_ramp", device, "l"): length for device in ("MPS", "MPR", "MPD")}

        length, evaluation = self.search(SOURCE_LENGTHS, changes, lambda numbers: math.sqrt(numbers["ramp"]) <= share,
                                         self.sizes["vtc_ramp"]["MPS"]["l"])
        corner, worst = _worst(evaluation, lambda _, numbers: math.sqrt(numbers["ramp"]), greatest=True)
        room_corner, room = _worst(evaluation, lambda _, numbers: numbers["ramp_source_at_b"], greatest=False)
        if room < 0:
            raise StartError(f"ramp source length {length:g} um meets the noise share but leaves {room:.3f} V "
                             f"at RAMP = B at {room_corner}")
        note = (f"least length whose ramp noise meets the {share * 1e3:g} mV share at every corner, "
                f"{worst * 1e3:.3f} mV at {corner}; {room:.3f} V left to source and cascode at RAMP = B "
                f"at {room_corner}")
        self.settle(changes(length), {("vtc_ramp", "MPS"): self.notes.get(("vtc_ramp", "MPS"), "ramp source") +
                                      f"; {length:g} um long, the " + note,
                                      ("vtc_ramp", "MPR"): f"ramp reference diode at 5 uA, as long as the source",
                                      ("vtc_ramp", "MPD"): "dummies at both ends of the source array, as long as "
                                                           "the source, every terminal on VDD"})
        self.log.append(f"MPS, MPR, MPD l = {length:g} um, ramp noise {worst * 1e3:.3f} mV at {corner}")

    def comparator_set(self, count: int, reference: Evaluation) -> tuple[dict, dict]:
        """Tail of count units with the folding sources, bootstrap and loads that follow from it."""
        sizes = self.sizes["vtc_comparator"]
        bias = self.spec.targets.bias_a
        measured = reference["tt"][0] if "tt" in reference else next(iter(reference.values()))[0]
        changes = {("vtc_comparator", "MNT", "m"): count}
        for device in ("MPF1", "MPF2"):
            changes[("vtc_comparator", device, "m")] = count + 1
        trial = self.trial(changes)
        flow = devices.currents(trial, bias)

        # bootstrap source by length at the unit's width, the sink kept
        tail = flow.tail
        bootstrap_net = min(self.rules.bootstrap_max_a, self.rules.bootstrap_share * tail)
        unit = devices._strength(trial, "sizes", "vtc_comparator", "MPB")
        width = sizes["MPS"]["w"]
        length = snap_up(width * flow.bias / (unit * (bootstrap_net + flow.sink)), 1.0)
        changes[("vtc_comparator", "MPS", "l")] = length
        flow = devices.currents(self.trial(changes), bias)

        # R_s in whole stripes for the collector offset
        stripe = measured["rs_ohm"] / (sizes["RS"]["b"] + 1)
        stripes = max(1, round(self.rules.collector_offset_v / flow.bootstrap_net / stripe))
        changes[("vtc_comparator", "RS", "b")] = stripes - 1

        # loads for the balance level, scaled by length
        per_length = measured["load_ohm"] / sizes["RL1"]["l"]
        load = self.rules.load_level_v / flow.cascode
        for device in ("RL1", "RL2"):
            changes[("vtc_comparator", device, "l")] = max(LENGTH_STEP, round(load / per_length / LENGTH_STEP) *
                                                           LENGTH_STEP)
        flow = devices.currents(self.trial(changes), bias)
        notes = {
            ("vtc_comparator", "MNT"): (f"tail, {count} units, {flow.tail * 1e6:.4g} uA, the plan's tail, since the "
                                        "layer has no delay relation; its comparator noise meets the "
                                        f"{self.spec.targets.comparator_share_v * 1e3:g} mV share at every corner"),
            ("vtc_comparator", "MPF1"): f"folding source, {count + 1} units, one unit over the tail",
            ("vtc_comparator", "MPF2"): "folding source, as MPF1",
            ("vtc_comparator", "MPS"): (f"bootstrap source at {length:g} um, {flow.bootstrap * 1e6:.3g} uA into X, "
                                        f"I_s = {flow.bootstrap_net * 1e6:.3g} uA: the lesser of "
                                        f"{self.rules.bootstrap_max_a * 1e6:g} uA and {self.rules.bootstrap_share:g} "
                                        "of the tail"),
            ("vtc_comparator", "RS"): (f"R_s, {stripes} stripes of rppd, I_s R_s near "
                                       f"{self.rules.collector_offset_v:g} V at tt; n-well tied to E"),
            ("vtc_comparator", "RL1"): (f"load, I_cascode R_L = {self.rules.load_level_v:g} V at balance with "
                                        f"{flow.cascode * 1e6:.3g} uA"),
            ("vtc_comparator", "RL2"): "load, as RL1",
        }
        return changes, notes

    def comparator(self) -> None:
        share = self.spec.targets.comparator_share_v
        floor = self.spec.targets.folding_source_v
        vce = self.spec.row("hbt_vce").high
        reference = self.numbers(self.sizes)

        # the tail comes from the plan and the layer's relations check it
        count = round(self.rules.tail_a / self.spec.targets.bias_a)
        if count < 1 or abs(count * self.spec.targets.bias_a - self.rules.tail_a) > 1e-9:
            raise StartError(f"a tail of {self.rules.tail_a * 1e6:g} uA is not a whole number of "
                             f"{self.spec.targets.bias_a * 1e6:g} uA units")
        changes, notes = self.comparator_set(count, reference)
        evaluation = self.numbers(self.trial(changes))
        checks = (("comparator noise", lambda numbers: share - math.sqrt(numbers["comparator"])),
                  ("cascode_drain", lambda numbers: numbers["cascode_drain"]),
                  ("second_stage", lambda numbers: numbers["second_stage"]),
                  ("fold_at_b", lambda numbers: numbers["fold_at_b"] - floor),
                  ("vce_at_a", lambda numbers: vce - numbers["vce_at_a"]),
                  ("tail_at_a", lambda numbers: numbers["tail_at_a"] - self.spec.targets.tail_v))
        for name, margin in checks:
            corner, least_margin = _worst(evaluation, lambda _, numbers: margin(numbers), greatest=False)
            if least_margin < 0:
                raise StartError(f"a tail of {count} units fails {name} at {corner} by {-least_margin:.4g}")
        corner, worst = _worst(evaluation, lambda _, numbers: math.sqrt(numbers["comparator"]), greatest=True)
        notes[("vtc_comparator", "MNT")] += f", {worst * 1e3:.3f} mV at {corner}"
        self.settle(changes, notes)
        self.log.append(f"MNT m = {count}, comparator noise {worst * 1e3:.3f} mV at {corner}")

    def run(self) -> dict:
        for step in (self.capacitor, self.ramp_current, self.reset_limit, self.source_length, self.comparator):
            step()
        return self.sizes


def _format(key: str, value) -> str:
    if key in ("w", "l"):
        return str(float(round(value, 4)))
    return str(int(value))


def write(source: Path | str, output: Path | str, sizes: dict, notes: dict[tuple[str, str], str],
          header: str) -> None:
    """Changed values and notes are edited into a copy of the source file, so its groups and comments stay."""
    text = Path(source).read_text()
    lines = text.split("\n")
    if not lines[0].startswith("#"):
        raise StartError(f"{source}: the first line is not the comment that names the sizes' origin")
    text = "\n".join([f"# {header}"] + lines[1:])
    for block, table in sizes.items():
        if not isinstance(table, dict):
            continue
        for device, fields in table.items():
            start = text.find(f"[{block}.{device}]\n")
            if start < 0:
                raise StartError(f"{source}: no table [{block}.{device}]")
            end = text.find("\n[", start + 1)
            end = len(text) if end < 0 else end
            body = text[start:end]
            for key, value in fields.items():
                if key in ("model", "note"):
                    continue
                body, count = re.subn(rf"\n{key} = [^\n]*", f"\n{key} = {_format(key, value)}", body)
                if count != 1:
                    raise StartError(f"{source}: [{block}.{device}] has no single {key}")
            if (block, device) in notes:
                note = notes[(block, device)].replace("\\", "\\\\").replace('"', '\\"')
                body, count = re.subn(r'\nnote = "[^\n]*"', lambda _: f'\nnote = "{note}"', body)
                if count != 1:
                    raise StartError(f"{source}: [{block}.{device}] has no single note")
            text = text[:start] + body + text[end:]
    Path(output).write_text(text)
