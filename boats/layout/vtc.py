import os
import tomllib

import pya

# layers (GDS number, datatype)
ACTIV, GATPOLY, CONT, PSD, NWELL, TGO = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (44, 0)
M1, M2, M3, M4, M5, TM1 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
V1, V2, V3, V4, TV1 = (19, 0), (29, 0), (49, 0), (66, 0), (125, 0)
PIN = {M1: (8, 2), M2: (10, 2), M3: (30, 2), M4: (50, 2), M5: (67, 2)}
TEXT = {M1: (8, 25), M2: (10, 25), M3: (30, 25), M4: (50, 25), M5: (67, 25)}

# cuts, pads and wires
CUT = {V1: 0.19, V2: 0.19, V3: 0.19, V4: 0.19, TV1: 0.42}
VIA_METALS = {V1: (M1, M2), V2: (M2, M3), V3: (M3, M4), V4: (M4, M5)}
PAD_M1 = 0.31           # M1.d: 0.31 square is the smallest pad over 0.09 um2
PAD = 0.39              # Mn.d: 0.39 square is the smallest pad over 0.144 um2
WIRE = 0.30
GRID = 0.005

# floorplan numbers
TRACK_PITCH = 0.75      # Metal3 tracks of one channel
RISER_PITCH = 0.80      # Metal4 risers whose spans overlap
SUPPLY_WIDTH = 2.0      # Metal4 supply straps
RAIL_HEIGHT = 3.0       # Metal3 supply rails of the top cell
FRAME = 1.0             # free margin around each block's content
GAP = 6.0               # between the ramp and the comparator
DROP_SPACE = 0.60       # between Metal2 drops of different nets
WELL_SPACE = 1.8        # NW.b1, kept by hand (the deck joins wells through MOS channels)

ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
LAYER_INDEX = {}


def snap(v):
    return round(round(v / GRID) * GRID, 4)


def um(v):
    return f"{round(v, 4):g}u"


def li(layer):
    if layer not in LAYER_INDEX:
        LAYER_INDEX[layer] = ly.layer(*layer)
    return LAYER_INDEX[layer]


# hand checks for what the kit deck cannot see or the floorplan may crowd
def well_conflicts(wells, space=WELL_SPACE):
    """Pairs of n-wells of different nets closer than space.  wells: (net, (x1, y1, x2, y2)) each."""
    out = []
    for i, (na, a) in enumerate(wells):
        for nb, b in wells[i + 1:]:
            if na == nb:
                continue
            gap = max(b[0] - a[2], a[0] - b[2], b[1] - a[3], a[1] - b[3])
            if gap < space - 1e-6:
                out.append((na, nb, round(max(gap, 0.0), 3)))
    return out


def drop_conflicts(pins, space=DROP_SPACE):
    """Pairs of Metal2 drops of different nets closer than space.  pins: (net, x, ...) each."""
    pins = sorted(pins, key=lambda p: p[1])
    out = []
    for i, a in enumerate(pins):
        for b in pins[i + 1:]:
            if b[1] - a[1] >= space - 1e-6:
                break
            if a[0] != b[0]:
                out.append((a[0], b[0], round(b[1] - a[1], 3), a[1]))
    return out


