from __future__ import annotations

import re
from decimal import Decimal
from pathlib import Path

from boats import schematic
from boats.schematic import ATTRIBUTE_NAME, MICRON_KEYS, SchematicError

SIZES = Path("design") / "vtc.sizes.toml"
SCHEMATICS = tuple(Path("xschem") / f"{cell}.sch" for cell in ("vtc_ramp", "vtc_comparator"))


def spelled(text: str, value: Decimal) -> str:
    """A size in the spelling that the instance already uses: 4u, 0.5e-6 or plain metres."""
    micro = (value * Decimal("1e6")).normalize()
    number = f"{micro:f}"
    if text.endswith("u"):
        return f"{number}u"
    if text.endswith("e-6"):
        return f"{number}e-6"
    return f"{value.normalize():f}"


def _block_span(text: str, instance: schematic.Instance, lines: list[int]) -> tuple[int, int]:
    start = lines[instance.line - 1]
    opening = text.index("{name=", start)
    closing = opening
    while True:
        closing = text.index("}", closing + 1)
        if text[closing - 1] != "\\":
            return opening, closing


def stamp(path: Path, sizes: dict[str, schematic.Entry]) -> tuple[str, list[str]]:
    """The schematic's text with every kit device's sizes set from its entry, and the changes made."""
    text = path.read_text(encoding="utf-8")
    instances = [device for device in schematic.read_schematic(path) if device.is_kit_device]
    starts = [0] + [index + 1 for index, char in enumerate(text) if char == "\n"]
    cell = path.stem
    drawn = {device.name for device in instances}
    for name in sizes:
        if name not in drawn:
            raise SchematicError(f"{path}: {cell}.{name} is in the sizes file but not drawn")

    # last instance first, so earlier offsets stay valid
    changes = []
    for device in sorted(instances, key=lambda item: item.line, reverse=True):
        entry = sizes.get(device.name)
        if entry is None:
            raise SchematicError(f"{path}:{device.line}: {cell}.{device.name} has no entry in the sizes file")
        if device.attributes.get("model") != entry.model:
            raise SchematicError(f"{path}:{device.line}: {cell}.{device.name} is drawn as "
                                 f"{device.attributes.get('model')}, the sizes file has {entry.model}")
        opening, closing = _block_span(text, device, starts)
        block = text[opening:closing]
        for size, value in sorted(entry.sizes.items()):
            attribute = ATTRIBUTE_NAME.get(size, size)
            found = re.search(rf"(?m)^{re.escape(attribute)}=(\S*)$", block)
            if not found:
                raise SchematicError(f"{path}:{device.line}: {cell}.{device.name} has no {attribute} line to set")
            old = found.group(1)
            new = spelled(old, value) if size in MICRON_KEYS else f"{value.normalize():f}"
            if schematic.number(old) != value:
                block = block[:found.start(1)] + new + block[found.end(1):]
                changes.append(f"{cell}.{device.name}: {attribute} {old} -> {new}")
        text = text[:opening] + block + text[closing:]
    return text, sorted(changes)


def apply(sizes_path: Path | str = SIZES, paths: tuple[Path, ...] = SCHEMATICS) -> list[str]:
    sizes = schematic.read_sizes(sizes_path)
    unknown = set(sizes) - {Path(path).stem for path in paths}
    if unknown:
        raise SchematicError(f"{sizes_path}: no schematic given for {', '.join(sorted(unknown))}")
    stamped = {Path(path): stamp(Path(path), sizes.get(Path(path).stem, {})) for path in paths}
    for path, (text, _) in stamped.items():
        path.write_text(text, encoding="utf-8")

    # the stamped schematics must read back as the file says
    left = schematic.check(list(stamped), sizes_path)
    if left:
        raise SchematicError("stamped schematics still differ: " + "; ".join(left))
    return [change for _, changes in stamped.values() for change in changes]
