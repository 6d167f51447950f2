from __future__ import annotations

import argparse
import os
import sys
import tempfile
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path

import klayout.db as db

from boats.layout.check import CheckError, load

CELL = "vtc"
FIRST_LINE = "# written by boats/views/lef.py from the cell's GDS; do not edit"

# ports in the cell's order: direction and use
PORTS = {
    "VDD": ("INOUT", "POWER"),
    "VSS": ("INOUT", "GROUND"),
    "IBIAS": ("INPUT", "ANALOG"),
    "VIN": ("INPUT", "ANALOG"),
    "RST": ("INPUT", "SIGNAL"),
    "RAMP": ("OUTPUT", "ANALOG"),
    "OUT": ("OUTPUT", "SIGNAL"),
}

# metals from the bottom up, named as in the kit's tech LEF, with their GDS layer numbers
METALS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126, "TopMetal2": 134}

# datatypes of every metal
DRAWING, PIN, FILL, LABEL = 0, 2, 22, 25


class LefError(Exception):
    """One line naming the file or the port at fault."""


@dataclass
class Abstract:
    dbu: float
    box: db.Box
    pins: dict = field(default_factory=dict)            # port: {metal: Region}
    obstructions: dict = field(default_factory=dict)    # metal: Region


# input file
def read_layout(path: str | Path) -> tuple[db.Layout, db.Cell]:
    path = Path(path)
    try:
        layout, top = load(path)
    except CheckError as error:
        raise LefError(str(error).splitlines()[0]) from None
    names = sorted(cell.name for cell in layout.top_cells())
    if names != [CELL]:
        raise LefError(f"{path}: the top cell must be {CELL} alone, and the file's top cells are "
                       f"{', '.join(names) or 'none'}")
    if top.bbox().empty():
        raise LefError(f"{path}: the cell {CELL} is empty")
    return layout, top


# shapes
def metal(layout: db.Layout, top: db.Cell, number: int, datatypes: tuple[int, ...]) -> db.Region:
    """The metal of one layer over the whole hierarchy, merged."""
    region = db.Region()
    for datatype in datatypes:
        index = layout.find_layer(number, datatype)
        if index is not None:
            region += db.Region(top.begin_shapes_rec(index))
    return region.merged()


def labels(layout: db.Layout, top: db.Cell) -> list[tuple[str, str, db.Point]]:
    """(text, metal, position) of every label on a metal's label layer in the top cell."""
    found = []
    for name, number in METALS.items():
        index = layout.find_layer(number, LABEL)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                found.append((shape.text_string, name, shape.text_pos))
    return sorted(found, key=lambda label: (label[0], list(METALS).index(label[1]), label[2].x, label[2].y))


def place(point: db.Point, dbu: float) -> str:
    return f"({point.x * dbu:.4f}, {point.y * dbu:.4f})"


def pin_shape(layout: db.Layout, top: db.Cell, port: str, metal_name: str, point: db.Point, drawn: db.Region,
              path: Path) -> db.Region:
    """The pin-purpose shapes under the label, or where the layout has none, the metal under it."""
    marked = db.Region()
    index = layout.find_layer(METALS[metal_name], PIN)
    if index is not None:
        for shape in top.shapes(index).each():
            if not shape.is_text() and shape.polygon.inside(point):
                marked.insert(shape.polygon)
    if not marked.is_empty():
        off = marked - drawn
        if not off.is_empty():
            raise LefError(f"{path}: port {port}: its pin shape at {place(off.bbox().center(), layout.dbu)} on "
                           f"{metal_name} lies off the metal")
        return marked

    under = [polygon for polygon in drawn.each() if polygon.inside(point)]
    if not under:
        raise LefError(f"{path}: port {port}: no metal under its label at {place(point, layout.dbu)} on {metal_name}")
    return db.Region(under)


