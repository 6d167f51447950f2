from __future__ import annotations

import argparse
import math
import sys
from pathlib import Path

from boats import apply, devices, equations, judge, optimise, start
from boats.devices import DeviceError
from boats.judge import JudgeError
from boats.ngspice import RunnerError
from boats.optimise import OptimiseError
from boats.schematic import SchematicError
from boats.start import StartError
from boats.spec import LIMITS, TARGETS, SpecError, read_spec

# display unit, scale and whether the value is a power to be shown as its root
DISPLAY = {
    "s": ("ns", 1e9, False), "V/s": ("V/us", 1e-6, False), "V": ("V", 1, False), "A": ("uA", 1e6, False),
    "F": ("pF", 1e12, False), "Hz": ("MHz", 1e-6, False), "V^2": ("mV rms", 1e3, True), "V rms": ("mV rms", 1e3, False),
    "V^2/Hz": ("nV/rtHz", 1e9, True), "A^2/Hz": ("pA/rtHz", 1e12, True), "m^2": ("um2", 1e12, False),
    "% of swing": ("%", 1, False), "bits": ("bits", 1, False), "": ("", 1, False),
}

# figures of each corner, in print order
CORNER_ROWS = ("slope", "window_time", "time_lsb", "resolution", "tdc_range", "lead_in", "nyquist", "ktc", "ramp_time", "ramp",
               "ramp_thermal", "source_gamma", "noise_bandwidth", "comparator_hbt", "comparator_fold",
               "comparator_load", "fold_gamma", "comparator", "comparator_mos", "total", "comparator_share",
               "tail_tenth_total", "no_cascode", "collector", "fold_at_b", "fold_at_clamp", "gate_at_a", "vce_at_a",
               "cascode_drain", "tail_at_a", "ramp_source_at_b", "second_stage")

# limits that decide the design; the fault rows only say whether a fault can be caught
CHECKS = ("window_time", "lead_in", "total", "fold_at_b", "fold_at_clamp", "vce_at_a", "cascode_drain", "tail_at_a",
          "ramp_source_at_b", "second_stage")
FAULTS = ("tail_tenth_total", "no_cascode")


def shown(number: float, unit: str) -> tuple[str, str]:
    name, scale, root = DISPLAY[unit]
    number = math.sqrt(number) if root else number
    return f"{number * scale:.4g}", name


