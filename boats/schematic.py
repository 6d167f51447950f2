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

# xschem record tags
ONE_BLOCK = set("vGKVSEF")
NUMBER_COUNT = {"L": 5, "B": 5, "A": 6, "N": 4}     # numbers before the block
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
    """The scale is read as SPICE reads it, so 4m is 4e-3, not 4 metres; m is the only unit taken, as in 4.0 um."""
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
        self.position = 0
        self.start = 0
        self.newlines = [index for index, char in enumerate(text) if char == "\n"]

    def line(self, position: int) -> int:
        return bisect_left(self.newlines, position) + 1

    def fail(self, message: str):
        record = self.text[self.start:].split("\n", 1)[0]
        raise SchematicError(f"{self.path}:{self.line(self.start)}: garbled record "
                             f"{record!r}: {message}")

    def skip(self, newlines: bool):
        blanks = " \t\r\n" if newlines else " \t\r"
        while self.position < len(self.text) and self.text[self.position] in blanks:
            self.position += 1

    def block(self) -> str:
        self.skip(newlines=False)
        if not self.text.startswith("{", self.position):
            self.fail("expected '{'")
        self.position += 1
        chars = []
        while self.position < len(self.text):
            char = self.text[self.position]

            # Take the character after a backslash as is: xschem escapes braces and backslashes in a block.
            if char == "\\" and self.position + 1 < len(self.text):
                chars.append(self.text[self.position + 1])
                self.position += 2
                continue
            self.position += 1
            if char == "}":
                return "".join(chars)
            chars.append(char)
        self.fail("'{' never closed")

    def word(self) -> str:
        self.skip(newlines=False)
        start = self.position
        while self.position < len(self.text) and self.text[self.position] not in " \t\r\n{}":
            self.position += 1
        if start == self.position:
            self.fail("a field is missing")
        return self.text[start:self.position]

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
        if self.position < len(self.text) and self.text[self.position] != "\n":
            self.fail(f"unexpected text after the record: {self.text[self.position:].splitlines()[0]!r}")


def _attributes(block: str, where: str) -> tuple[dict[str, str], list[str]]:
    attributes, stray = {}, []
    position = 0
    while True:
        while position < len(block) and block[position].isspace():
            position += 1
        if position == len(block):
            return attributes, stray
        found = ATTRIBUTE_KEY.match(block, position)
        if not found:
            # Skip a word without '=' as xschem does: the kit's own simulator blocks have such words.
            stray.append(block[position:].split()[0])
            position += len(stray[-1])
            continue
        key = found.group(1)
        position = found.end()
        if block.startswith('"', position):
            # quoted value
            position += 1
            value = []
            while position < len(block) and block[position] != '"':
                if block[position] == "\\" and position + 1 < len(block):
                    position += 1
                value.append(block[position])
                position += 1
            if position == len(block):
                raise SchematicError(f"{where}: quote of {key} never closed")
            position += 1
            attributes[key] = "".join(value)
        else:
            # bare value
            end = position
            while end < len(block) and not block[end].isspace():
                end += 1
            attributes[key] = block[position:end]
            position = end


def _records(scanner: _Scanner, instances: list[Instance], closing: str | None):
    while True:
        scanner.skip(newlines=True)
        if scanner.position == len(scanner.text):
            if closing:
                scanner.fail(f"embedded symbol never closed with '{closing}'")
            return
        tag = scanner.text[scanner.position]
        scanner.start = scanner.position
        scanner.position += 1
        if tag == closing:
            scanner.end_of_record()
            return
        if tag in ONE_BLOCK:
            scanner.block()
        elif tag in NUMBER_COUNT:
            scanner.numbers(NUMBER_COUNT[tag])
            scanner.block()
        elif tag == "P":
            count = scanner.numbers(2)[1]
            if count != int(count) or count < 1:
                scanner.fail(f"bad point count {count}")
            scanner.numbers(2 * int(count))
            scanner.block()
        elif tag == "T":
            scanner.block()
            scanner.numbers(6)
            scanner.block()
        elif tag == "C":
            symbol = scanner.block()
            x, y, rotation, flip = scanner.numbers(4)
            if rotation not in (0, 1, 2, 3) or flip not in (0, 1):
                scanner.fail(f"bad rotation or flip: {rotation:g} {flip:g}")
            line = scanner.line(scanner.start)
            attributes, stray = _attributes(scanner.block(), f"{scanner.path}:{line}")
            instance = Instance(symbol, attributes, scanner.path, line)
            if stray and instance.is_kit_device:
                scanner.fail(f"attribute without '=': {stray[0]!r}")
            instances.append(instance)
        elif tag == "[":
            scanner.end_of_record()
            _records(scanner, [], "]")
            continue
        else:
            scanner.fail("unknown record")
        scanner.end_of_record()


def read_schematic(path: str | Path) -> list[Instance]:
    """Every instance of an xschem .sch file, in file order; instances inside embedded symbols are left out."""
    try:
        text = Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise SchematicError(f"{path}: cannot read: {getattr(error, 'strerror', None) or error}") from None

    instances: list[Instance] = []
    _records(_Scanner(text, str(path)), instances, None)
    return instances


def read_sizes(path: str | Path) -> dict[str, dict[str, Entry]]:
    """Sizes by cell and device; w and l are read in um and returned in m."""
    try:
        with open(path, "rb") as file:
            table = tomllib.load(file, parse_float=Decimal)
    except OSError as error:
        raise SchematicError(f"{path}: cannot read: {error.strerror or error}") from None
    except tomllib.TOMLDecodeError as error:
        raise SchematicError(f"{path}: {error}") from None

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
            # sizes in m, counts unchanged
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
    sizes = set(entry.sizes) | {size for size in SIZE_KEYS if ATTRIBUTE_NAME.get(size, size) in device.attributes}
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
    """schematics is keyed by cell, which is the schematic's file name without .sch."""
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

    # entries against instances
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
    # Exit 1 on a difference and 2 when the check cannot run.
    if len(sys.argv) < 3:
        print("usage: python3 -m boats.schematic design/vtc.sizes.toml xschem/*.sch", file=sys.stderr)
        sys.exit(2)
    try:
        report = check(sys.argv[2:], sys.argv[1])
    except SchematicError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(2)
    print("\n".join(report) or f"{len(sys.argv) - 2} schematics agree with {sys.argv[1]}")
    sys.exit(1 if report else 0)
