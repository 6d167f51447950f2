"""Writes the GDS cases of tests/test_layout_check.py and their sizes.toml into FOLDER.  The tests run it into a
temporary folder, since the project commits no GDS."""

import sys
from pathlib import Path

import pya

FOLDER = Path(__file__).resolve().parent

# layers (GDS number, datatype), as the kit numbers them
ACTIV, GATPOLY, CONT, PSD, TRANS, NWELL, NBULAY = (1, 0), (5, 0), (6, 0), (14, 0), (26, 0), (31, 0), (32, 0)
EMWIND, TGO, POLYRES = (33, 0), (44, 0), (128, 0)
M1, M2, M3, M4, M5, TM1 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
V1, V2, V3, V4, TV1 = (19, 0), (29, 0), (49, 0), (66, 0), (125, 0)
TEXT = {M1: (8, 25), M2: (10, 25), M3: (30, 25), M4: (50, 25), M5: (67, 25)}

# source array: one finger of MPS, MPR and MPD each
SOURCE_W, SOURCE_L = 4.0, 4.0
SIZES = f"""# written by tests/cases/layout/make_cases.py
[vtc_ramp.MPR]
w = {SOURCE_W}
l = {SOURCE_L}
ng = 1
m = 1

[vtc_ramp.MPS]
w = {SOURCE_W}
l = {SOURCE_L}
ng = 1
m = 2

[vtc_ramp.MPD]
w = {SOURCE_W}
l = {SOURCE_L}
ng = 1
m = 2
"""

# guard ring round one HBT: centre line 9.72 x 9.0 um, 104 contact pitches of 0.36 um
RING = (-4.86, -4.275, 4.86, 4.725)
RING_WIDTH = 0.6
PITCH = 0.36


class Case:
    def __init__(self, top="vtc"):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(top)

    def box(self, layer, x1, y1, x2, y2, cell=None):
        cell = cell or self.top
        cell.shapes(self.layout.layer(*layer)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size=0.16):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, metal, x, y, text):
        self.top.shapes(self.layout.layer(*TEXT[metal])).insert(pya.DText(text, x, y))

    def write(self, name):
        options = pya.SaveLayoutOptions()
        options.format = "GDS2"
        options.gds2_write_timestamps = False
        options.write_context_info = False
        self.layout.write(str(FOLDER / name), options)


# HBT and guard ring
def ring_polygon(x1, y1, x2, y2, width):
    outer = pya.Region(pya.DBox(x1, y1, x2, y2).to_itype(0.001))
    inner = pya.Region(pya.DBox(x1 + width, y1 + width, x2 - width, y2 - width).to_itype(0.001))
    return outer - inner


def hbt(case, x=0.0, y=0.0, contacted=False):
    """A stand-in of the npn13G2 PCell: its own p+ ring, TRANS and the emitter window, in a cell of that name."""
    cell = case.layout.create_cell("npn13G2")
    for layer, (x1, y1, x2, y2, width) in ((ACTIV, (-3.15, -3.13, 3.15, 3.58, 0.5)),
                                           (PSD, (-3.35, -3.33, 3.35, 3.78, 0.9))):
        cell.shapes(case.layout.layer(*layer)).insert(ring_polygon(x1, y1, x2, y2, width))
    case.box(TRANS, -2.45, -2.43, 2.45, 2.88, cell)
    case.box(EMWIND, -0.035, -0.45, 0.035, 0.45, cell)
    case.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))

    # The generator contacts the PCell's ring and ties it to the guard ring in Metal1.
    if contacted:
        for index in range(16):
            case.square(CONT, x - 2.9 + index * 0.36, y - 2.88)
        case.box(M1, x - 3.15, y - 3.13, x + 3.15, y - 2.63)
        case.label(M1, x, y - 2.88, "VSS")


def loop_point(s):
    """The point at length s along the ring's centre line, counter-clockwise from its lower left corner."""
    x1, y1, x2, y2 = RING
    width, height = x2 - x1, y2 - y1
    for start, (x, y, dx, dy, length) in zip(
            (0.0, width, width + height, 2 * width + height),
            ((x1, y1, 1, 0, width), (x2, y1, 0, 1, height), (x2, y2, -1, 0, width), (x1, y2, 0, -1, height))):
        if s <= start + length + 1e-9:
            return round(x + dx * (s - start), 4), round(y + dy * (s - start), 4)
    raise ValueError(s)


