from __future__ import annotations

import re
import sys
import tomllib
from bisect import bisect_left
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from pathlib import Path, PurePosixPath

KIT_LIBRARY = "sg13g2_pr"
SIZE_KEYS = ("w", "l", "ng", "m", "b", "nx")
MICRON_KEYS = ("w", "l")

# The kit's npn symbols read Nx, so an instance's nx=2 never reaches the netlist.
ATTRIBUTE_NAME = {"nx": "Nx"}

SCALE = {"t": "1e12", "g": "1e9", "meg": "1e6", "k": "1e3", "m": "1e-3", "u": "1e-6",
         "n": "1e-9", "p": "1e-12", "f": "1e-15", "a": "1e-18"}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)\s*(meg|[tgkmunpfa])?m?",
                    re.IGNORECASE)

# record tags of the file format and the numbers each carries before its attributes
ONE_BLOCK = set("vGKVSEF")
NUMBER_COUNT = {"L": 5, "B": 5, "A": 6, "N": 4}
ATTRIBUTE_KEY = re.compile(r"([A-Za-z_][\w.]*)=")


class SchematicError(Exception):
    pass


@dataclass
class Instance:
    symbol: str
    attributes: dict[str, str]
    path: str
    line: int

    @property
    def name(self) -> str:
        return self.attributes.get("name", "")

    @property
    def is_kit_device(self) -> bool:
        return PurePosixPath(self.symbol).parent.name == KIT_LIBRARY


@dataclass
class Entry:
    model: str
    sizes: dict[str, Decimal]


def number(text: str) -> Decimal:
    """A SPICE number with an optional scale and unit: 4u, 4e-6 and 4.0 um are all 4e-6."""
    found = NUMBER.fullmatch(text.strip())
    if not found:
        raise ValueError(f"not a number: {text!r}")
    value = Decimal(found.group(1))
    scale = found.group(2)
    return value * Decimal(SCALE[scale.lower()]) if scale else value


class _Scanner:
    def __init__(self, text: str, path: str):
        self.text = text
        self.path = path
        self.pos = 0
        self.start = 0
        self.newlines = [i for i, c in enumerate(text) if c == "\n"]

    def line(self, pos: int) -> int:
        return bisect_left(self.newlines, pos) + 1

    def fail(self, message: str):
        record = self.text[self.start:].split("\n", 1)[0]
        raise SchematicError(f"{self.path}:{self.line(self.start)}: garbled record "
                             f"{record!r}: {message}")

    def skip(self, newlines: bool):
        blanks = " \t\r\n" if newlines else " \t\r"
        while self.pos < len(self.text) and self.text[self.pos] in blanks:
            self.pos += 1

    def block(self) -> str:
        self.skip(newlines=False)
        if not self.text.startswith("{", self.pos):
            self.fail("expected '{'")
        self.pos += 1
        out = []
        while self.pos < len(self.text):
            c = self.text[self.pos]
            # xschem escapes braces and backslashes inside a block with a backslash
            if c == "\\" and self.pos + 1 < len(self.text):
                out.append(self.text[self.pos + 1])
                self.pos += 2
                continue
            self.pos += 1
            if c == "}":
                return "".join(out)
            out.append(c)
        self.fail("'{' never closed")

    def word(self) -> str:
        self.skip(newlines=False)
        start = self.pos
        while self.pos < len(self.text) and self.text[self.pos] not in " \t\r\n{}":
            self.pos += 1
        if start == self.pos:
            self.fail("a field is missing")
        return self.text[start:self.pos]

    def numbers(self, count: int) -> list[float]:
        values = []
        for _ in range(count):
            token = self.word()
            try:
                values.append(float(token))
            except ValueError:
                self.fail(f"expected a number, got {token!r}")
        return values

    def end_of_record(self):
        self.skip(newlines=False)
        if self.pos < len(self.text) and self.text[self.pos] != "\n":
            self.fail(f"unexpected text after the record: {self.text[self.pos:].splitlines()[0]!r}")


