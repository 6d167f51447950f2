from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from boats.ngspice import corner_libraries as _libraries
from boats.spec import Corner, Spec, SpecError

DECK = Path(__file__).with_name("devices.sp")
SIZES = Path("design") / "vtc.sizes.toml"
WHITE_HZ = 10e6
AC_HIGH_HZ = 2e9
RAMP_NOISE_HIGH_HZ = 1e9

# figures the deck prints; each must appear once
FIGURES = ("vbe_v", "pair_gm_s", "rb_ohm", "replica_vsg_v", "rs_ohm", "fold_current_a", "fold_gm_s", "cascode_vth_v",
           "load_ohm", "reset_level_v", "ramp_mid_a", "bare_low_a", "bare_high_a", "source_gm_s",
           "source_alone_gm_s", "mos_gm_s", "source_vdsat_v", "ramp_cascode_vdsat_v", "clamp_v", "second_vsg_v",
           "second_tail_vdsat_v", "cap_f", "fold_density", "source_density", "mos_density")


class DeviceError(Exception):
    """One line naming the corner or file at fault."""


@dataclass(frozen=True)
class Currents:
    """Branch currents set by the mirror ratios of the sizes file, in amperes."""
    bias: float
    tail: float
    bootstrap: float
    sink: float
    bootstrap_net: float
    pair: float
    fold: float
    cascode: float
    ramp: float
    reset: float
    second_pair: float
    branches: tuple[tuple[str, float], ...]

    @property
    def supply(self) -> float:
        return self.bias + sum(current for _, current in self.branches)


@dataclass(frozen=True)
class Measured:
    corner: Corner
    figures: dict[str, float]
    stage_gain: tuple[tuple[float, float], ...]
    ramp_noise: tuple[tuple[float, float], ...]

    def __getitem__(self, name: str) -> float:
        return self.figures[name]


def read_sizes(path: Path | str = SIZES) -> dict[str, dict[str, dict]]:
    path = Path(path)
    try:
        with open(path, "rb") as stream:
            data = tomllib.load(stream)
    except FileNotFoundError:
        raise DeviceError(f"{path}: file not found") from None
    except tomllib.TOMLDecodeError as error:
        raise DeviceError(f"{path}: bad TOML: {error}") from None
    for block in ("vtc_ramp", "vtc_comparator"):
        if not isinstance(data.get(block), dict):
            raise DeviceError(f"{path}: missing [{block}.*] devices")
    return data


def _size(sizes: dict, path: str, block: str, device: str, key: str) -> float:
    table = sizes[block].get(device)
    if not isinstance(table, dict):
        raise DeviceError(f"{path}: no device [{block}.{device}]")
    value = table.get(key, 1 if key in ("m", "nx") else None)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise DeviceError(f"{path}: [{block}.{device}] {key} = {value!r} is not a positive number")
    return float(value)


def _strength(sizes: dict, path: str, block: str, device: str) -> float:
    """W/L times m: the share of current a device takes at a common gate."""
    return (_size(sizes, path, block, device, "w") / _size(sizes, path, block, device, "l")
            * _size(sizes, path, block, device, "m"))