def guard_ring(case, net="VSS", sides="bottom right top left", contacts=True, metal=True, gaps=()):
    """gaps: (start, length) along the centre line, each a stretch left without contacts but at its ends."""
    x1, y1, x2, y2 = RING
    half = RING_WIDTH / 2
    bands = {"bottom": (x1 - half, y1 - half, x2 + half, y1 + half),
             "top": (x1 - half, y2 - half, x2 + half, y2 + half),
             "left": (x1 - half, y1 - half, x1 + half, y2 + half),
             "right": (x2 - half, y1 - half, x2 + half, y2 + half)}
    for side in sides.split():
        case.box(ACTIV, *bands[side])
        left, bottom, right, top = bands[side]
        case.box(PSD, left - 0.2, bottom - 0.2, right + 0.2, top + 0.2)
        if metal:
            case.box(M1, *bands[side])
    if metal:
        case.label(M1, x1, y2, net)

    # contacts on the centre line at the pitch, but in the gaps
    if contacts:
        perimeter = 2 * (x2 - x1 + y2 - y1)
        positions = [index * PITCH for index in range(round(perimeter / PITCH))]
        for start, length in gaps:
            positions = [s for s in positions if not start - 0.2 < s < start + length + 0.2] + [start, start + length]
        present = {side: bands[side] for side in sides.split()}
        for s in positions:
            x, y = loop_point(s)
            if any(left <= x <= right and bottom <= y <= top for left, bottom, right, top in present.values()):
                case.square(CONT, x, y)


def ring_cases():
    # bottom side from 1.0 um, top side from 20.0 um along the centre line
    cases = {
        "ring_closed.gds": {},
        "ring_open_side.gds": {"sides": "bottom right left"},
        "ring_no_contacts.gds": {"contacts": False},
        "ring_no_metal.gds": {"metal": False},
        "ring_vdd.gds": {"net": "VDD"},
        "ring_gap_at_limit.gds": {"gaps": [(2.0, 1.5)]},
        "ring_gap_past_limit.gds": {"gaps": [(2.0, 1.505)]},
        "ring_gaps_worst_first.gds": {"gaps": [(2.0, 1.505), (20.0, 1.4)]},
        "ring_gaps_worst_last.gds": {"gaps": [(2.0, 1.4), (20.0, 1.505)]},
    }
    for name, options in cases.items():
        case = Case()
        hbt(case, contacted=True)
        guard_ring(case, **options)
        case.write(name)

    # the generator's fault that deletes the guard ring leaves the PCell's own
    case = Case()
    hbt(case, contacted=True)
    case.write("ring_pcell_only.gds")

    # a guard ring with no HBT, and an HBT marker outside any PCell
    case = Case()
    guard_ring(case)
    case.write("ring_no_hbt.gds")
    case = Case()
    hbt(case, contacted=True)
    guard_ring(case)
    case.box(TRANS, -2.45, 5.5, 2.45, 8.0)
    case.write("ring_loose_marker.gds")


# source array
def pmos(case, x, nets, width=SOURCE_W, length=SOURCE_L):
    """One pmosHV finger at x: diffusion 1 um either side of the gate, and source, gate and drain each on a
    labelled Metal1 pad.  Returns its right end."""
    source, gate, drain = nets
    right = x + 2.0 + length
    case.box(ACTIV, x, 0.0, right, width)
    case.box(GATPOLY, x + 1.0, -0.2, x + 1.0 + length, width + 0.8)
    case.box(PSD, x - 0.2, -0.2, right + 0.2, width + 0.2)
    case.box(TGO, x - 0.5, -0.5, right + 0.5, width + 1.3)
    for net, cx, cy, layer in ((source, x + 0.5, width / 2, ACTIV), (drain, right - 0.5, width / 2, ACTIV),
                               (gate, x + 1.0 + length / 2, width + 0.5, GATPOLY)):
        case.square(CONT, cx, cy)
        case.square(M1, cx, cy, 0.3)
        case.label(M1, cx, cy, net)
    return right


DUMMY = ("VDD", "VDD", "VDD")
SOURCE, SOURCE_FLIPPED, REFERENCE = ("VDD", "PBG", "SRC"), ("SRC", "PBG", "VDD"), ("VDD", "PBR", "PBR")


def array_case(name, devices):
    """devices: (nets, width, length) left to right, 1 um apart, in one n-well."""
    case = Case()
    x = 0.0
    for nets, width, length in devices:
        x = pmos(case, x, nets, width, length) + 1.0
    case.box(NWELL, -1.0, -1.0, x, SOURCE_W + 2.0)
    case.write(name)