def _attributes(block: str, where: str) -> tuple[dict[str, str], list[str]]:
    attributes, stray = {}, []
    pos = 0
    while True:
        while pos < len(block) and block[pos].isspace():
            pos += 1
        if pos == len(block):
            return attributes, stray
        found = ATTRIBUTE_KEY.match(block, pos)
        if not found:
            # xschem skips a word without '=', as in the kit's own simulator blocks
            stray.append(block[pos:].split()[0])
            pos += len(stray[-1])
            continue
        key = found.group(1)
        pos = found.end()
        if block.startswith('"', pos):
            # quoted value; a backslash escapes the next character
            pos += 1
            value = []
            while pos < len(block) and block[pos] != '"':
                if block[pos] == "\\" and pos + 1 < len(block):
                    pos += 1
                value.append(block[pos])
                pos += 1
            if pos == len(block):
                raise SchematicError(f"{where}: quote of {key} never closed")
            pos += 1
            attributes[key] = "".join(value)
        else:
            end = pos
            while end < len(block) and not block[end].isspace():
                end += 1
            attributes[key] = block[pos:end]
            pos = end


def _records(scan: _Scanner, instances: list[Instance], closing: str | None):
    while True:
        scan.skip(newlines=True)
        if scan.pos == len(scan.text):
            if closing:
                scan.fail(f"embedded symbol never closed with '{closing}'")
            return
        tag = scan.text[scan.pos]
        scan.start = scan.pos
        scan.pos += 1
        if tag == closing:
            scan.end_of_record()
            return
        if tag in ONE_BLOCK:
            scan.block()
        elif tag in NUMBER_COUNT:
            scan.numbers(NUMBER_COUNT[tag])
            scan.block()
        elif tag == "P":
            count = scan.numbers(2)[1]
            if count != int(count) or count < 1:
                scan.fail(f"bad point count {count}")
            scan.numbers(2 * int(count))
            scan.block()
        elif tag == "T":
            scan.block()
            scan.numbers(6)
            scan.block()
        elif tag == "C":
            symbol = scan.block()
            x, y, rotation, flip = scan.numbers(4)
            if rotation not in (0, 1, 2, 3) or flip not in (0, 1):
                scan.fail(f"bad rotation or flip: {rotation:g} {flip:g}")
            line = scan.line(scan.start)
            attributes, stray = _attributes(scan.block(), f"{scan.path}:{line}")
            instance = Instance(symbol, attributes, scan.path, line)
            if stray and instance.is_kit_device:
                scan.fail(f"attribute without '=': {stray[0]!r}")
            instances.append(instance)
        elif tag == "[":
            scan.end_of_record()
            _records(scan, [], "]")
            continue
        else:
            scan.fail("unknown record")
        scan.end_of_record()


def read_schematic(path: str | Path) -> list[Instance]:
    """Every instance of an xschem .sch file, in file order."""
    try:
        text = Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as e:
        raise SchematicError(f"{path}: cannot read: {getattr(e, 'strerror', None) or e}") from None
    instances: list[Instance] = []
    _records(_Scanner(text, str(path)), instances, None)
    return instances


def read_sizes(path: str | Path) -> dict[str, dict[str, Entry]]:
    """Sizes by cell and device; w and l are read in um and returned in m."""
    try:
        with open(path, "rb") as f:
            table = tomllib.load(f, parse_float=Decimal)
    except OSError as e:
        raise SchematicError(f"{path}: cannot read: {e.strerror or e}") from None
    except tomllib.TOMLDecodeError as e:
        raise SchematicError(f"{path}: {e}") from None

    # cells, then devices
    cells: dict[str, dict[str, Entry]] = {}
    for cell, devices in table.items():
        if not isinstance(devices, dict):
            raise SchematicError(f"{path}: {cell} is not a table of devices")
        cells[cell] = {}
        for name, fields in devices.items():
            key = f"{cell}.{name}"
            if not isinstance(fields, dict):
                raise SchematicError(f"{path}: {key} is not a table")
            model = fields.get("model")
            if not isinstance(model, str) or not model:
                raise SchematicError(f"{path}: {key} has no model")
            # sizes in m, counts as they are
            sizes = {}
            for size, value in fields.items():
                if size in ("model", "note"):
                    continue
                if size.lower() in sizes or size != size.lower():
                    raise SchematicError(f"{path}: {key}.{size}: size keys are lower case and unique")
                if isinstance(value, bool) or not isinstance(value, (int, Decimal)):
                    raise SchematicError(f"{path}: {key}.{size} = {value!r} is not a number")
                value = Decimal(value)
                sizes[size] = value * Decimal("1e-6") if size in MICRON_KEYS else value
            cells[cell][name] = Entry(model, sizes)
    if not any(cells.values()):
        raise SchematicError(f"{path}: no devices")
    return cells