# drawing primitives
def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(li(layer)).insert(pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def sq(cell, layer, x, y, size):
    x, y = snap(x), snap(y)
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def wire(cell, layer, x1, y1, x2, y2, width=WIRE):
    if x1 != x2 and y1 != y2:
        wire(cell, layer, x1, y1, x2, y1, width)
        wire(cell, layer, x2, y1, x2, y2, width)
        return
    h = width / 2
    box(cell, layer, min(x1, x2) - h, min(y1, y2) - h, max(x1, x2) + h, max(y1, y2) + h)


def via(cell, cut, x, y):
    below, above = VIA_METALS[cut]
    sq(cell, cut, x, y, CUT[cut])
    sq(cell, below, x, y, PAD_M1 if below == M1 else PAD)
    sq(cell, above, x, y, PAD)


def via_row(cell, cuts, x1, x2, y, count):
    """count cuts of each via in cuts, evenly from x1 to x2 at y, with one metal bar per layer over them."""
    xs = [snap(x1 + (x2 - x1) * k / max(count - 1, 1)) for k in range(count)]
    for cut in cuts:
        below, above = VIA_METALS[cut]
        for x in xs:
            sq(cell, cut, x, y, CUT[cut])
        for metal in (below, above):
            box(cell, metal, xs[0] - 0.2, y - 0.195, xs[-1] + 0.2, y + 0.195)


def via_array(cell, cut, x1, y1, x2, y2, pitch=0.5):
    """An array of cuts inside a box, at a pitch that keeps V*.b1 (0.29 in arrays over 3 x 3)."""
    nx = max(int((x2 - x1 - 0.4) / pitch) + 1, 1)
    ny = max(int((y2 - y1 - 0.4) / pitch) + 1, 1)
    x0 = (x1 + x2) / 2 - (nx - 1) * pitch / 2
    y0 = (y1 + y2) / 2 - (ny - 1) * pitch / 2
    for i in range(nx):
        for j in range(ny):
            sq(cell, cut, x0 + i * pitch, y0 + j * pitch, CUT[cut])


def label(cell, layer, x, y, text, size=0.2):
    """A port label: pin box on datatype 2 inside the metal, text on datatype 25."""
    sq(cell, PIN[layer], x, y, size)
    cell.shapes(li(TEXT[layer])).insert(pya.DText(text, snap(x), snap(y)))


def pcell(name, **params):
    """A cell of the kit's SG13_dev library, with parameters as the library declares them (strings but Nx)."""
    c = ly.create_cell(name, "SG13_dev", params)
    if c is None:
        raise RuntimeError(f"no PCell {name} in SG13_dev; KLAYOUT_PATH must point at the kit's klayout folder")
    return c


def place(parent, child, x, y, rot=0):
    t = pya.DTrans(rot, False, snap(x), snap(y))
    parent.insert(pya.DCellInstArray(child.cell_index(), t))
    return t


def shapes_of(child, layer, t):
    """Boxes of a placed child's shapes on one layer, in the parent's coordinates, sorted by x then y."""
    out = []
    it = child.begin_shapes_rec(li(layer))
    while not it.at_end():
        s = it.shape()
        if not s.is_text():
            out.append(s.dbbox().transformed(it.dtrans()).transformed(t))
        it.next()
    return sorted(out, key=lambda b: (round(b.left, 3), round(b.bottom, 3)))


def bbox_on(cell, layers):
    b = pya.DBox()
    for layer in layers:
        it = cell.begin_shapes_rec(li(layer))
        while not it.at_end():
            if not it.shape().is_text():
                b += it.shape().dbbox().transformed(it.dtrans())
            it.next()
    return b


# items: a device or a group of devices drawn at its own origin, with pins where a Metal2 drop starts
class Item:
    def __init__(self, name):
        self.cell = ly.create_cell(name)
        self.pins = []          # (net, x, y, layer): layer M1 needs a Via1, M2 starts the drop as is
        self.wells = []         # (net, DBox)
        self.margin = 0.0       # room kept free left of the item
        self.keepout = False    # no riser may cross it

    def pin(self, net, x, y, layer=M1):
        self.pins.append((net, snap(x), snap(y), layer))

    def bbox(self):
        return self.cell.dbbox()


def mos(item, x, kind, dev, strips, gate, units=None):
    """An HV MOS with its left Activ edge at x and its Activ bottom at 0.  strips is a list of nets, left to
    right, or (source, drain) for alternating fingers.  The fingers are joined by a poly bar above the Activ
    with one contact each; the gate pin sits on the first finger, or left of the Activ for short channels,
    where a pin on the finger would crowd the strips' drops."""
    fingers = dev["ng"] * (dev["m"] if units is None else units)
    finger_w = dev["w"] / dev["ng"]
    pc = pcell("nmosHV" if kind == "n" else "pmosHV", w=um(finger_w * fingers), l=um(dev["l"]), ng=str(fingers))
    t = place(item.cell, pc, x, 0)
    act = pya.DBox()
    for b in shapes_of(pc, ACTIV, t):
        act += b
    polys = shapes_of(pc, GATPOLY, t)
    metal = shapes_of(pc, M1, t)
    if isinstance(strips, tuple):
        strips = [strips[i % 2] for i in range(fingers + 1)]
    if len(metal) != len(strips):
        raise RuntimeError(f"{item.cell.name}: {len(metal)} strips drawn, {len(strips)} nets given")

    # source and drain pins near the top of each strip
    top = act.top
    y_strip = top - 0.2 if act.height() >= 0.4 else act.center().y
    for b, net in zip(metal, strips):
        if net is not None:
            item.pin(net, b.center().x, y_strip)

    # gate bar: Gat.d keeps the bar 0.10 off the Activ, Cnt.e the contacts 0.32
    yc = top + 0.40
    box(item.cell, GATPOLY, polys[0].left, top + 0.10, polys[-1].right, yc + 0.15)
    for p in polys:
        sq(item.cell, CONT, p.center().x, yc, 0.16)
    gx = polys[0].center().x if dev["l"] >= 1.0 else act.left - 0.6
    if gx < act.left:
        item.margin = max(item.margin, 0.7)
    box(item.cell, M1, min(gx, polys[0].center().x) - 0.155, yc - 0.155, polys[-1].center().x + 0.155, yc + 0.155)
    item.pin(gate, gx, yc)

    # thick oxide over the device and its gate bar
    tg = pya.DBox(polys[0].left, polys[0].bottom, polys[-1].right, yc + 0.15).enlarged(0.35, 0.35)
    for b in shapes_of(pc, TGO, t):
        tg += b
    box(item.cell, TGO, tg.left, tg.bottom, tg.right, tg.top)
    return act


def ntap(item, x, y, length, net):
    """An ntap1 standing upright (0.78 wide), its pin near the top."""
    pc = pcell("ntap1", w="0.78u", l=um(length))
    t = place(item.cell, pc, x, y)
    metal = shapes_of(pc, M1, t)[0]
    item.pin(net, metal.center().x, metal.top - 0.3)
    act = shapes_of(pc, ACTIV, t)[0]
    return act


def well_box(item, net, margin=0.3):
    """One NWell over everything drawn in the item so far."""
    b = item.bbox().enlarged(margin, margin)
    box(item.cell, NWELL, b.left, b.bottom, b.right, b.top)
    item.wells.append((net, pya.DBox(snap(b.left), snap(b.bottom), snap(b.right), snap(b.top))))


def tgo_box(item):
    b = bbox_on(item.cell, [TGO])
    box(item.cell, TGO, b.left, b.bottom, b.right, b.top)
    return b


def mos_item(name, kind, dev, strips, gate, units=None):
    item = Item(name)
    mos(item, 0, kind, dev, strips, gate, units)
    return item


def own_well_item(name, net, devices):
    """PMOS in an n-well of its own, with an ntap on the well's net (the devices' source: the body tie).
    devices: (dev, strips, gate) each."""
    item = Item(name)
    x = 0.0
    for dev, strips, gate in devices:
        act = mos(item, x, "p", dev, strips, gate)
        x = act.right + 1.5
    tg = tgo_box(item)
    # TGO.b: the tie stays 0.27 off the thick oxide; NBL.f: its nBuLay 0.5 off the PMOS Activ
    ntap(item, max(x - 0.5, tg.right + 0.4), 0.0, 2.0, net)
    well_box(item, net)
    return item


def dpantenna(item, x, y, dev, anode):
    pc = pcell("dpantenna", w=um(dev["w"]), l=um(dev["l"]))
    t = place(item.cell, pc, x, y)
    act = shapes_of(pc, ACTIV, t)[0]
    # M1.c1: the PCell's Metal1 has no endcap round its contact array
    c = pya.DBox()
    for b in shapes_of(pc, CONT, t):
        c += b
    box(item.cell, M1, c.left - 0.05, c.bottom - 0.05, c.right + 0.05, c.top + 0.05)
    item.pin(anode, act.center().x, act.top - 0.5)
    return act


def clamp_item(name, follower, diode, source, drain, gate, anode):
    """The clamp follower MPF and the clamp junction DCL share the n-well of net source (VCL): the follower's
    body and the junction's cathode are both that net."""
    item = Item(name)
    act = mos(item, 0.0, "p", follower, [source, drain], gate)
    tg = tgo_box(item)
    tap = ntap(item, tg.right + 0.4, 0.0, 2.0, source)
    dpantenna(item, tap.right + 1.2, 0.0, diode, anode)
    well_box(item, source)
    return item


def junction_item(name, dev, anode, cathode):
    """A dpantenna in a wider n-well with an ntap on the cathode net."""
    item = Item(name)
    size = dev["l"]
    tap = ntap(item, 0.0, 1.0, max(size - 2.0, 2.0), cathode)
    dpantenna(item, tap.right + 1.2, 0.0, dev, anode)
    well_box(item, cathode, margin=0.6)
    return item


def resistor_item(name, dev, ends):
    """rhigh or rppd upright.  An odd b brings both ends to one side: turned 180 degrees, both face up.  With
    an even b the bottom end is jogged left in Metal1, so that its drop runs beside the body, not over it."""
    item = Item(name)
    pc = pcell(dev["model"], w=um(dev["w"]), l=um(dev["l"]), b=str(int(dev["b"])))
    odd = int(dev["b"]) % 2 == 1
    t = place(item.cell, pc, 0, 0, rot=2 if odd else 0)
    metal = shapes_of(pc, M1, t)
    if len(metal) != 2:
        raise RuntimeError(f"{name}: {len(metal)} resistor ends drawn")
    if odd:
        for b, net in zip(metal, ends):
            item.pin(net, b.center().x, b.center().y)
    else:
        low, high = sorted(metal, key=lambda b: b.bottom)
        body = pc.dbbox().transformed(t)
        xj = body.left - 0.6
        y = low.center().y
        box(item.cell, M1, xj - 0.155, y - 0.13, low.right, y + 0.13)
        item.pin(ends[0], xj, y)
        item.pin(ends[1], high.center().x, high.center().y)
    return item


def cap_item(name, dev, top, bottom):
    """cmim with both plates brought up to Metal2 above it.  Top plate: a 2 um TopMetal1 strap to a TopVia1
    on a Metal5 pad, then Via4..Via2.  Bottom plate: a Metal5 tab, then Via4..Via2.  The pad is kept 1.2 um off
    the plate's Metal5, which is wider than 10 um (Mn.f 0.6)."""
    item = Item(name)
    item.keepout = True
    w, l = dev["w"], dev["l"]
    place(item.cell, pcell("cmim", w=um(w), l=um(l)), 0, 0)
    yt = l + 0.6 + 1.6
    xs, xb = w - 2.0, 2.0
    box(item.cell, TM1, xs - 1.0, l - 2.0, xs + 1.0, yt + 0.63)
    sq(item.cell, TV1, xs, yt, CUT[TV1])
    sq(item.cell, M5, xs, yt, 0.62)
    for cut in (V4, V3, V2):
        via(item.cell, cut, xs, yt)
    item.pin(top, xs, yt, M2)
    box(item.cell, M5, xb - 0.4, l + 0.5, xb + 0.4, yt + 0.3)
    for cut in (V4, V3, V2):
        via(item.cell, cut, xb, yt)
    item.pin(bottom, xb, yt, M2)
    return item


def hbt_item(name, devices, dev_sizes, ring_net):
    """npn13G2 in a row, each with its own substrate ring contacted, and a contacted p+ guard ring round them
    all.  devices: (name, collector, base, emitter).  Each transistor's leads leave upwards in Metal2: emitter
    1.6 um left, collector in the middle, base 1.6 um right (the base bar is carried there in Metal1, inside
    TRANS, which takes metal only)."""
    item = Item(name)
    pitch = 6.6             # the PCells' pSD boxes overlap; a gap under 0.31 would be pSD.b
    for k, (dname, c, b, e) in enumerate(devices):
        qx = k * pitch
        place(item.cell, pcell("npn13G2", Nx=int(dev_sizes[dname].get("nx", 1))), qx, 0)

        # the PCell's ring: Activ + pSD, 0.5 wide, x +-3.15, y -3.13..3.58; contacted 0.37 off TRANS (npnG2.e)
        xl, xr, yb, yt = qx - 3.15, qx + 3.15, -3.13, 3.58
        contact_ring(item.cell, xl, yb, xr, yt, 0.5)

        # collector
        sq(item.cell, V1, qx, 1.13, CUT[V1])
        box(item.cell, M2, qx - 0.145, 1.03, qx + 0.145, 1.23)
        item.pin(c, qx, 1.23, M2)
        # emitter: the PCell's Metal2, carried left
        wire(item.cell, M2, qx - 0.8, 0.0, qx - 1.6, 0.0)
        item.pin(e, qx - 1.6, 0.0, M2)
        # base
        box(item.cell, M1, qx + 0.9, -1.26, qx + 1.755, -1.02)
        via(item.cell, V1, qx + 1.6, -1.14)
        item.pin(b, qx + 1.6, -1.14, M2)
        # tie the PCell's ring to the guard ring below it
        box(item.cell, M1, qx - 0.3, -3.95, qx + 0.3, -3.1)

    # guard ring, 0.8 um outside the PCells' rings
    x1, x2 = -3.15 - 0.8 - 0.6, (len(devices) - 1) * pitch + 3.15 + 0.8 + 0.6
    y1, y2 = -3.13 - 0.8 - 0.6, 3.58 + 0.8 + 0.6
    for (a, b_, c_, d) in ((x1, y1, x2, y1 + 0.6), (x1, y2 - 0.6, x2, y2), (x1, y1, x1 + 0.6, y2), (x2 - 0.6, y1, x2, y2)):
        box(item.cell, ACTIV, a, b_, c_, d)
        box(item.cell, PSD, a - 0.2, b_ - 0.2, c_ + 0.2, d + 0.2)
    contact_ring(item.cell, x1, y1, x2, y2, 0.6)
    via(item.cell, V1, x1 + 0.3, y2 - 0.3)
    item.pin(ring_net, x1 + 0.3, y2 - 0.3, M2)
    return item


def contact_ring(cell, xl, yb, xr, yt, width):
    """Cont along the centre line of a ring of the given width, and Metal1 over it."""
    h = width / 2
    for (a, b, c, d) in ((xl, yb, xr, yb + width), (xl, yt - width, xr, yt), (xl, yb, xl + width, yt), (xr - width, yb, xr, yt)):
        box(cell, M1, a, b, c, d)
    pitch = 0.36
    n = int((xr - xl - 2 * h - 0.16) / pitch)
    for k in range(n + 1):
        sq(cell, CONT, xl + h + k * pitch, yb + h, 0.16)
        sq(cell, CONT, xl + h + k * pitch, yt - h, 0.16)
    n = int((yt - yb - 2 * h - 0.72) / pitch)
    for k in range(n + 1):
        sq(cell, CONT, xl + h, yb + h + 0.36 + k * pitch, 0.16)
        sq(cell, CONT, xr - h, yb + h + 0.36 + k * pitch, 0.16)


# blocks: rows of items, a Metal3 channel above each row, Metal4 risers joining the channels, supply straps
# on the left
class Row:
    def __init__(self, items, gap=0.4, tap=None):
        self.items, self.gap, self.tap = items, gap, tap


class Block:
    def __init__(self, name):
        self.name = name
        self.cell = ly.create_cell(name)
        self.rows = []
        self.wells = []

    def add(self, row):
        self.rows.append(row)

    def plan(self, lift=None):
        """Heights of rows and tracks.  lift adds space under one row: (row, um)."""
        self.channel_nets = []
        for row in self.rows:
            nets = []
            for item in row.items:
                for net, *_ in item.pins:
                    if net not in nets:
                        nets.append(net)
            self.channel_nets.append(nets)

        # taps below a row, the items, then its channel
        y = 0.0
        self.bases, self.heights, self.tracks = [], [], []
        for r, row in enumerate(self.rows):
            if lift and lift[0] == r:
                y += lift[1]
            depth = {"p": 1.8, "n": 2.4}[row.tap[0]] if row.tap else 0.0
            base = snap(y + depth)
            height = max(item.bbox().height() for item in row.items)
            # supplies on the tracks next to the row; RAMP on the outer one, next to a single other net
            nets = sorted(self.channel_nets[r], key=lambda n: (n not in ("VSS", "VDD"), n == "RAMP", n))
            first = base + height + 0.7
            self.bases.append(base)
            self.heights.append(height)
            self.tracks.append({net: snap(first + i * TRACK_PITCH) for i, net in enumerate(nets)})
            y = first + (len(nets) - 1) * TRACK_PITCH + 0.8
        self.height = y

    def channel_of(self, net):
        return [c for c, t in enumerate(self.tracks) if net in t]

    def build(self):
        cell = self.cell
        count = {}
        for nets in self.channel_nets:
            for net in nets:
                count[net] = count.get(net, 0) + 1

        self.supply = {"VSS": (0.0, SUPPLY_WIDTH), "VDD": (SUPPLY_WIDTH + 0.6, 2 * SUPPLY_WIDTH + 0.6)}
        x0 = 2 * SUPPLY_WIDTH + 0.6 + 1.6

        # items, left to right from the supply straps, bottoms on the row's base
        drops = [[] for _ in self.rows]
        keepouts = [[] for _ in self.rows]
        for r, row in enumerate(self.rows):
            base = self.bases[r]
            x = x0
            for item in row.items:
                b = item.bbox()
                x += item.margin
                dx, dy = snap(x - b.left), snap(base - b.bottom)
                inst = cell.insert(pya.DCellInstArray(item.cell.cell_index(), pya.DTrans(dx, dy)))
                inst.flatten(1)
                for net, px, py, layer in item.pins:
                    drops[r].append((net, snap(px + dx), snap(py + dy), layer))
                for net, wb in item.wells:
                    self.wells.append((net, wb.moved(dx, dy)))
                if item.keepout:
                    keepouts[r].append((b.left + dx, b.right + dx))
                item.cell.delete()
                x = x + b.width() + row.gap
            right = x - row.gap
            if row.tap:
                self._tap(r, row.tap, base, right)
        riser_x = self._risers(count, drops, keepouts)

        # drops: Via1 where needed, Metal2 up to the net's track, Via2
        ends = {}
        for r, pins in enumerate(drops):
            tracks = self.tracks[r]
            for na, nb, gap, x in drop_conflicts(pins):
                raise RuntimeError(f"{self.name}: drops of {na} and {nb} {gap} um apart at x={x}")
            for net, px, py, layer in pins:
                ty = tracks[net]
                if py > ty:
                    raise RuntimeError(f"{self.name}: pin of {net} at y={py} above its track")
                if layer == M1:
                    via(cell, V1, px, py)
                wire(cell, M2, px, py, px, ty)
                via(cell, V2, px, ty)
                ends.setdefault((r, net), []).append(px)

        # tracks, risers and supply straps
        self.spans = {}
        for r, tracks in enumerate(self.tracks):
            for net, ty in tracks.items():
                xs = ends.get((r, net), [])
                if net in self.supply:
                    s1, s2 = self.supply[net]
                    xs = xs + [s1 + 0.2]
                    via_row(cell, (V3,), s1 + 0.4, s2 - 0.4, ty, 3)
                elif net in riser_x:
                    xs = xs + [riser_x[net]]
                    via(cell, V3, riser_x[net], ty)
                wire(cell, M3, min(xs), ty, max(xs), ty)
                # pads closer than 0.6 leave a notch in the track between them (M3.b): fill it
                pads = sorted(set(xs))
                for a, b in zip(pads, pads[1:]):
                    if b - a < 0.6:
                        box(cell, M3, a, ty - PAD / 2, b, ty + PAD / 2)
                self.spans[(r, net)] = (min(xs), max(xs))
        for net, x in riser_x.items():
            ys = [t[net] for t in self.tracks if net in t]
            wire(cell, M4, x, min(ys), x, max(ys))
        content = cell.dbbox()
        for net, (s1, s2) in self.supply.items():
            box(cell, M4, s1, content.bottom, s2, content.top)
        self.content = cell.dbbox()
        self.frame = self.content.enlarged(FRAME, FRAME)
        self._check_wells()

    def _risers(self, count, drops, keepouts):
        """One Metal4 riser for each net found in more than one channel, as near the middle of its drops as
        other risers (0.8 um, where their spans overlap) and the capacitors of the rows it crosses allow."""
        placed = []
        riser_x = {}
        nets = [n for n, k in count.items() if k > 1 and n not in self.supply]
        for net in sorted(nets, key=lambda n: -count[n]):
            ys = [t[net] for t in self.tracks if net in t]
            lo, hi = min(ys), max(ys)
            xs = sorted(px for pins in drops for n, px, *_ in pins if n == net)
            want = xs[len(xs) // 2]
            banned = [(a - 0.6, b + 0.6) for r, k in enumerate(keepouts) for a, b in k
                      if self.bases[r] < hi and self.bases[r] + self.heights[r] > lo]
            banned += [(x - RISER_PITCH, x + RISER_PITCH) for x, l2, h2 in placed if l2 < hi + 1.0 and h2 > lo - 1.0]
            banned.append((-1e9, 2 * SUPPLY_WIDTH + 1.2))
            for step in range(80000):
                x = snap(want + (step // 2) * GRID * (1 if step % 2 == 0 else -1))
                if not any(a < x < b for a, b in banned):
                    break
            else:
                raise RuntimeError(f"{self.name}: no room for the riser of {net}")
            placed.append((x, lo, hi))
            riser_x[net] = x
        return riser_x

    def _tap(self, r, tap, base, right):
        """A tap strip under row r, from its supply strap to the row's end, with vias up to the strap.  A ptap
        keeps 0.5 um off the row's thick oxide (TGO.b 0.27); an ntap gets the row's n-well round it."""
        cell = self.cell
        kind, net = tap
        s1, s2 = self.supply[net]
        pc = pcell("ptap1" if kind == "p" else "ntap1", w=um(right - s1 - 0.2), l="0.78u")
        place(cell, pc, s1 + 0.2, base - 1.28)
        via_row(cell, (V1, V2, V3), s1 + 0.5, s2 - 0.5, base - 0.89, 3)
        row_box = pya.DBox(s1, base, right, base + self.heights[r])
        if kind == "n":
            wb = pya.DBox(snap(s1 - 0.3), snap(base - 1.78), snap(right + 0.3), snap(base + self.heights[r] + 0.3))
            box(cell, NWELL, wb.left, wb.bottom, wb.right, wb.top)
            self.wells.append((net, wb))

        # one thick-oxide box over the row's devices (TGO.e)
        tg = pya.DBox()
        it = cell.begin_shapes_rec_touching(li(TGO), row_box.enlarged(0, -0.01))
        while not it.at_end():
            tg += it.shape().dbbox().transformed(it.dtrans())
            it.next()
        if not tg.empty():
            box(cell, TGO, tg.left, tg.bottom, tg.right, tg.top)

    def exit(self, net, channel, side, inset=0.0):
        """Carry a net's track in one channel out to the frame's left or right edge, stopping inset short of it."""
        ty = self.tracks[channel][net]
        lo, hi = self.spans[(channel, net)]
        x_edge = snap(self.frame.left + inset if side == "left" else self.frame.right - inset)
        if side == "left":
            box(self.cell, M3, x_edge, ty - WIRE / 2, lo, ty + WIRE / 2)
        else:
            box(self.cell, M3, hi, ty - WIRE / 2, x_edge, ty + WIRE / 2)
        return snap(ty), x_edge

    def _check_wells(self):
        boxes = [(net, (b.left, b.bottom, b.right, b.top)) for net, b in self.wells]
        for na, nb, gap in well_conflicts(boxes):
            raise RuntimeError(f"{self.name}: wells of {na} and {nb} {gap} um apart (NW.b1 {WELL_SPACE})")


# ramp generator
def ramp_block(sizes):
    s = sizes["vtc_ramp"]
    block = Block("vtc_ramp")

    # bias legs and reset, NMOS
    block.add(Row([
        mos_item("MNB", "n", s["MNB"], ("VSS", "IBIAS"), "IBIAS"),
        mos_item("MNL1", "n", s["MNL1"], ("VSS", "PBR"), "IBIAS"),
        mos_item("MNL2", "n", s["MNL2"], ("VSS", "PCR"), "IBIAS"),
        mos_item("MNL3", "n", s["MNL3"], ("VSS", "PBB"), "IBIAS"),
        mos_item("MNV", "n", s["MNV"], ("VSS", "VR"), "VR"),
        mos_item("MNR", "n", s["MNR"], ("VR", "NL"), "NL"),
        mos_item("MNI", "n", s["MNI"], ("VR", "SW"), "NL"),
        mos_item("MNS", "n", s["MNS"], ("RAMP", "SW"), "RST"),
    ], tap=("p", "VSS")))

    # PMOS bias, source array with dummies at both ends, cascode
    if s["MPS"]["m"] != 2 or s["MPD"]["m"] != 2 or s["MPR"]["m"] != 1:
        raise RuntimeError("the source array is drawn as MPD MPS MPR MPS MPD: MPS and MPD need m=2, MPR m=1")
    array = [
        mos_item("MPD1", "p", s["MPD"], ("VDD", "VDD"), "VDD", units=1),
        mos_item("MPS1", "p", s["MPS"], ("VDD", "SRC"), "PBG", units=1),
        mos_item("MPR", "p", s["MPR"], ("VDD", "PBR"), "PBR"),
        mos_item("MPS2", "p", s["MPS"], ("SRC", "VDD"), "PBG", units=1),
        mos_item("MPD2", "p", s["MPD"], ("VDD", "VDD"), "VDD", units=1),
    ]
    block.add(Row([
        mos_item("MPB", "p", s["MPB"], ("VDD", "PBB"), "PBB"),
        mos_item("MPP", "p", s["MPP"], ("VDD", "NL"), "PBB"),
        mos_item("MPU", "p", s["MPU"], ("VDD", "VCL"), "PBB"),
        mos_item("MPC", "p", s["MPC"], ("VDD", "PCR"), "PCR"),
        *array,
        mos_item("MPK", "p", s["MPK"], ("SRC", "RAMP"), "PCG"),
    ], tap=("n", "VDD")))

    # gate filter capacitors, top clamp
    block.add(Row([
        cap_item("CF1", s["CF1"], "PBG", "VDD"),
        cap_item("CF2", s["CF2"], "PCG", "VDD"),
        clamp_item("CLAMP", s["MPF"], s["DCL"], source="VCL", drain="VSS", gate="IBIAS", anode="RAMP"),
    ], gap=1.5))

    # ramp capacitor, gate filter resistors
    block.add(Row([
        cap_item("CR", s["CR"], "RAMP", "VSS"),
        resistor_item("RF1", s["RF1"], ("PBR", "PBG")),
        resistor_item("RF2", s["RF2"], ("PCR", "PCG")),
    ], gap=1.5))
    return block


# comparator
def comparator_block(sizes):
    s = sizes["vtc_comparator"]
    block = Block("vtc_comparator")

    # NMOS: bias, tail, replica sink, second-stage mirror, common-source stage, inverters
    block.add(Row([
        mos_item("MNP", "n", s["MNP"], ("VSS", "PBF"), "NBIAS"),
        mos_item("MNT", "n", s["MNT"], ("VSS", "E"), "NBIAS"),
        mos_item("MNG", "n", s["MNG"], ("VSS", "VG"), "NBIAS"),
        mos_item("MNM2", "n", s["MNM2"], ("VSS", "D2"), "D2"),
        mos_item("MNM1", "n", s["MNM1"], ("VSS", "D1"), "D2"),
        mos_item("MNC", "n", s["MNC"], ("VSS", "Y"), "D1"),
        mos_item("MNI1", "n", s["MNI1"], ("VSS", "Z"), "Y"),
        mos_item("MNI2", "n", s["MNI2"], ("VSS", "OUT"), "Z"),
    ], tap=("p", "VSS")))

    # input pair and protection
    block.add(Row([
        hbt_item("HBT", [("Q1", "C1", "VIN", "E"), ("Q2", "C2", "RAMP", "E"), ("QD", "E", "E", "RAMP")], s, "VSS"),
        junction_item("DV", s["DV"], anode="E", cathode="VIN"),
    ], gap=1.5))

    # PMOS sources on VDD: bias diode, folding sources, bootstrap source, second-stage tail, loads, inverters
    block.add(Row([
        mos_item("MPB", "p", s["MPB"], ("VDD", "PBF"), "PBF"),
        mos_item("MPF1", "p", s["MPF1"], ("VDD", "C1"), "PBF"),
        mos_item("MPF2", "p", s["MPF2"], ("VDD", "C2"), "PBF"),
        mos_item("MPS", "p", s["MPS"], ("VDD", "X"), "PBF"),
        mos_item("MPT", "p", s["MPT"], ("VDD", "T2"), "PBF"),
        mos_item("MPL", "p", s["MPL"], ("VDD", "Y"), "PBF"),
        mos_item("MPI1", "p", s["MPI1"], ("VDD", "Z"), "Y"),
        mos_item("MPI2", "p", s["MPI2"], ("VDD", "OUT"), "Z"),
    ], tap=("n", "VDD")))

    # PMOS in wells of their own: cascodes, bootstrap replica, second-stage pair
    block.add(Row([
        own_well_item("MPK1", "C1", [(s["MPK1"], ["C1", "O1"], "VG")]),
        own_well_item("MPK2", "C2", [(s["MPK2"], ["C2", "O2"], "VG")]),
        own_well_item("MPR", "X", [(s["MPR"], ["X", "VG"], "VG")]),
        own_well_item("PAIR", "T2", [(s["MPA1"], ["D1", "T2"], "O1"), (s["MPA2"], ["T2", "D2"], "O2")]),
    ], gap=2.2))

    # loads, bootstrap resistor and capacitor
    block.add(Row([
        resistor_item("RL1", s["RL1"], ("O1", "VSS")),
        resistor_item("RL2", s["RL2"], ("O2", "VSS")),
        resistor_item("RS", s["RS"], ("X", "E")),
        cap_item("CB", s["CB"], "VG", "E"),
    ], gap=1.5))
    return block


def align(ramp, comp):
    """Plan both blocks so that a RAMP track of the ramp and the comparator's RAMP track sit at one height:
    the lower of the two gets space under its RAMP row, and the pair that adds the least height is taken."""
    ramp.plan()
    comp.plan()
    cc = comp.channel_of("RAMP")[0]
    best = None
    for c in ramp.channel_of("RAMP"):
        diff = snap(ramp.tracks[c]["RAMP"] - comp.tracks[cc]["RAMP"])
        height = max(ramp.height + max(-diff, 0.0), comp.height + max(diff, 0.0))
        if best is None or height < best[0]:
            best = (height, c, diff)
    _, c, diff = best
    ramp.plan((c, -diff) if diff < 0 else None)
    comp.plan((cc, diff) if diff > 0 else None)
    ramp.build()
    comp.build()
    return c, cc


# top cell: the two blocks side by side, supply rails, the shielded RAMP run and the ports
def build_top(ramp, comp):
    top = ly.create_cell("vtc")

    ramp_channel, comp_channel = align(ramp, comp)
    ramp_y, ramp_x = ramp.exit("RAMP", ramp_channel, "right", inset=0.6)
    comp_y, comp_x = comp.exit("RAMP", comp_channel, "left", inset=0.6)
    bias_r = ramp.exit("IBIAS", ramp.channel_of("IBIAS")[0], "right")
    bias_c = comp.exit("NBIAS", comp.channel_of("NBIAS")[0], "left")
    rst = ramp.exit("RST", ramp.channel_of("RST")[0], "left")
    vin = comp.exit("VIN", comp.channel_of("VIN")[0], "right")
    out = comp.exit("OUT", comp.channel_of("OUT")[-1], "right")

    rx, ry = snap(-ramp.frame.left), snap(-ramp.frame.bottom)
    cx = snap(ramp.frame.width() + GAP - comp.frame.left)
    cy = snap(ramp_y + ry - comp_y)
    top.insert(pya.DCellInstArray(ramp.cell.cell_index(), pya.DTrans(rx, ry)))
    top.insert(pya.DCellInstArray(comp.cell.cell_index(), pya.DTrans(cx, cy)))
    rf = ramp.frame.moved(rx, ry)
    cf = comp.frame.moved(cx, cy)

    # supply rails under and over both blocks, the blocks' straps carried into them
    x1, x2 = rf.left, cf.right
    vss_top = min(rf.bottom, cf.bottom)
    vdd_bottom = max(rf.top, cf.top)
    box(top, M3, x1, vss_top - RAIL_HEIGHT, x2, vss_top)
    box(top, M3, x1, vdd_bottom, x2, vdd_bottom + RAIL_HEIGHT)
    for block, dx, dy in ((ramp, rx, ry), (comp, cx, cy)):
        content = block.content.moved(dx, dy)
        s1, s2 = block.supply["VSS"]
        box(top, M4, s1 + dx, vss_top - RAIL_HEIGHT + 0.1, s2 + dx, content.bottom + 1.0)
        via_array(top, V3, s1 + dx, vss_top - RAIL_HEIGHT + 0.1, s2 + dx, vss_top - 0.1)
        s1, s2 = block.supply["VDD"]
        box(top, M4, s1 + dx, content.top - 1.0, s2 + dx, vdd_bottom + RAIL_HEIGHT - 0.1)
        via_array(top, V3, s1 + dx, vdd_bottom + 0.1, s2 + dx, vdd_bottom + RAIL_HEIGHT - 0.1)
    label(top, M3, (x1 + x2) / 2, vss_top - RAIL_HEIGHT / 2, "VSS", 1.0)
    label(top, M3, (x1 + x2) / 2, vdd_bottom + RAIL_HEIGHT / 2, "VDD", 1.0)

    # RAMP: Metal2 from block to block, a VSS Metal1 strip under it and a VSS Metal3 strip over it
    y = snap(ramp_y + ry)
    xa, xb = snap(ramp_x + rx), snap(comp_x + cx)
    via(top, V2, xa, y)
    via(top, V2, xb, y)
    wire(top, M2, xa, y, xb, y)
    label(top, M2, (rf.right + cf.left) / 2, y, "RAMP")
    shield = 2.0
    box(top, M1, rf.right, y - shield / 2, cf.left, y + shield / 2)
    box(top, M3, rf.right, y - shield / 2, cf.left, y + shield / 2)
    for x in (rf.right + 0.4, cf.left - 0.4):
        for side in (-1, 1):
            via(top, V1, x, y + side * 0.65)
            via(top, V2, x, y + side * 0.65)
    xv = snap(rf.right + 1.5)
    box(top, M4, xv - 0.5, vss_top - RAIL_HEIGHT + 0.1, xv + 0.5, y + 0.8)
    via_array(top, V3, xv - 0.5, y - 0.8, xv + 0.5, y + 0.8)
    via_array(top, V3, xv - 0.5, vss_top - RAIL_HEIGHT + 0.1, xv + 0.5, vss_top - 0.1)

    # IBIAS: from the ramp's bias channel to the comparator's, a Metal4 jog in the gap
    ya, yb = snap(bias_r[0] + ry), snap(bias_c[0] + cy)
    for yy in (ya, yb):
        if abs(yy - y) < shield / 2 + 0.6:
            raise RuntimeError(f"IBIAS at y={yy} runs into the RAMP shield at y={y}")
    xj = snap(cf.left - 1.5)
    box(top, M3, rf.right, ya - WIRE / 2, xj + 0.2, ya + WIRE / 2)
    box(top, M3, xj - 0.2, yb - WIRE / 2, cf.left, yb + WIRE / 2)
    if ya != yb:
        via(top, V3, xj, ya)
        via(top, V3, xj, yb)
        wire(top, M4, xj, ya, xj, yb)
    label(top, M3, rf.right + 0.6, ya, "IBIAS")

    # ports on the outer edges
    for (yy, xe), dx, dy, name, sign in ((rst, rx, ry, "RST", 1), (vin, cx, cy, "VIN", -1), (out, cx, cy, "OUT", -1)):
        xx, yy = snap(xe + dx), snap(yy + dy)
        box(top, M3, xx, yy - WIRE / 2, xx + sign * 0.8, yy + WIRE / 2)
        label(top, M3, xx + sign * 0.4, yy, name)
    return top


def main(sizes_file, output_file):
    with open(sizes_file, "rb") as f:
        sizes = tomllib.load(f)
    ramp = ramp_block(sizes)
    comp = comparator_block(sizes)
    top = build_top(ramp, comp)
    out_dir = os.path.dirname(output_file)
    if out_dir:
        os.makedirs(out_dir, exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    ly.write(output_file, options)
    b = top.dbbox()
    print(f"wrote {output_file}: {b.width():.2f} x {b.height():.2f} um, {b.width() * b.height():.0f} um2;"
          f" vtc_ramp {ramp.frame.width():.2f} x {ramp.frame.height():.2f},"
          f" vtc_comparator {comp.frame.width():.2f} x {comp.frame.height():.2f}")


# klayout -rd sizes=... -rd output=... sets these names
if __name__ == "__main__":
    main(globals().get("sizes", "design/vtc.sizes.toml"), globals().get("output", "build/gds/vtc.gds"))