def read_abstract(path: str | Path) -> Abstract:
    path = Path(path)
    layout, top = read_layout(path)
    drawn = {name: metal(layout, top, number, (DRAWING,)) for name, number in METALS.items()}
    placed = labels(layout, top)

    # pins at their labels
    for text, metal_name, point in placed:
        if text not in PORTS:
            raise LefError(f"{path}: the label {text} at {place(point, layout.dbu)} on {metal_name} names no port "
                           f"of {CELL}")
    abstract = Abstract(layout.dbu, top.bbox())
    for port in PORTS:
        found = [(metal_name, point) for text, metal_name, point in placed if text == port]
        if not found:
            raise LefError(f"{path}: port {port} has no label on any metal of {CELL}")
        shapes = {}
        for metal_name, point in found:
            region = pin_shape(layout, top, port, metal_name, point, drawn[metal_name], path)
            shapes[metal_name] = (shapes.get(metal_name, db.Region()) + region).merged()
        abstract.pins[port] = {name: shapes[name] for name in METALS if name in shapes}

    # obstructions over the rest of the metal, fill included
    # The pin shapes are cut out, so that no obstruction lies over a pin and keeps a router from it.
    for name, number in METALS.items():
        rest = metal(layout, top, number, (DRAWING, FILL))
        for shapes in abstract.pins.values():
            if name in shapes:
                rest -= shapes[name]
        if not rest.is_empty():
            abstract.obstructions[name] = rest
    return abstract


# LEF text
def units(dbu: float):
    """A formatter of database units as microns, to the database unit's last digit."""
    step = Decimal(repr(dbu))
    digits = max(0, -step.normalize().as_tuple().exponent)
    return lambda value: f"{Decimal(value) * step:.{digits}f}"


def shape_lines(region: db.Region, um, indent: str) -> list[str]:
    """Rectangles, and polygons for the pieces that are not, from a decomposition into trapezoids."""
    rectangles, polygons = [], []
    for piece in region.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        if piece.is_box():
            box = piece.bbox()
            rectangles.append((box.bottom, box.left, box.top, box.right))
        else:
            polygons.append(tuple((point.x, point.y) for point in piece.each_point_hull()))
    lines = [f"{indent}RECT {um(left)} {um(bottom)} {um(right)} {um(top)} ;"
             for bottom, left, top, right in sorted(rectangles)]
    lines += [f"{indent}POLYGON {' '.join(f'{um(x)} {um(y)}' for x, y in points)} ;" for points in sorted(polygons)]
    return lines


def lef_text(abstract: Abstract) -> str:
    um = units(abstract.dbu)
    box = abstract.box
    lines = [FIRST_LINE, "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {CELL}",
             "  CLASS BLOCK ;",
             f"  FOREIGN {CELL} ;",
             f"  ORIGIN {um(-box.left)} {um(-box.bottom)} ;",
             f"  SIZE {um(box.width())} BY {um(box.height())} ;"]

    # pins
    for port, (direction, use) in PORTS.items():
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for name, region in abstract.pins[port].items():
            lines.append(f"      LAYER {name} ;")
            lines += shape_lines(region, um, "        ")
        lines += ["    END", f"  END {port}"]

    # obstructions
    if abstract.obstructions:
        lines.append("  OBS")
        for name, region in abstract.obstructions.items():
            lines.append(f"    LAYER {name} ;")
            lines += shape_lines(region, um, "      ")
        lines.append("  END")
    lines += [f"END {CELL}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def write(text: str, out: Path) -> None:
    """Through a file beside the target, so that a failed run leaves no half-written LEF."""
    out.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=out.parent, prefix=f".{out.name}.")
    try:
        with os.fdopen(handle, "w") as file:
            file.write(text)
        os.replace(temporary, out)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m boats.views.lef",
                                     description="The LEF abstract of the voltage-to-time cell from its GDS.")
    parser.add_argument("--gds", default="build/gds/vtc.gds", help="layout (default build/gds/vtc.gds)")
    parser.add_argument("--out", default="build/lef/vtc.lef", help="LEF file (default build/lef/vtc.lef)")
    args = parser.parse_args(argv)

    try:
        abstract = read_abstract(args.gds)
        write(lef_text(abstract), Path(args.out))
    except LefError as error:
        print(f"boats.views.lef: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"boats.views.lef: {args.out}: {error.strerror}", file=sys.stderr)
        return 1

    layers = sorted({name for shapes in abstract.pins.values() for name in shapes}, key=list(METALS).index)
    print(f"wrote {args.out}: {len(abstract.pins)} pins on {', '.join(layers)}, obstructions on "
          f"{', '.join(abstract.obstructions)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