def array_cases():
    size = (SOURCE_W, SOURCE_L)
    short, narrow = (SOURCE_W, 1.0), (1.5, SOURCE_L)
    full = [DUMMY, SOURCE, REFERENCE, SOURCE_FLIPPED, DUMMY]
    array_case("array_dummies.gds", [(("VDD", "PCR", "PCR"), *narrow)] + [(nets, *size) for nets in full]
               + [(("SRC", "PCG", "RAMP"), *short)])
    array_case("array_no_left_dummy.gds", [(nets, *size) for nets in full[1:]])
    array_case("array_no_right_dummy.gds", [(nets, *size) for nets in full[:-1]])
    array_case("array_left_dummy_drain.gds", [(("VDD", "VDD", "SRC"), *size)] + [(nets, *size) for nets in full[1:]])
    array_case("array_none.gds", [(SOURCE, *short), (SOURCE, *narrow)])


# wells and nBuLay
WELL_HEIGHT = 6.0


def ntap(case, x, y, net):
    """An ntap1-like tie at its lower left corner: Activ 0.78 x 2 um, nBuLay 0.24 um round it."""
    case.box(ACTIV, x, y, x + 0.78, y + 2.0)
    case.box(NBULAY, x - 0.24, y - 0.24, x + 1.02, y + 2.24)
    case.square(CONT, x + 0.39, y + 1.0)
    case.box(M1, x + 0.14, y + 0.14, x + 0.64, y + 1.86)
    case.label(M1, x + 0.39, y + 1.0, net)


def wells_case(name, wells):
    """wells: (net, width, gap before it, taps) left to right; a tap is (side, inset of its nBuLay from that
    edge of the well)."""
    case = Case()
    x = 0.0
    for net, width, gap, taps in wells:
        x += gap
        case.box(NWELL, x, 0.0, x + width, WELL_HEIGHT)
        for side, inset in taps:
            left = x + inset + 0.24 if side == "left" else x + width - inset - 1.02
            ntap(case, round(left, 4), 2.0, net)
        x += width
    case.write(name)


def pair(gap, inset_a, inset_b, width=2.9, second="B"):
    """Two wells facing each other, A's tie on its right edge and B's on its left.  At 2.9 um wide the deck
    adds no nBuLay of its own under them."""
    return [("A", width, 0.0, [("right", inset_a)]), (second, width, gap, [("left", inset_b)])]


def wells_cases():
    # NW.b1 1.8 um alone
    for tag, gap in (("past", 1.795), ("at", 1.8), ("inside", 1.805)):
        wells_case(f"wells_nw_b1_{tag}.gds", pair(gap, 1.5, 1.5))

    # NBL.c 3.2 um alone: wells 2.2 apart, ties facing
    for tag, inset in (("past", 0.495), ("at", 0.5), ("inside", 0.505)):
        wells_case(f"wells_nbl_c_{tag}.gds", pair(2.2, 0.5, inset))

    # NBL.d 2.2 um alone: A's tie near B, B's far from A
    for tag, inset in (("past", 0.395), ("at", 0.4), ("inside", 0.405)):
        wells_case(f"wells_nbl_d_{tag}.gds", pair(1.8, inset, 1.5))

    # The example: 1.8 um wells with ties facing, nBuLay 2.1 um apart.
    wells_case("wells_facing_ties.gds", pair(1.8, 0.15, 0.15))

    # the deck's nBuLay under wide wells, 1.0 um inside them
    wells_case("wells_wide_close.gds", pair(1.15, 2.0, 2.0, width=6.0))
    wells_case("wells_narrow_close.gds", pair(1.15, 1.5, 1.5))

    # one net, close
    wells_case("wells_one_net.gds", pair(0.8, 0.15, 0.15, second="A"))

    # worst of two conflicts first and last, three wells A B C, the ties of B as given
    def three(gaps, a, b, c):
        return [("A", 2.9, 0.0, [("right", a)]), ("B", 2.9, gaps[0], b), ("C", 2.9, gaps[1], [("left", c)])]

    centre = (2.9 - 1.26) / 2
    for tag, order in (("first", 1), ("last", -1)):
        gaps = (1.5, 1.7)[::order]
        wells_case(f"wells_nw_b1_worst_{tag}.gds", three(gaps, 1.5, [("left", centre)], 1.5))
        insets = (0.4, 0.45)[::order]
        wells_case(f"wells_nbl_c_worst_{tag}.gds",
                   three((2.2, 2.2), insets[0], [("left", insets[0]), ("right", insets[1])], insets[1]))
        insets = (0.2, 0.3)[::order]
        wells_case(f"wells_nbl_d_worst_{tag}.gds", three((1.8, 1.8), insets[0], [("right", insets[1])], 1.5))

    # a well whose tie carries no contact
    case = Case()
    case.box(NWELL, 0.0, 0.0, 2.9, WELL_HEIGHT)
    case.box(ACTIV, 1.0, 2.0, 1.78, 4.0)
    case.write("wells_untied.gds")