def _show(size: str, value: Decimal) -> str:
    if size in MICRON_KEYS:
        return f"{(value * Decimal('1e6')).normalize():f} um"
    return f"{value.normalize():f}"


def _compare(key: str, device: Instance, entry: Entry) -> list[str]:
    where = f"{key} ({Path(device.path).name}:{device.line})"
    found = []

    # model and netlisting
    model = device.attributes.get("model")
    if model is None:
        found.append(f"{where}: no model attribute, the sizes file has {entry.model}")
    elif model != entry.model:
        found.append(f"{where}: model {model}, the sizes file has {entry.model}")
    ignore = device.attributes.get("spice_ignore", "false").lower()
    if ignore not in ("false", "0"):
        found.append(f"{where}: spice_ignore={ignore} leaves it out of the netlist")

    # sizes on either side
    sizes = set(entry.sizes) | {s for s in SIZE_KEYS if ATTRIBUTE_NAME.get(s, s) in device.attributes}
    for size in sorted(sizes):
        attribute = ATTRIBUTE_NAME.get(size, size)
        text = device.attributes.get(attribute)
        if size not in entry.sizes:
            found.append(f"{where}: {attribute}={text} on the instance, none in the sizes file")
            continue
        want = _show(size, entry.sizes[size])
        if text is None:
            found.append(f"{where}: {attribute} not set on the instance, the sizes file has {want}")
            continue
        try:
            value = number(text)
        except (ValueError, InvalidOperation):
            raise SchematicError(f"{device.path}:{device.line}: {key} {attribute}={text!r} "
                                 "is not a number") from None
        if value != entry.sizes[size]:
            found.append(f"{where}: {attribute}={text}, the sizes file has {want}")
    return found


def differences(schematics: dict[str, list[Instance]],
                sizes: dict[str, dict[str, Entry]]) -> list[str]:
    """Compare kit devices by cell (the schematic's file name) against the sizes file."""
    found = []

    # kit devices by cell and name
    devices: dict[str, dict[str, Instance]] = {}
    for cell, instances in schematics.items():
        devices[cell] = {}
        for device in instances:
            if not device.is_kit_device:
                continue
            if not device.name:
                raise SchematicError(f"{device.path}:{device.line}: kit device without a name")
            if device.name in devices[cell]:
                first = devices[cell][device.name]
                raise SchematicError(f"{device.path}:{device.line}: {device.name} is also "
                                     f"on line {first.line}")
            devices[cell][device.name] = device

    # entries without instances, instances without entries, then each pair
    for cell in sorted(set(devices) | set(sizes)):
        drawn, listed = devices.get(cell, {}), sizes.get(cell, {})
        for name in listed:
            if name not in drawn:
                where = f"{cell}.sch" if cell in devices else f"{cell}.sch (not given)"
                found.append(f"{cell}.{name}: in the sizes file, no instance in {where}")
        for name, device in drawn.items():
            if name not in listed:
                found.append(f"{cell}.{name} ({Path(device.path).name}:{device.line}): "
                             "kit device with no entry in the sizes file")
            else:
                found += _compare(f"{cell}.{name}", device, listed[name])
    return found


def check(schematic_paths: list[str | Path], sizes_path: str | Path) -> list[str]:
    schematics = {}
    for path in schematic_paths:
        cell = Path(path).stem
        if cell in schematics:
            raise SchematicError(f"{path}: a second schematic of cell {cell}")
        schematics[cell] = read_schematic(path)
    return differences(schematics, read_sizes(sizes_path))


if __name__ == "__main__":
    # exit 1 on a difference, 2 when the check cannot run
    if len(sys.argv) < 3:
        print("usage: python3 -m boats.schematic design/vtc.sizes.toml xschem/*.sch", file=sys.stderr)
        sys.exit(2)
    try:
        report = check(sys.argv[2:], sys.argv[1])
    except SchematicError as e:
        print(f"error: {e}", file=sys.stderr)
        sys.exit(2)
    print("\n".join(report) or f"{len(sys.argv) - 2} schematics agree with {sys.argv[1]}")
    sys.exit(1 if report else 0)
