from __future__ import annotations

import argparse
import math
import sys
from pathlib import Path

from boats import devices, equations
from boats.devices import DeviceError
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


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m boats")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("equations", help="print the derived numbers at each corner")
    command.add_argument("--limits", type=Path, default=LIMITS)
    command.add_argument("--targets", type=Path, default=TARGETS)
    command.add_argument("--sizes", type=Path, default=devices.SIZES)
    command.add_argument("--corner", help="comma-separated corners, all by default")
    command.add_argument("--keep", type=Path, help="folder for the device runs, kept afterwards")
    arguments = parser.parse_args(argv)
    try:
        return equations_command(arguments)
    except (SpecError, DeviceError, ValueError) as error:
        print(f"boats: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