def table(rows: list[list[str]]) -> str:
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    lines = []
    for index, row in enumerate(rows):
        lines.append("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip())
        if index == 0:
            lines.append("  ".join("-" * width for width in widths))
    return "\n".join(lines)


def equations_command(arguments: argparse.Namespace) -> int:
    spec = read_spec(arguments.limits, arguments.targets)
    sizes = devices.read_sizes(arguments.sizes)
    flow = devices.currents(sizes, spec.targets.bias_a, str(arguments.sizes))
    corners = [spec.corner(name) for name in arguments.corner.split(",")] if arguments.corner else list(spec.corners)
    measured = devices.run(spec, sizes, corners, arguments.keep, str(arguments.sizes))
    numbers = {name: equations.evaluate(spec, flow, found) for name, found in measured.items()}

    # from the specification alone
    print("System numbers at the slowest slope of the targets")
    rows = [["figure", "formula", "value", "unit"]]
    for figure in equations.system(spec):
        text, unit = shown(figure.value, figure.unit)
        rows.append([figure.name, figure.formula, text, unit])
    print(table(rows))

    # mirror ratios
    print("\nBranch currents from the mirror ratios of the sizes file")
    rows = [["branch", "current", "unit"], ["IBIAS", f"{flow.bias * 1e6:.4g}", "uA"]]
    rows += [[name, f"{current * 1e6:.4g}", "uA"] for name, current in flow.branches]
    rows.append(["supply", f"{flow.supply * 1e6:.4g}", "uA"])
    print(table(rows))

    # each corner
    print("\nFigures at each corner, device values from one ngspice run of the kit's devices there")
    first = next(iter(numbers.values()))
    rows = [["figure", "formula", "unit"] + list(numbers)]
    for name in CORNER_ROWS:
        figure = first.figures[name]
        unit = shown(figure.value, figure.unit)[1]
        rows.append([name, figure.formula, unit] + [shown(numbers[corner].figures[name].value, figure.unit)[0]
                                                     for corner in numbers])
    print(table(rows))

    # limits
    print("\nLimits")
    failed = 0
    rows = [["figure", "limit", "corner", "value", "margin", "verdict"]]
    for name in CHECKS + FAULTS:
        worst, figure = equations.worst(numbers, name, fault=name in FAULTS)
        value, unit = shown(figure.value, figure.unit)
        margin, _ = shown(abs(figure.margin), figure.unit)
        sign = "-" if figure.margin < 0 else ""
        if name in FAULTS:
            verdict = "caught" if figure.margin > 0 else "not caught"
        else:
            verdict = "pass" if figure.margin >= 0 else "FAIL"
            failed += figure.margin < 0
        rows.append([name, figure.limit, worst, f"{value} {unit}", f"{sign}{margin} {unit}", verdict])
    print(table(rows))
    if failed:
        print(f"\n{failed} limit(s) failed")
    return 1 if failed else 0


def judge_command(arguments: argparse.Namespace) -> int:
    judgement = judge.judge_files(arguments.figures, arguments.limits, arguments.rows)

    # one line for each row
    rows = [["row", "figure", "limit", "worst", "value", "margin", "verdict"]]
    for result in judgement.results:
        value = "-" if result.value is None else f"{result.value:.6g} {result.unit}".rstrip()
        margin = "-" if result.margin is None else f"{result.margin:.4g} {result.unit}".rstrip()
        verdict = result.verdict + (" (stretch)" if result.stretch else "")
        rows.append([result.name, result.figure, result.limit, result.where or "-", value, margin, verdict])
    print(table(rows))

    # reasons and summary
    missing = [result for result in judgement.results if result.reason]
    if missing:
        print()
        for result in missing:
            print(f"{result.name}: {result.reason}")
    failing = judgement.failing
    print(f"\n{len(failing)} gating row(s) failed or missing" if failing else "\nevery gating row met")
    return 1 if failing else 0


def start_command(arguments: argparse.Namespace) -> int:
    spec = read_spec(arguments.limits, arguments.targets)
    rules = start.read_rules(arguments.targets)
    sizes = devices.read_sizes(arguments.sizes)
    job = start.Start(spec, rules, sizes, lambda trial: start.measure(spec, trial))
    job.run()
    print("\n".join(job.log))
    output = arguments.output or arguments.sizes
    start.write(arguments.sizes, output, job.sizes, job.notes,
                "Starting sizes of the voltage-to-time cell, written by python3 -m boats start from the equation layer.")
    print(f"written to {output}")
    return 0


def apply_command(arguments: argparse.Namespace) -> int:
    made = apply.apply(arguments.sizes, tuple(arguments.schematics))
    print("\n".join(made) or "the schematics already hold these sizes")
    return 0


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m boats")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("equations", help="print the derived numbers at each corner")
    command.add_argument("--limits", type=Path, default=LIMITS)
    command.add_argument("--targets", type=Path, default=TARGETS)
    command.add_argument("--sizes", type=Path, default=devices.SIZES)
    command.add_argument("--corner", help="comma-separated corners, all by default")
    command.add_argument("--keep", type=Path, help="folder for the device runs, kept afterwards")
    command.set_defaults(run=equations_command)
    command = commands.add_parser("judge", help="judge per-corner figures against the specification rows")
    command.add_argument("figures", type=Path, help="CSV of corner,sample,at,figure,value records")
    command.add_argument("--limits", type=Path, default=LIMITS)
    command.add_argument("--rows", type=Path, default=judge.ROWS, help="project file whose [[spec]] rows are added")
    command.set_defaults(run=judge_command)
    command = commands.add_parser("start", help="starting sizes from the equation layer")
    command.add_argument("--limits", type=Path, default=LIMITS)
    command.add_argument("--targets", type=Path, default=TARGETS)
    command.add_argument("--sizes", type=Path, default=devices.SIZES, help="sizes whose undecided devices are kept")
    command.add_argument("--output", type=Path, help="file to write, the sizes file by default")
    command.set_defaults(run=start_command)
    command = commands.add_parser("apply", help="stamp the sizes file into the schematics")
    command.add_argument("--sizes", type=Path, default=apply.SIZES)
    command.add_argument("schematics", type=Path, nargs="*", default=list(apply.SCHEMATICS))
    command.set_defaults(run=apply_command)
    command = commands.add_parser("optimise", help="size the cell by simulation, from the equation layer's bounds")
    command.add_argument("--trials", type=int, default=200, help="trials of each method")
    command.add_argument("--seed", type=int, default=1)
    command.add_argument("--method", default=",".join(optimise.METHODS), help="comma-separated methods")
    command.add_argument("--corner", default=",".join(optimise.CORNERS), help="comma-separated corners")
    command.add_argument("--workers", type=int, default=0, help="ngspice processes at once, the cores by default")
    command.add_argument("--population", type=int, default=20, help="population of NSGA-II")
    command.add_argument("--output", type=Path, default=Path("build") / "optimise")
    command.add_argument("--netlist", type=Path, default=Path("build") / "netlist" / "vtc.spice")
    command.add_argument("--sizes", type=Path, default=devices.SIZES)
    command.add_argument("--targets", type=Path, default=TARGETS)
    command.add_argument("--limits", type=Path, default=LIMITS)
    command.add_argument("--rows", type=Path, default=judge.ROWS, help="project file whose [[spec]] rows are added")
    command.add_argument("--dry-run", action="store_true", help="report, and leave the sizes file as it is")
    command.set_defaults(run=optimise.command)
    arguments = parser.parse_args(argv)
    try:
        return arguments.run(arguments)
    except (SpecError, DeviceError, JudgeError, SchematicError, StartError, OptimiseError, RunnerError,
            ValueError) as error:
        print(f"boats: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
