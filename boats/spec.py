from __future__ import annotations

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"
LIMITS = Path("signoff") / "vtc.limits.toml"
TARGETS = Path("design") / "vtc.targets.toml"
CORNER_MODELS = ("res", "cap", "hbt")
ROW_KEYS = {"name", "figure", "min", "max", "unit", "about", "cell", "stretch", "at", "corners", "reason", "samples",
            "statistic", "out_of_reach"}


class SpecError(Exception):
    """One line that names the file and the key."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str
    hbt: str


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    low: float | None
    high: float | None
    unit: str
    samples: int
    corners: tuple[str, ...]
    stretch: bool
    at: tuple[tuple[str, tuple[float, ...]], ...] = ()


@dataclass(frozen=True)
class Targets:
    bits: int
    window_low_v: float
    window_high_v: float
    frequency_hz: float
    reset_high_s: float
    reset_low_s: float
    slope_min_v_per_s: float
    reset_level_min_v: float
    reset_level_max_v: float
    supply_v: float
    bias_a: float
    load_f: float
    band_low_hz: float
    ktc_share_v: float
    ramp_share_v: float
    comparator_share_v: float
    folding_source_v: float
    tail_v: float
    gate_floor_v: float
    comparator_delay_s: float


@dataclass(frozen=True)
class Spec:
    kit: str
    corners: tuple[Corner, ...]
    rows: tuple[Row, ...]
    targets: Targets
    limits_path: str

    def corner(self, name: str) -> Corner:
        for corner in self.corners:
            if corner.name == name:
                return corner
        known = ", ".join(corner.name for corner in self.corners)
        raise SpecError(f"{self.limits_path}: unknown corner {name!r} (corners: {known})")

    def row(self, name: str) -> Row:
        for row in self.rows:
            if row.name == name:
                return row
        raise SpecError(f"{self.limits_path}: no [[spec]] row named {name!r}")

    def row_corners(self, row: Row) -> tuple[Corner, ...]:
        return tuple(self.corner(name) for name in row.corners) if row.corners else self.corners


def _load(path: Path) -> dict:
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except FileNotFoundError:
        raise SpecError(f"{path}: file not found") from None
    except OSError as error:
        raise SpecError(f"{path}: cannot read: {error.strerror or error}") from None
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: bad TOML: {error}") from None


def _number(path: Path, table: dict, key: str, where: str, positive: bool = False) -> float:
    if key not in table:
        raise SpecError(f"{path}: {where} has no key {key!r}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpecError(f"{path}: {where} {key} = {value!r} is not a finite number")
    if positive and not value > 0:
        raise SpecError(f"{path}: {where} {key} = {value!r} is not above zero")
    return float(value)


def _text(path: Path, table: dict, key: str, where: str, default: str | None = None) -> str:
    if key not in table:
        if default is not None:
            return default
        raise SpecError(f"{path}: {where} has no key {key!r}")
    value = table[key]
    if not isinstance(value, str) or not value:
        raise SpecError(f"{path}: {where} {key} = {value!r} is not a name")
    return value


def _table(path: Path, data: dict, key: str) -> dict:
    table = data.get(key)
    if not isinstance(table, dict):
        raise SpecError(f"{path}: missing [{key}] table")
    return table


def _tables(path: Path, data: dict, key: str, required: bool) -> list[dict]:
    tables = data.get(key, [])
    if not isinstance(tables, list) or not all(isinstance(table, dict) for table in tables):
        raise SpecError(f"{path}: {key} is not a list of [[{key}]] tables")
    if required and not tables:
        raise SpecError(f"{path}: no [[{key}]] tables")
    return tables


def _named(path: Path, table: dict, key: str, index: int) -> tuple[str, str]:
    name = _text(path, table, "name", f"[[{key}]] {index + 1}")
    return name, f"[[{key}]] {name}"


# at conditions, a number or a list of numbers for each key
def _at(path: Path, table: dict, where: str) -> tuple[tuple[str, tuple[float, ...]], ...]:
    at = table.get("at", {})
    if not isinstance(at, dict):
        raise SpecError(f"{path}: {where} at = {at!r} is not a table such as {{ vdd = 3.3 }}")
    conditions = []
    for key, values in at.items():
        if not re.fullmatch(r"[A-Za-z_]\w*", key):
            raise SpecError(f"{path}: {where} at key {key!r} is not a name")
        values = values if isinstance(values, list) else [values]
        if not values or not all(not isinstance(value, bool) and isinstance(value, (int, float))
                                 and math.isfinite(value) for value in values):
            raise SpecError(f"{path}: {where} at.{key} = {at[key]!r} is not a finite number or a list of them")
        conditions.append((key, tuple(float(value) for value in values)))
    return tuple(conditions)


def _rows(path: Path, data: dict, names: list[str]) -> tuple[Row, ...]:
    rows = []
    for index, table in enumerate(_tables(path, data, "spec", required=False)):
        name, where = _named(path, table, "spec", index)

        # a misspelt key such as sample = 30 would otherwise leave a row unsampled
        unknown = sorted(set(table) - ROW_KEYS)
        if unknown:
            raise SpecError(f"{path}: {where} has unknown key {unknown[0]!r}")
        low = _number(path, table, "min", where) if "min" in table else None
        high = _number(path, table, "max", where) if "max" in table else None
        if low is None and high is None:
            raise SpecError(f"{path}: {where} has neither min nor max")
        samples = table.get("samples", 0)
        if isinstance(samples, bool) or not isinstance(samples, int) or samples < 0:
            raise SpecError(f"{path}: {where} samples = {samples!r} is not a count")
        row_corners = table.get("corners", [])
        if not isinstance(row_corners, list) or not all(isinstance(item, str) for item in row_corners):
            raise SpecError(f"{path}: {where} corners = {row_corners!r} is not a list of names")
        for item in row_corners:
            if item not in names:
                raise SpecError(f"{path}: {where} corners names unknown corner {item!r}")
        at = _at(path, table, where)
        stretch = table.get("stretch", False)
        if not isinstance(stretch, bool):
            raise SpecError(f"{path}: {where} stretch = {stretch!r} is not true or false")
        rows.append(Row(name, _text(path, table, "figure", where), low, high, table.get("unit", ""), samples,
                        tuple(row_corners), stretch, at))
    return tuple(rows)


def read_limits(path: Path) -> tuple[str, tuple[Corner, ...], tuple[Row, ...]]:
    data = _load(path)

    # kit
    kit = _text(path, data, "kit", "top level")
    if kit != KIT:
        raise SpecError(f"{path}: kit = {kit!r} is not {KIT}, the only kit this tool sizes for")

    # corners
    corners = []
    for index, table in enumerate(_tables(path, data, "corner", required=True)):
        name, where = _named(path, table, "corner", index)
        process = _text(path, table, "process", where)
        if process not in ("tt", "ss", "ff", "sf", "fs"):
            raise SpecError(f"{path}: {where} process = {process!r} is not tt, ss, ff, sf or fs")
        models = {}
        for key in CORNER_MODELS:
            models[key] = _text(path, table, key, where, default="typ")
            if models[key] not in ("typ", "bcs", "wcs"):
                raise SpecError(f"{path}: {where} {key} = {models[key]!r} is not typ, bcs or wcs")
        corners.append(Corner(name, process, _number(path, table, "vdd", where, positive=True),
                              _number(path, table, "temp", where), **models))
    names = [corner.name for corner in corners]
    if len(set(names)) != len(names):
        raise SpecError(f"{path}: a [[corner]] name is used twice")

    return kit, tuple(corners), _rows(path, data, names)


def read_targets(path: Path) -> Targets:
    data = _load(path)
    window, converter, ramp = (_table(path, data, key) for key in ("window", "converter", "ramp"))
    supply, bias, load = (_table(path, data, key) for key in ("supply", "bias", "load"))
    noise, headroom = _table(path, data, "noise"), _table(path, data, "headroom")

    # whole bits
    if "bits" not in converter:
        raise SpecError(f"{path}: [converter] has no key 'bits'")
    bits = converter["bits"]
    if isinstance(bits, bool) or not isinstance(bits, int) or bits < 1:
        raise SpecError(f"{path}: [converter] bits = {bits!r} is not a whole number of bits")

    low = _number(path, window, "low_v", "[window]")
    high = _number(path, window, "high_v", "[window]")
    if not high > low:
        raise SpecError(f"{path}: [window] high_v {high} is not above low_v {low}")
    reset_min = _number(path, ramp, "reset_level_min_v", "[ramp]", positive=True)
    reset_max = _number(path, ramp, "reset_level_max_v", "[ramp]", positive=True)
    if not reset_max >= reset_min:
        raise SpecError(f"{path}: [ramp] reset_level_max_v {reset_max} is below reset_level_min_v {reset_min}")

    return Targets(
        bits=bits, window_low_v=low, window_high_v=high,
        frequency_hz=_number(path, converter, "frequency_mhz", "[converter]", positive=True) * 1e6,
        reset_high_s=_number(path, converter, "reset_high_ns", "[converter]", positive=True) * 1e-9,
        reset_low_s=_number(path, converter, "reset_low_ns", "[converter]", positive=True) * 1e-9,
        slope_min_v_per_s=_number(path, ramp, "slope_min_v_per_us", "[ramp]", positive=True) * 1e6,
        reset_level_min_v=reset_min, reset_level_max_v=reset_max,
        supply_v=_number(path, supply, "nominal_v", "[supply]", positive=True),
        bias_a=_number(path, bias, "current_ua", "[bias]", positive=True) * 1e-6,
        load_f=_number(path, load, "out_ff", "[load]", positive=True) * 1e-15,
        band_low_hz=_number(path, noise, "band_low_hz", "[noise]", positive=True),
        ktc_share_v=_number(path, noise, "ktc_share_mv", "[noise]", positive=True) * 1e-3,
        ramp_share_v=_number(path, noise, "ramp_share_mv", "[noise]", positive=True) * 1e-3,
        comparator_share_v=_number(path, noise, "comparator_share_mv", "[noise]", positive=True) * 1e-3,
        folding_source_v=_number(path, headroom, "folding_source_v", "[headroom]", positive=True),
        tail_v=_number(path, headroom, "tail_v", "[headroom]", positive=True),
        gate_floor_v=_number(path, headroom, "gate_floor_v", "[headroom]", positive=True),
        comparator_delay_s=_number(path, headroom, "comparator_delay_ns", "[headroom]", positive=True) * 1e-9,
    )


def read_spec(limits: Path | str = LIMITS, targets: Path | str = TARGETS) -> Spec:
    kit, corners, rows = read_limits(Path(limits))
    return Spec(kit, corners, rows, read_targets(Path(targets)), str(limits))


def read_rows(path: Path | str, corners: tuple[Corner, ...]) -> tuple[Row, ...]:
    """The [[spec]] rows of a project file, which includes the limits file and names no kit or corners."""
    path = Path(path)
    return _rows(path, _load(path), [corner.name for corner in corners])