def currents(sizes: dict, bias: float, path: str = str(SIZES)) -> Currents:
    def ratio(block: str, device: str, reference_block: str, reference: str) -> float:
        return _strength(sizes, path, block, device) / _strength(sizes, path, reference_block, reference)

    # NMOS units from the bias diode
    unit_ramp_reference = bias * ratio("vtc_ramp", "MNL1", "vtc_ramp", "MNB")
    unit_cascode_bias = bias * ratio("vtc_ramp", "MNL2", "vtc_ramp", "MNB")
    unit_ramp_pmos = bias * ratio("vtc_ramp", "MNL3", "vtc_ramp", "MNB")
    unit_comparator_pmos = bias * ratio("vtc_comparator", "MNP", "vtc_ramp", "MNB")
    tail = bias * ratio("vtc_comparator", "MNT", "vtc_ramp", "MNB")
    sink = bias * ratio("vtc_comparator", "MNG", "vtc_ramp", "MNB")

    # PMOS copies
    ramp = unit_ramp_reference * ratio("vtc_ramp", "MPS", "vtc_ramp", "MPR")
    reset_replica = unit_ramp_pmos * ratio("vtc_ramp", "MPP", "vtc_ramp", "MPB")
    clamp_pull = unit_ramp_pmos * ratio("vtc_ramp", "MPU", "vtc_ramp", "MPB")
    fold = unit_comparator_pmos * ratio("vtc_comparator", "MPF1", "vtc_comparator", "MPB")
    fold_other = unit_comparator_pmos * ratio("vtc_comparator", "MPF2", "vtc_comparator", "MPB")
    bootstrap = unit_comparator_pmos * ratio("vtc_comparator", "MPS", "vtc_comparator", "MPB")
    second_tail = unit_comparator_pmos * ratio("vtc_comparator", "MPT", "vtc_comparator", "MPB")
    stage_load = unit_comparator_pmos * ratio("vtc_comparator", "MPL", "vtc_comparator", "MPB")

    # I_s reaches E, so the pair shares what is left of the tail
    bootstrap_net = bootstrap - sink
    pair = (tail - bootstrap_net) / 2
    branches = (("ramp reference MNL1", unit_ramp_reference), ("cascode bias MNL2", unit_cascode_bias),
                ("ramp PMOS bias MNL3", unit_ramp_pmos), ("comparator PMOS bias MNP", unit_comparator_pmos),
                ("ramp source MPS", ramp), ("reset replica MPP", reset_replica), ("clamp pull-up MPU", clamp_pull),
                ("folding source MPF1", fold), ("folding source MPF2", fold_other),
                ("bootstrap source MPS", bootstrap), ("second-stage tail MPT", second_tail),
                ("common-source load MPL", stage_load))
    return Currents(bias=bias, tail=tail, bootstrap=bootstrap, sink=sink, bootstrap_net=bootstrap_net, pair=pair,
                    fold=fold, cascode=fold - pair, ramp=ramp, reset=ramp + reset_replica,
                    second_pair=second_tail / 2, branches=branches)


def deck_values(spec: Spec, sizes: dict, corner: Corner, path: str = str(SIZES)) -> dict[str, str]:
    targets = spec.targets
    flow = currents(sizes, targets.bias_a, path)
    mid = (targets.window_low_v + targets.window_high_v) / 2
    values = {
        "vdd": corner.vdd, "bias": flow.bias, "window_low": targets.window_low_v, "window_mid": mid,
        "window_high": targets.window_high_v,
        "pair_current": flow.pair, "sink_current": flow.sink, "cascode_current": flow.cascode,
        "reset_current": flow.reset, "ramp_current": flow.ramp, "second_pair_current": flow.second_pair,
        "bootstrap_current": flow.bootstrap, "half_emitter_current": flow.pair + flow.bootstrap_net,
        # near X at mid-window, where VBE and the bootstrap offset nearly cancel
        "collector_v": mid - 0.1, "emitter_guess_v": mid - 0.8,
        "far_pair_ohm": 100 / flow.pair, "far_half_ohm": 100 / (flow.pair + flow.bootstrap_net),
        "second_gate_v": 0.3, "second_tail_drain_v": 1.4,
        "band_low": targets.band_low_hz, "band_high": AC_HIGH_HZ, "ramp_noise_high": RAMP_NOISE_HIGH_HZ,
        "white_hz": WHITE_HZ,
    }
    for block, prefix in (("vtc_ramp", "ramp"), ("vtc_comparator", "comparator")):
        for device, table in sizes[block].items():
            for key in ("w", "l", "m", "b", "nx"):
                if key in table:
                    scale = 1e-6 if key in ("w", "l") else 1
                    values[f"{prefix}_{device.lower()}_{key}"] = table[key] * scale
    return {name: f"{value:.12g}" for name, value in values.items()}


