"""Writes the GDS cases of tests/test_lef.py into FOLDER.  The tests run it into a temporary folder, since the
project commits no GDS."""

import sys
from pathlib import Path

import klayout.db as db

FOLDER = Path(__file__).resolve().parent

# layers (GDS number, datatype), as the kit numbers them
ACTIV = (1, 0)
M1, M2, M3, M4, M5, TM1, TM2 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)


def pin_layer(metal):
    return metal[0], 2


def text_layer(metal):
    return metal[0], 25


def fill_layer(metal):
    return metal[0], 22


# Activ reaches past the metal at the lower left, so that the cell's box is not the metal's
CELL_BOX = (-1.5, -2.0, 20.0, 12.0)

# the ports: metal, its shape, the label and the pin-purpose square if drawn
# IBIAS is an L of Metal3 and OUT a TopMetal2 plate, both without pin shapes; RST is labelled over Metal1 of the
# child cell.
IBIAS_L = [(0.0, 3.0), (3.0, 3.0), (3.0, 5.0), (2.5, 5.0), (2.5, 3.5), (0.0, 3.5)]
PORTS = {
    "VDD": (M3, (0.0, 10.0, 20.0, 12.0), (10.0, 11.0), (9.5, 10.5, 10.5, 11.5)),
    "VSS": (M3, (0.0, -1.0, 20.0, 0.5), (10.0, -0.25), (9.5, -0.75, 10.5, 0.25)),
    "IBIAS": (M3, IBIAS_L, (0.25, 3.25), None),
    "VIN": (M2, (17.0, 2.0, 20.0, 2.5), (19.6, 2.25), (19.5, 2.15, 19.7, 2.35)),
    "RST": (M1, None, (1.5, 6.2), None),
    "RAMP": (M4, (5.0, 7.0, 12.0, 7.3), (8.1, 7.15), (8.0, 7.05, 8.2, 7.25)),
    "OUT": (TM2, (16.0, 4.0, 20.0, 8.0), (18.0, 6.0), None),
}

# the child cell, placed at CHILD_AT: RST's pad first, then inner wires, a device's pin shape and label
CHILD_AT = (1.0, 6.0)
CHILD_M1 = [(0.0, 0.0, 1.0, 0.4), (3.0, 0.0, 8.0, 0.3), (3.0, 1.0, 3.3, 3.0)]

# metal on no port: wires, a 45 degree piece, a ring with a hole and fill
EXTRA = [
    (M2, (2.0, 8.0, 12.0, 8.3)),
    (M2, [(13.0, 8.0), (14.0, 8.0), (15.0, 9.0), (14.0, 9.0)]),
    (M4, "ring"),
    (M5, (4.0, 4.0, 9.0, 5.0)),
    (TM1, (10.0, 3.0, 14.0, 6.0)),
    (fill_layer(M3), (5.0, 1.5, 6.0, 2.0)),
    (fill_layer(M1), (10.0, 1.0, 10.5, 1.5)),
]
RING_OUTER, RING_INNER = (13.0, 1.0, 16.0, 1.8), (13.5, 1.3, 15.5, 1.5)


class Case:
    def __init__(self, top="vtc", dbu=0.001):
        self.layout = db.Layout()
        self.layout.dbu = dbu
        self.top = self.layout.create_cell(top)

    def shape(self, layer, shape, cell=None):
        cell = cell or self.top
        shapes = cell.shapes(self.layout.layer(*layer))
        if shape == "ring":
            outer, inner = db.DBox(*RING_OUTER), db.DBox(*RING_INNER)
            polygon = db.DPolygon(outer)
            polygon.insert_hole(inner)
            shapes.insert(polygon)
        elif len(shape) == 4 and not isinstance(shape[0], tuple):
            shapes.insert(db.DBox(*shape))
        else:
            shapes.insert(db.DPolygon([db.DPoint(x, y) for x, y in shape]))

    def label(self, metal, x, y, text, cell=None):
        (cell or self.top).shapes(self.layout.layer(*text_layer(metal))).insert(db.DText(text, x, y))

    def write(self, name):
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        options.gds2_write_timestamps = False
        options.write_context_info = False
        self.layout.write(str(FOLDER / name), options)


def cell_case(name, *, drop=None, moved=None, pins=None, extra_label=None, top="vtc", dbu=0.001, more=()):
    """The small cell with every port; drop leaves out a port's label, moved = {port: label position} and
    pins = {port: pin square} change them."""
    case = Case(top, dbu)
    case.shape(ACTIV, (CELL_BOX[0], CELL_BOX[1], CELL_BOX[0] + 2.0, CELL_BOX[1] + 0.5))

    # child cell with RST's pad, inner wires, a device's pin shape and label
    child = case.layout.create_cell("block")
    for box in CHILD_M1:
        case.shape(M1, box, child)
    case.shape(pin_layer(M1), (3.1, 0.05, 3.3, 0.25), child)
    case.label(M1, 3.2, 0.15, "D", child)
    case.top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(*CHILD_AT)))

    # ports
    for port, (metal, shape, (x, y), square) in PORTS.items():
        if shape is not None:
            case.shape(metal, shape)
        square = (pins or {}).get(port, square)
        if square is not None:
            case.shape(pin_layer(metal), square)
        if port != drop:
            x, y = (moved or {}).get(port, (x, y))
            case.label(metal, x, y, port)

    # other metal
    for layer, shape in EXTRA + list(more):
        case.shape(layer, shape)
    if extra_label:
        case.label(*extra_label)
    case.write(name)


def cases():
    cell_case("cell.gds")

    # a label missing, first and last port
    cell_case("missing_VDD.gds", drop="VDD")
    cell_case("missing_OUT.gds", drop="OUT")

    # IBIAS's label on the L's left edge, and 1 nm past it
    cell_case("label_on_edge.gds", moved={"IBIAS": (0.0, 3.25)})
    cell_case("label_off_metal.gds", moved={"IBIAS": (-0.001, 3.25)})

    # VIN's pin square flush with the end of its Metal2, and 1 nm past it
    cell_case("pin_flush.gds", pins={"VIN": (19.8, 2.15, 20.0, 2.35)}, moved={"VIN": (19.9, 2.25)})
    cell_case("pin_off_metal.gds", pins={"VIN": (19.801, 2.15, 20.001, 2.35)}, moved={"VIN": (19.9, 2.25)})

    # a label that names no port, in the top cell
    cell_case("stray_label.gds", extra_label=(M2, 3.0, 8.15, "NBIAS"))

    # a finer database unit, with a coordinate that needs its last digit
    cell_case("fine_grid.gds", dbu=0.0005, more=[(M1, (1.2345, 8.5, 2.0005, 9.0))])

    # other top cells
    cell_case("other_top.gds", top="other")
    case = Case()
    case.shape(M1, (0.0, 0.0, 1.0, 1.0))
    case.layout.create_cell("spare").shapes(case.layout.layer(*M1)).insert(db.DBox(0.0, 0.0, 1.0, 1.0))
    case.write("two_tops.gds")

    # unreadable files
    (FOLDER / "empty.gds").write_bytes(b"")
    (FOLDER / "not_gds.gds").write_text("vtc layout\n")
    (FOLDER / "truncated.gds").write_bytes((FOLDER / "cell.gds").read_bytes()[:60])


def main():
    cases()
    return 0


if __name__ == "__main__":
    sys.exit(main())
