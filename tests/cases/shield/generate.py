"""Writes the GDS cases of tests/test_shield.py into a folder.  The tests run it into a temporary folder, since the
project commits no GDS."""

import sys
from pathlib import Path

import klayout.db as db

M1, M2, M3 = (8, 0), (10, 0), (30, 0)
V1, V2 = (19, 0), (29, 0)
TEXT = {M2: (10, 25), M3: (30, 25)}

# geometry (um)
CORE_Y, START, END = 5.0, 5.0, 35.0
GAP_LEFT, GAP_RIGHT = 10.0, 30.0
HALF_CORE, WALL_OFFSET, SHIELD_HALF = 0.15, 0.6, 0.75


def cut_out(region, layout, cuts):
    for left, right in cuts:
        region -= db.Region(db.DBox(left, -100, right, 100).to_itype(layout.dbu))
    return region


def case(roof_cuts=(), floor_cuts=(), wall_cuts=(), labelled=True, blocks=True):
    """A RAMP core on Metal2 from one block to another across a 20 um gap, under a VSS roof on Metal3 and over a VSS
    floor on Metal1, with VSS walls beside it between the blocks.  Cuts are (left, right) spans in x, taken out of
    the roof, the floor or the upper wall."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("vtc")

    def region(*bounds):
        return db.Region(db.DBox(*bounds).to_itype(layout.dbu))

    def insert(layer, shapes):
        top.shapes(layout.layer(*layer)).insert(shapes)

    # blocks, marked by their corners
    if blocks:
        for name, left in (("vtc_ramp", 0.0), ("vtc_comparator", GAP_RIGHT)):
            block = layout.create_cell(name)
            for x, y in ((left, 0.0), (left + 9.7, 9.7)):
                block.shapes(layout.layer(*M1)).insert(db.DBox(x, y, x + 0.3, y + 0.3))
            top.insert(db.DCellInstArray(block.cell_index(), db.DTrans()))

    # core, floor and roof
    insert(M2, region(START, CORE_Y - HALF_CORE, END, CORE_Y + HALF_CORE))
    insert(M1, cut_out(region(START, CORE_Y - SHIELD_HALF, END, CORE_Y + SHIELD_HALF), layout, floor_cuts))
    insert(M3, cut_out(region(START, CORE_Y - SHIELD_HALF, END, CORE_Y + SHIELD_HALF), layout, roof_cuts))

    # walls between the blocks, tied down and up once a micron
    for side in (-1, 1):
        y = CORE_Y + side * WALL_OFFSET
        wall = region(GAP_LEFT, y - HALF_CORE, GAP_RIGHT, y + HALF_CORE)
        if side == 1:
            wall = cut_out(wall, layout, wall_cuts)
        insert(M2, wall)
        for piece in wall.each():
            bounds = piece.bbox().to_dtype(layout.dbu)
            x = bounds.left + 0.2
            while x + 0.2 <= bounds.right:
                for cut in (V1, V2):
                    top.shapes(layout.layer(*cut)).insert(db.DBox(x - 0.095, y - 0.095, x + 0.095, y + 0.095))
                x += 1.0

    # labels
    if labelled:
        top.shapes(layout.layer(*TEXT[M2])).insert(db.DText("RAMP", db.DTrans(20.0, CORE_Y)))
    top.shapes(layout.layer(*TEXT[M3])).insert(db.DText("VSS", db.DTrans(12.0, CORE_Y + 0.5)))
    return layout


# Gaps sit at x = 14 and 26, between the blocks, and at 7, inside the ramp block.
CASES = {
    "clean": {},
    "roof_gap_short": {"roof_cuts": [(19.55, 20.45)]},
    "roof_gap_long": {"roof_cuts": [(19.45, 20.55)]},
    "floor_gap_long": {"floor_cuts": [(19.45, 20.55)]},
    "gaps_worst_first": {"roof_cuts": [(13.45, 14.55), (25.75, 26.25)]},
    "gaps_worst_last": {"roof_cuts": [(13.75, 14.25), (25.45, 26.55)]},
    "block_gap_long": {"roof_cuts": [(6.45, 7.55)]},
    "wall_gap_short": {"wall_cuts": [(19.55, 20.45)]},
    "wall_gap_long": {"wall_cuts": [(19.45, 20.55)]},
    "unlabelled": {"labelled": False},
    "no_blocks": {"blocks": False},
}


def main(folder):
    for name, flaws in CASES.items():
        layout = case(**flaws)
        layout.write(str(Path(folder) / f"{name}.gds"))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent)