# net tracing
def channel_case(name, gate_across=True):
    """VDD and VSS on either side of a gate that is IBIAS; without the gate across, one diffusion."""
    case = Case()
    case.box(ACTIV, 0.0, 0.0, 4.0, 1.0)
    if gate_across:
        case.box(GATPOLY, 1.5, -0.3, 2.5, 2.0)
    else:
        case.box(GATPOLY, 1.5, 1.3, 2.5, 2.0)
    for net, x, y in (("VDD", 0.5, 0.5), ("VSS", 3.5, 0.5), ("IBIAS", 2.0, 1.65)):
        case.square(CONT, x, y)
        case.square(M1, x, y, 0.3)
        case.label(M1, x, y, net)
    case.write(name)


def resistor_case(name, marked=True):
    """A GatPoly strip from VIN to RAMP; with PolyRes over its body it is a resistor, not a wire."""
    case = Case()
    case.box(GATPOLY, 0.0, 0.0, 10.0, 0.5)
    if marked:
        case.box(POLYRES, 1.0, -0.2, 9.0, 0.7)
    for net, x in (("VIN", 0.3), ("RAMP", 9.7)):
        case.square(CONT, x, 0.25)
        case.square(M1, x, 0.25, 0.3)
        case.label(M1, x, 0.25, net)
    case.write(name)


def stack_case(name, missing=None):
    """RST on two Metal1 pads joined through diffusion, GatPoly and every metal and via up to TopMetal1 and
    back down to Metal5; the cut named missing is left out."""
    case = Case()

    def cut(layer, x, y, size):
        if layer != missing:
            case.square(layer, x, y, size)

    # Metal1 pad, diffusion, Metal1, GatPoly, Metal1
    case.box(ACTIV, 0.0, 0.0, 2.0, 0.5)
    case.box(GATPOLY, 3.0, 0.0, 5.0, 0.5)
    case.box(M1, 0.0, 0.0, 0.5, 0.5)
    case.label(M1, 0.25, 0.25, "RST")
    cut(CONT, 0.25, 0.25, 0.16)
    case.box(M1, 1.5, 0.0, 3.5, 0.5)
    cut(CONT, 1.75, 0.25, 0.16)
    case.square(CONT, 3.25, 0.25)
    case.box(M1, 4.5, 0.0, 6.0, 0.5)
    case.square(CONT, 4.75, 0.25)

    # up the stack, one cut 1 um right of the last
    x = 5.75
    for below, via, above, size in ((M1, V1, M2, 0.19), (M2, V2, M3, 0.19), (M3, V3, M4, 0.19), (M4, V4, M5, 0.19),
                                    (M5, TV1, TM1, 0.42)):
        cut(via, x, 0.25, size)
        case.box(above, x - 0.3, -0.05, x + 1.3, 0.55)
        x += 1.0

    # down again to a second Metal5 pad
    cut(TV1, x - 0.05, 0.25, 0.42)
    case.box(M5, x - 0.35, -0.05, x + 0.5, 0.55)
    case.label(M5, x + 0.2, 0.25, "RST")
    case.write(name)


def nets_cases():
    channel_case("nets_channel.gds")
    channel_case("nets_no_channel.gds", gate_across=False)
    resistor_case("nets_resistor.gds")
    resistor_case("nets_unmarked_resistor.gds", marked=False)
    stack_case("nets_stack.gds")
    for cut, tag in ((CONT, "cont"), (V1, "via1"), (V2, "via2"), (V3, "via3"), (V4, "via4"), (TV1, "topvia1")):
        stack_case(f"nets_stack_no_{tag}.gds", cut)

    # two Metal2 pieces of one port, a label on no metal
    case = Case()
    case.box(M2, 0.0, 0.0, 1.0, 1.0)
    case.box(M2, 3.0, 0.0, 4.0, 1.0)
    case.label(M2, 0.5, 0.5, "VSS")
    case.label(M2, 3.5, 0.5, "VSS")
    case.label(M3, 6.0, 0.5, "OUT")
    case.write("nets_split_port.gds")


# unreadable files
def file_cases():
    (FOLDER / "empty.gds").write_bytes(b"")
    (FOLDER / "not_gds.gds").write_text("vtc layout\n")
    whole = (FOLDER / "ring_closed.gds").read_bytes()
    (FOLDER / "truncated.gds").write_bytes(whole[:60])
    case = Case("other")
    guard_ring(case)
    case.write("other_top.gds")


def main():
    (FOLDER / "sizes.toml").write_text(SIZES)
    ring_cases()
    array_cases()
    wells_cases()
    nets_cases()
    file_cases()
    return 0


if __name__ == "__main__":
    sys.exit(main())