def fill(template: str, values: dict[str, str]) -> str:
    def value(match: re.Match) -> str:
        name = match.group(1)
        if name not in values:
            raise DeviceError(f"{DECK.name}: no value for {{{name}}}")
        return values[name]
    return re.sub(r"\{(\w+)\}", value, template)


def _table(path: Path, corner: str) -> tuple[tuple[float, float], ...]:
    rows = []
    try:
        lines = path.read_text().split("\n")
    except OSError:
        raise DeviceError(f"{corner}: the deck wrote no {path.name}") from None
    for line in lines:
        tokens = line.split()
        if not tokens:
            continue
        try:
            frequency, value = float(tokens[0]), float(tokens[1])
        except (ValueError, IndexError):
            raise DeviceError(f"{corner}: {path.name}: garbled line {line!r}") from None
        if not (math.isfinite(frequency) and math.isfinite(value)):
            raise DeviceError(f"{corner}: {path.name}: non-finite line {line!r}")
        rows.append((frequency, value))
    if len(rows) < 2:
        raise DeviceError(f"{corner}: {path.name} holds fewer than 2 rows")
    return tuple(rows)


def parse(output: str, corner: str) -> dict[str, float]:
    found: dict[str, float] = {}
    for name, text in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)\s*$", output):
        if name in FIGURES:
            if name in found:
                raise DeviceError(f"{corner}: {name} printed twice")
            try:
                found[name] = float(text)
            except ValueError:
                raise DeviceError(f"{corner}: {name} = {text!r} is not a number") from None
            if not math.isfinite(found[name]):
                raise DeviceError(f"{corner}: {name} = {text} is not finite")
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise DeviceError(f"{corner}: the deck printed no {', '.join(missing)}")
    return found


def run_corner(spec: Spec, sizes: dict, corner: Corner, folder: Path, path: str = str(SIZES)) -> Measured:
    folder.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not kit.is_file():
        raise DeviceError(f"{kit}: the kit's .spiceinit is missing")
    shutil.copy(kit, folder / ".spiceinit")
    body = fill(DECK.read_text(), deck_values(spec, sizes, corner, path))
    title, rest = body.split("\n", 1)
    header = "\n".join(_libraries(corner) + [f".temp {corner.temp:g}"])
    (folder / "devices.sp").write_text(f"{title} at {corner.name}\n{header}\n{rest}\n.end\n")

    # one thread, fixed count of steps; a hung run is an error, not a zero
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    try:
        done = subprocess.run(["ngspice", "-b", "devices.sp"], cwd=folder, env=env, capture_output=True, text=True,
                              timeout=300)
    except FileNotFoundError:
        raise DeviceError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise DeviceError(f"{corner.name}: ngspice did not finish") from None
    output = done.stdout + done.stderr
    (folder / "devices.log").write_text(output)
    if done.returncode != 0 or re.search(r"(?mi)^(error|.*failed!|.*aborted)", output):
        raise DeviceError(f"{corner.name}: ngspice failed, see {folder / 'devices.log'}")
    return Measured(corner, parse(output, corner.name), _table(folder / "stage_gain.txt", corner.name),
                    _table(folder / "ramp_noise.txt", corner.name))


def run(spec: Spec, sizes: dict, corners: list[Corner] | None = None, folder: Path | None = None,
        path: str = str(SIZES)) -> dict[str, Measured]:
    corners = list(corners or spec.corners)
    with tempfile.TemporaryDirectory(prefix="boats-devices-") as scratch:
        base = Path(folder) if folder else Path(scratch)
        workers = max(1, min(len(corners), os.cpu_count() or 1))
        with ThreadPoolExecutor(max_workers=workers) as pool:
            jobs = {corner.name: pool.submit(run_corner, spec, sizes, corner, base / corner.name, path)
                    for corner in corners}
            return {name: job.result() for name, job in jobs.items()}
