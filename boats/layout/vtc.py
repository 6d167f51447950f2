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
PAD_M1 = 0.31           # smallest square over M1.d 0.09 um2
PAD = 0.39              # smallest square over Mn.d 0.144 um2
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
# shielded RAMP run
SHIELDED = "RAMP"
WALL_OFFSET = 0.6       # centre of a Metal2 wall from the centre of the core
SHIELD_HALF = 0.75      # half width of the Metal1 floor and the Metal3 roof
LANE_OFFSET = 1.5       # lane centre right of the ramp block's frame
BIAS_EXIT_OFFSET = 1.0  # IBIAS's run down the gap, left of the comparator's frame
SPACE = {M1: 0.22, M2: 0.24, M3: 0.24}   # M1.e and Mn.e, since floor and roof are wide lines

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
LAYER_INDEXES = {}


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def microns(value):
    return f"{round(value, 4):g}u"


def layer_index(layer):
    if layer not in LAYER_INDEXES:
        LAYER_INDEXES[layer] = layout.layer(*layer)
    return LAYER_INDEXES[layer]


# hand spacing check
def drop_conflicts(pins, space=DROP_SPACE):
    pins = sorted(pins, key=lambda pin: pin[1])
    conflicts = []
    for index, first in enumerate(pins):
        for second in pins[index + 1:]:
            if second[1] - first[1] >= space - 1e-6:
                break
            if first[0] != second[0]:
                conflicts.append((first[0], second[0], round(second[1] - first[1], 3), first[1]))
    return conflicts


# drawing primitives
def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(layer_index(layer)).insert(
        pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def square(cell, layer, x, y, size):
    x, y = snap(x), snap(y)
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def wire(cell, layer, x1, y1, x2, y2, width=WIRE):
    if x1 != x2 and y1 != y2:
        wire(cell, layer, x1, y1, x2, y1, width)
        wire(cell, layer, x2, y1, x2, y2, width)
        return
    half = width / 2
    box(cell, layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def via(cell, cut, x, y):
    below, above = VIA_METALS[cut]
    square(cell, cut, x, y, CUT[cut])
    square(cell, below, x, y, PAD_M1 if below == M1 else PAD)
    square(cell, above, x, y, PAD)


def via_row(cell, cuts, x1, x2, y, count):
    positions = [snap(x1 + (x2 - x1) * index / max(count - 1, 1)) for index in range(count)]
    for cut in cuts:
        below, above = VIA_METALS[cut]
        for x in positions:
            square(cell, cut, x, y, CUT[cut])
        for metal in (below, above):
            box(cell, metal, positions[0] - 0.2, y - 0.195, positions[-1] + 0.2, y + 0.195)


# The 0.5 pitch keeps V*.b1, which asks 0.29 between cuts in arrays over 3 x 3.
def via_array(cell, cut, x1, y1, x2, y2, pitch=0.5):
    columns = max(int((x2 - x1 - 0.4) / pitch) + 1, 1)
    rows = max(int((y2 - y1 - 0.4) / pitch) + 1, 1)
    x0 = (x1 + x2) / 2 - (columns - 1) * pitch / 2
    y0 = (y1 + y2) / 2 - (rows - 1) * pitch / 2
    for column in range(columns):
        for row in range(rows):
            square(cell, cut, x0 + column * pitch, y0 + row * pitch, CUT[cut])


def label(cell, layer, x, y, text, size=0.2):
    square(cell, PIN[layer], x, y, size)
    cell.shapes(layer_index(TEXT[layer])).insert(pya.DText(text, snap(x), snap(y)))


def pcell(name, **params):
    """SG13_dev declares every parameter as a string, except Nx."""
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"no PCell {name} in SG13_dev; KLAYOUT_PATH must point at the kit's klayout folder")
    return cell


def place(parent, child, x, y, rotation=0):
    transform = pya.DTrans(rotation, False, snap(x), snap(y))
    parent.insert(pya.DCellInstArray(child.cell_index(), transform))
    return transform


def shapes_of(child, layer, transform):
    """Boxes in the parent's coordinates, sorted by x, then y: callers pair them with nets in that order."""
    boxes = []
    shape_iterator = child.begin_shapes_rec(layer_index(layer))
    while not shape_iterator.at_end():
        shape = shape_iterator.shape()
        if not shape.is_text():
            boxes.append(shape.dbbox().transformed(shape_iterator.dtrans()).transformed(transform))
        shape_iterator.next()
    return sorted(boxes, key=lambda bounds: (round(bounds.left, 3), round(bounds.bottom, 3)))


def bbox_on(cell, layers):
    bounds = pya.DBox()
    for layer in layers:
        shape_iterator = cell.begin_shapes_rec(layer_index(layer))
        while not shape_iterator.at_end():
            if not shape_iterator.shape().is_text():
                bounds += shape_iterator.shape().dbbox().transformed(shape_iterator.dtrans())
            shape_iterator.next()
    return bounds


# items at their own origin
class Item:
    def __init__(self, name):
        self.cell = layout.create_cell(name)
        self.pins = []          # (net, x, y, layer): M1 needs a Via1, M2 starts the drop as is
        self.terminals = []     # (x, y) where the shielded run starts on Metal2
        self.vss = []           # (layer, DBox) drawn on VSS, which the shield may touch
        self.margin = 0.0       # room kept free left of the item
        self.keepout = False    # no riser may cross it

    def pin(self, net, x, y, layer=M1):
        if net == SHIELDED:
            raise RuntimeError(f"{self.cell.name}: {net} leaves by its shielded run, not by a channel pin")
        self.pins.append((net, snap(x), snap(y), layer))

    def terminal(self, x, y):
        self.terminals.append((snap(x), snap(y)))

    def bbox(self):
        return self.cell.dbbox()


def mos(item, x, kind, device, strips, gate, units=None):
    """strips lists the nets left to right, or gives (source, drain) for alternating fingers.  Short channels
    get the gate pin left of the Activ, where a pin on the finger would crowd the strips' drops."""
    fingers = device["ng"] * (device["m"] if units is None else units)
    finger_width = device["w"] / device["ng"]
    device_cell = pcell("nmosHV" if kind == "n" else "pmosHV", w=microns(finger_width * fingers),
                        l=microns(device["l"]), ng=str(fingers))
    transform = place(item.cell, device_cell, x, 0)
    active = pya.DBox()
    for bounds in shapes_of(device_cell, ACTIV, transform):
        active += bounds
    polys = shapes_of(device_cell, GATPOLY, transform)
    metal = shapes_of(device_cell, M1, transform)
    if isinstance(strips, tuple):
        strips = [strips[index % 2] for index in range(fingers + 1)]
    if len(metal) != len(strips):
        raise RuntimeError(f"{item.cell.name}: {len(metal)} strips drawn, {len(strips)} nets given")

    # source and drain pins
    top = active.top
    y_strip = top - 0.2 if active.height() >= 0.4 else active.center().y
    for strip, net in zip(metal, strips):
        if net == SHIELDED:
            via(item.cell, V1, strip.center().x, active.center().y)
            item.terminal(strip.center().x, active.center().y)
        elif net is not None:
            item.pin(net, strip.center().x, y_strip)

    # gate bar and pin
    # Keep the bar 0.10 off the Activ for Gat.d and its contacts 0.32 off it for Cnt.e.
    y_bar = top + 0.40
    box(item.cell, GATPOLY, polys[0].left, top + 0.10, polys[-1].right, y_bar + 0.15)
    for poly in polys:
        square(item.cell, CONT, poly.center().x, y_bar, 0.16)
    x_gate = polys[0].center().x if device["l"] >= 1.0 else active.left - 0.6
    if x_gate < active.left:
        item.margin = max(item.margin, 0.7)
    box(item.cell, M1, min(x_gate, polys[0].center().x) - 0.155, y_bar - 0.155,
        polys[-1].center().x + 0.155, y_bar + 0.155)
    item.pin(gate, x_gate, y_bar)

    # thick oxide with gate bar
    oxide = pya.DBox(polys[0].left, polys[0].bottom, polys[-1].right, y_bar + 0.15).enlarged(0.35, 0.35)
    for bounds in shapes_of(device_cell, TGO, transform):
        oxide += bounds
    box(item.cell, TGO, oxide.left, oxide.bottom, oxide.right, oxide.top)
    return active


def ntap(item, x, y, length, net):
    device_cell = pcell("ntap1", w="0.78u", l=microns(length))
    transform = place(item.cell, device_cell, x, y)
    metal = shapes_of(device_cell, M1, transform)[0]
    item.pin(net, metal.center().x, metal.top - 0.3)
    active = shapes_of(device_cell, ACTIV, transform)[0]
    return active


def well_box(item, margin=0.3):
    bounds = item.bbox().enlarged(margin, margin)
    box(item.cell, NWELL, bounds.left, bounds.bottom, bounds.right, bounds.top)


def tgo_box(item):
    bounds = bbox_on(item.cell, [TGO])
    box(item.cell, TGO, bounds.left, bounds.bottom, bounds.right, bounds.top)
    return bounds


def mos_item(name, kind, device, strips, gate, units=None):
    item = Item(name)
    mos(item, 0, kind, device, strips, gate, units)
    return item


def own_well_item(name, net, devices):
    """net is the devices' source: the ntap ties their body to it."""
    item = Item(name)
    x = 0.0
    for device, strips, gate in devices:
        active = mos(item, x, "p", device, strips, gate)
        x = active.right + 1.5
    oxide = tgo_box(item)

    # body tie and well
    # Keep the tie 0.27 off the thick oxide (TGO.b) and its nBuLay 0.5 off the PMOS Activ (NBL.f).
    ntap(item, max(x - 0.5, oxide.right + 0.4), 0.0, 2.0, net)
    well_box(item)
    return item


def dpantenna(item, x, y, device, anode):
    device_cell = pcell("dpantenna", w=microns(device["w"]), l=microns(device["l"]))
    transform = place(item.cell, device_cell, x, y)
    active = shapes_of(device_cell, ACTIV, transform)[0]

    # Draw Metal1 with an endcap round the contact array: the PCell's own Metal1 fails M1.c1.
    contacts = pya.DBox()
    for bounds in shapes_of(device_cell, CONT, transform):
        contacts += bounds
    box(item.cell, M1, contacts.left - 0.05, contacts.bottom - 0.05, contacts.right + 0.05, contacts.top + 0.05)
    if anode == SHIELDED:
        x_via = contacts.right + 0.05 - PAD_M1 / 2
        via(item.cell, V1, x_via, active.center().y)
        item.terminal(x_via, active.center().y)
    else:
        item.pin(anode, active.center().x, active.top - 0.5)
    return active


def clamp_item(name, follower, diode, source, drain, gate, anode):
    """The follower MPF and the junction DCL share the n-well of net source (VCL), which is both the
    follower's body and the junction's cathode."""
    item = Item(name)
    mos(item, 0.0, "p", follower, [source, drain], gate)
    oxide = tgo_box(item)
    tap = ntap(item, oxide.right + 0.4, 0.0, 2.0, source)
    dpantenna(item, tap.right + 1.2, 0.0, diode, anode)
    well_box(item)
    return item


def junction_item(name, device, anode, cathode):
    item = Item(name)
    size = device["l"]
    tap = ntap(item, 0.0, 1.0, max(size - 2.0, 2.0), cathode)
    dpantenna(item, tap.right + 1.2, 0.0, device, anode)
    well_box(item, margin=0.6)
    return item


def resistor_item(name, device, ends):
    """An odd b brings both ends to one side: the body is turned 180 degrees so that both face up.  With an
    even b the bottom end is jogged left in Metal1, so that its drop runs beside the body, not over it."""
    item = Item(name)
    device_cell = pcell(device["model"], w=microns(device["w"]), l=microns(device["l"]), b=str(int(device["b"])))
    odd = int(device["b"]) % 2 == 1
    transform = place(item.cell, device_cell, 0, 0, rotation=2 if odd else 0)
    metal = shapes_of(device_cell, M1, transform)
    if len(metal) != 2:
        raise RuntimeError(f"{name}: {len(metal)} resistor ends drawn")

    # end pins
    if odd:
        for end, net in zip(metal, ends):
            item.pin(net, end.center().x, end.center().y)
    else:
        low, high = sorted(metal, key=lambda end: end.bottom)
        body = device_cell.dbbox().transformed(transform)
        x_jog = body.left - 0.6
        y = low.center().y
        box(item.cell, M1, x_jog - 0.155, y - 0.13, low.right, y + 0.13)
        item.pin(ends[0], x_jog, y)
        item.pin(ends[1], high.center().x, high.center().y)
    return item


def well_resistor_item(name, device, ends, well_net):
    """A resistor over an n-well of its own, whose tie sits left of the body."""
    item = resistor_item(name, device, ends)
    body = item.bbox()
    ntap(item, body.left - 3.0, body.bottom, 2.0, well_net)
    well = item.bbox().enlarged(0.6, 0.6)
    box(item.cell, NWELL, well.left, well.bottom, well.right, well.top)
    return item


def cap_item(name, device, top_net, bottom_net):
    """Both plates come up to Metal2 above the cap: the top one through a 2 um TopMetal1 strap and TopVia1 to a
    Metal5 pad, the bottom one through a Metal5 tab.  The pad stays 1.2 um off the plate's Metal5, which is
    wider than 10 um (Mn.f 0.6).  A shielded top plate leaves to the right instead, halfway up, where its run
    starts."""
    item = Item(name)
    item.keepout = True
    width, length = device["w"], device["l"]
    place(item.cell, pcell("cmim", w=microns(width), l=microns(length)), 0, 0)
    y_pads = length + 0.6 + 1.6
    x_top, x_bottom = width - 2.0, 2.0

    # top plate
    if top_net == SHIELDED:
        x_pad, y_pad = width + 0.6 + 1.6, snap(length / 2)
        box(item.cell, TM1, width - 2.0, y_pad - 1.0, x_pad + 0.63, y_pad + 1.0)
    else:
        x_pad, y_pad = x_top, y_pads
        box(item.cell, TM1, x_top - 1.0, length - 2.0, x_top + 1.0, y_pads + 0.63)
    square(item.cell, TV1, x_pad, y_pad, CUT[TV1])
    square(item.cell, M5, x_pad, y_pad, 0.62)
    for cut in (V4, V3, V2):
        via(item.cell, cut, x_pad, y_pad)
    if top_net == SHIELDED:
        item.terminal(x_pad, y_pad)
    else:
        item.pin(top_net, x_pad, y_pad, M2)

    # bottom plate
    box(item.cell, M5, x_bottom - 0.4, length + 0.5, x_bottom + 0.4, y_pads + 0.3)
    for cut in (V4, V3, V2):
        via(item.cell, cut, x_bottom, y_pads)
    item.pin(bottom_net, x_bottom, y_pads, M2)
    return item


def hbt_item(name, devices, sizes, ring_net):
    """devices: (name, collector, base, emitter) each.  The leads leave upwards in Metal2: emitter 1.6 um left,
    collector in the middle, base 1.6 um right.  The base bar is carried there in Metal1 because TRANS takes
    metal only."""
    item = Item(name)
    pitch = 6.6             # the PCells' pSD boxes overlap; a gap under 0.31 would be pSD.b
    # The shielded run passes under the leads, between the base bars and the PCells' rings.
    y_run = -1.9
    rings = []
    for index, (device_name, collector, base, emitter) in enumerate(devices):
        # The ring, leads and pitch below fit the PCell of one emitter; a wider one overlaps them.
        if sizes[device_name].get("nx", 1) != 1:
            raise RuntimeError(f"{device_name} is drawn with one emitter, not nx = {sizes[device_name]['nx']}")
        x = index * pitch
        place(item.cell, pcell("npn13G2", Nx=1), x, 0)

        # Contact the PCell's ring (Activ + pSD, 0.5 wide, x +-3.15, y -3.13..3.58) 0.37 off TRANS for npnG2.e.
        rings += contact_ring(item.cell, x - 3.15, -3.13, x + 3.15, 3.58, 0.5)

        # collector
        if collector == SHIELDED:
            raise RuntimeError(f"{device_name}: a shielded collector is not drawn")
        square(item.cell, V1, x, 1.13, CUT[V1])
        box(item.cell, M2, x - 0.145, 1.03, x + 0.145, 1.23)
        item.pin(collector, x, 1.23, M2)

        # emitter carried left, or down to the shielded run
        if emitter == SHIELDED:
            wire(item.cell, M2, x - 0.45, -0.6, x - 0.45, y_run)
            item.terminal(x - 0.45, y_run)
        else:
            wire(item.cell, M2, x - 0.8, 0.0, x - 1.6, 0.0)
            item.pin(emitter, x - 1.6, 0.0, M2)

        # base
        box(item.cell, M1, x + 0.9, -1.26, x + 1.755, -1.02)
        via(item.cell, V1, x + 1.6, -1.14)
        if base == SHIELDED:
            wire(item.cell, M2, x + 1.6, -1.14, x + 1.6, y_run)
            item.terminal(x + 1.6, y_run)
        else:
            item.pin(base, x + 1.6, -1.14, M2)

        # PCell ring to guard ring
        box(item.cell, M1, x - 0.3, -3.95, x + 0.3, -3.1)
        rings.append((M1, pya.DBox(x - 0.3, -3.95, x + 0.3, -3.1)))

    # guard ring
    x1, x2 = -3.15 - 0.8 - 0.6, (len(devices) - 1) * pitch + 3.15 + 0.8 + 0.6
    y1, y2 = -3.13 - 0.8 - 0.6, 3.58 + 0.8 + 0.6
    sides = ((x1, y1, x2, y1 + 0.6), (x1, y2 - 0.6, x2, y2), (x1, y1, x1 + 0.6, y2), (x2 - 0.6, y1, x2, y2))
    for left, bottom, right, top in sides:
        box(item.cell, ACTIV, left, bottom, right, top)
        box(item.cell, PSD, left - 0.2, bottom - 0.2, right + 0.2, top + 0.2)
    rings += contact_ring(item.cell, x1, y1, x2, y2, 0.6)
    if ring_net == "VSS":
        item.vss += rings
    via(item.cell, V1, x1 + 0.3, y2 - 0.3)
    item.pin(ring_net, x1 + 0.3, y2 - 0.3, M2)
    return item


def contact_ring(cell, x1, y1, x2, y2, width):
    half = width / 2
    sides = ((x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2), (x1, y1, x1 + width, y2), (x2 - width, y1, x2, y2))
    for left, bottom, right, top in sides:
        box(cell, M1, left, bottom, right, top)
    metal = [(M1, pya.DBox(*side)) for side in sides]

    # contacts on the centre line
    pitch = 0.36
    count = int((x2 - x1 - 2 * half - 0.16) / pitch)
    for index in range(count + 1):
        square(cell, CONT, x1 + half + index * pitch, y1 + half, 0.16)
        square(cell, CONT, x1 + half + index * pitch, y2 - half, 0.16)
    count = int((y2 - y1 - 2 * half - 0.72) / pitch)
    for index in range(count + 1):
        square(cell, CONT, x1 + half, y1 + half + 0.36 + index * pitch, 0.16)
        square(cell, CONT, x2 - half, y1 + half + 0.36 + index * pitch, 0.16)
    return metal


# rows and blocks
class Row:
    def __init__(self, items, gap=0.4, tap=None):
        self.items, self.gap, self.tap = items, gap, tap


class Block:
    def __init__(self, name):
        self.name = name
        self.cell = layout.create_cell(name)
        self.rows = []
        self.terminals = []     # (x, y) of the shielded run's starts
        self.vss = []           # (layer, DBox)

    def add(self, row):
        self.rows.append(row)

    def plan(self):
        self.channel_nets = []
        for row in self.rows:
            nets = []
            for item in row.items:
                for net, *_ in item.pins:
                    if net not in nets:
                        nets.append(net)
            self.channel_nets.append(nets)

        # tap, items, then channel
        y = 0.0
        self.bases, self.heights, self.tracks = [], [], []
        for row_index, row in enumerate(self.rows):
            depth = {"p": 1.8, "n": 2.4}[row.tap[0]] if row.tap else 0.0
            base = snap(y + depth)
            height = max(item.bbox().height() for item in row.items)

            # supplies on the tracks next to the row
            nets = sorted(self.channel_nets[row_index], key=lambda net: (net not in ("VSS", "VDD"), net))
            first_track = base + height + 0.7
            self.bases.append(base)
            self.heights.append(height)
            self.tracks.append({net: snap(first_track + index * TRACK_PITCH) for index, net in enumerate(nets)})
            y = first_track + (len(nets) - 1) * TRACK_PITCH + 0.8
        self.height = y

    def channel_of(self, net):
        return [channel for channel, tracks in enumerate(self.tracks) if net in tracks]

    def build(self):
        cell = self.cell
        channel_count = {}
        for nets in self.channel_nets:
            for net in nets:
                channel_count[net] = channel_count.get(net, 0) + 1

        self.supply = {"VSS": (0.0, SUPPLY_WIDTH), "VDD": (SUPPLY_WIDTH + 0.6, 2 * SUPPLY_WIDTH + 0.6)}
        x_start = 2 * SUPPLY_WIDTH + 0.6 + 1.6

        # items on the row bases
        drops = [[] for _ in self.rows]
        keepouts = [[] for _ in self.rows]
        for row_index, row in enumerate(self.rows):
            base = self.bases[row_index]
            x = x_start
            for item in row.items:
                bounds = item.bbox()
                x += item.margin
                dx, dy = snap(x - bounds.left), snap(base - bounds.bottom)
                instance = cell.insert(pya.DCellInstArray(item.cell.cell_index(), pya.DTrans(dx, dy)))
                instance.flatten(1)
                for net, pin_x, pin_y, layer in item.pins:
                    drops[row_index].append((net, snap(pin_x + dx), snap(pin_y + dy), layer))
                self.terminals += [(snap(x_end + dx), snap(y_end + dy)) for x_end, y_end in item.terminals]
                self.vss += [(layer, shape.moved(dx, dy)) for layer, shape in item.vss]
                if item.keepout:
                    keepouts[row_index].append((bounds.left + dx, bounds.right + dx))
                item.cell.delete()
                x = x + bounds.width() + row.gap
            right = x - row.gap
            if row.tap:
                self._tap(row_index, row.tap, base, right)
        riser_x = self._risers(channel_count, drops, keepouts)

        # Metal2 drops to the tracks
        ends = {}
        for row_index, pins in enumerate(drops):
            tracks = self.tracks[row_index]
            for net, other_net, gap, x in drop_conflicts(pins):
                raise RuntimeError(f"{self.name}: drops of {net} and {other_net} {gap} um apart at x={x}")
            for net, pin_x, pin_y, layer in pins:
                y_track = tracks[net]
                if pin_y > y_track:
                    raise RuntimeError(f"{self.name}: pin of {net} at y={pin_y} above its track")
                if layer == M1:
                    via(cell, V1, pin_x, pin_y)
                wire(cell, M2, pin_x, pin_y, pin_x, y_track)
                via(cell, V2, pin_x, y_track)
                ends.setdefault((row_index, net), []).append(pin_x)

        # tracks
        self.spans = {}
        for row_index, tracks in enumerate(self.tracks):
            for net, y_track in tracks.items():
                positions = ends.get((row_index, net), [])
                if net in self.supply:
                    strap_x1, strap_x2 = self.supply[net]
                    positions = positions + [strap_x1 + 0.2]
                    via_row(cell, (V3,), strap_x1 + 0.4, strap_x2 - 0.4, y_track, 3)
                elif net in riser_x:
                    positions = positions + [riser_x[net]]
                    via(cell, V3, riser_x[net], y_track)
                wire(cell, M3, min(positions), y_track, max(positions), y_track)

                # Fill between pads closer than 0.6: they leave a notch in the track between them (M3.b).
                pads = sorted(set(positions))
                for first, second in zip(pads, pads[1:]):
                    if second - first < 0.6:
                        box(cell, M3, first, y_track - PAD / 2, second, y_track + PAD / 2)
                self.spans[(row_index, net)] = (min(positions), max(positions))

        # risers and supply straps
        for net, x in riser_x.items():
            levels = [tracks[net] for tracks in self.tracks if net in tracks]
            wire(cell, M4, x, min(levels), x, max(levels))
        content = cell.dbbox()
        for net, (strap_x1, strap_x2) in self.supply.items():
            box(cell, M4, strap_x1, content.bottom, strap_x2, content.top)
        self.content = cell.dbbox()
        self.frame = self.content.enlarged(FRAME, FRAME)

    def _risers(self, channel_count, drops, keepouts):
        """Each riser goes as near the middle of its net's drops as the capacitors of the rows it crosses and
        other risers allow (RISER_PITCH, where their spans overlap)."""
        placed = []
        riser_x = {}
        nets = [net for net, count in channel_count.items() if count > 1 and net not in self.supply]
        for net in sorted(nets, key=lambda net: -channel_count[net]):
            levels = [tracks[net] for tracks in self.tracks if net in tracks]
            low, high = min(levels), max(levels)
            positions = sorted(pin_x for pins in drops for pin_net, pin_x, *_ in pins if pin_net == net)
            target = positions[len(positions) // 2]

            # banned spans
            banned = [(left - 0.6, right + 0.6) for row_index, row_keepouts in enumerate(keepouts)
                      for left, right in row_keepouts
                      if self.bases[row_index] < high and self.bases[row_index] + self.heights[row_index] > low]
            banned += [(x - RISER_PITCH, x + RISER_PITCH) for x, other_low, other_high in placed
                       if other_low < high + 1.0 and other_high > low - 1.0]
            banned.append((-1e9, 2 * SUPPLY_WIDTH + 1.2))

            # nearest free x
            for step in range(80000):
                x = snap(target + (step // 2) * GRID * (1 if step % 2 == 0 else -1))
                if not any(left < x < right for left, right in banned):
                    break
            else:
                raise RuntimeError(f"{self.name}: no room for the riser of {net}")
            placed.append((x, low, high))
            riser_x[net] = x
        return riser_x

    def _tap(self, row_index, tap, base, right):
        """A ptap keeps 0.5 um off the row's thick oxide (TGO.b 0.27); an ntap gets the row's n-well round it."""
        cell = self.cell
        kind, net = tap
        strap_x1, strap_x2 = self.supply[net]
        device_cell = pcell("ptap1" if kind == "p" else "ntap1", w=microns(right - strap_x1 - 0.2), l="0.78u")
        place(cell, device_cell, strap_x1 + 0.2, base - 1.28)
        via_row(cell, (V1, V2, V3), strap_x1 + 0.5, strap_x2 - 0.5, base - 0.89, 3)
        row_box = pya.DBox(strap_x1, base, right, base + self.heights[row_index])
        if kind == "n":
            well = pya.DBox(snap(strap_x1 - 0.3), snap(base - 1.78), snap(right + 0.3),
                            snap(base + self.heights[row_index] + 0.3))
            box(cell, NWELL, well.left, well.bottom, well.right, well.top)

        # one thick-oxide box (TGO.e)
        oxide = pya.DBox()
        shape_iterator = cell.begin_shapes_rec_touching(layer_index(TGO), row_box.enlarged(0, -0.01))
        while not shape_iterator.at_end():
            oxide += shape_iterator.shape().dbbox().transformed(shape_iterator.dtrans())
            shape_iterator.next()
        if not oxide.empty():
            box(cell, TGO, oxide.left, oxide.bottom, oxide.right, oxide.top)

    def exit(self, net, channel, side, inset=0.0):
        y_track = self.tracks[channel][net]
        low, high = self.spans[(channel, net)]
        x_edge = snap(self.frame.left + inset if side == "left" else self.frame.right - inset)
        if side == "left":
            box(self.cell, M3, x_edge, y_track - WIRE / 2, low, y_track + WIRE / 2)
        else:
            box(self.cell, M3, high, y_track - WIRE / 2, x_edge, y_track + WIRE / 2)
        return snap(y_track), x_edge


def ramp_block(sizes):
    devices = sizes["vtc_ramp"]
    block = Block("vtc_ramp")

    # NMOS bias legs and reset
    block.add(Row([
        mos_item("MNB", "n", devices["MNB"], ("VSS", "IBIAS"), "IBIAS"),
        mos_item("MNL1", "n", devices["MNL1"], ("VSS", "PBR"), "IBIAS"),
        mos_item("MNL2", "n", devices["MNL2"], ("VSS", "PCR"), "IBIAS"),
        mos_item("MNL3", "n", devices["MNL3"], ("VSS", "PBB"), "IBIAS"),
        mos_item("MNV", "n", devices["MNV"], ("VSS", "VR"), "VR"),
        mos_item("MNR", "n", devices["MNR"], ("VR", "NL"), "NL"),
        mos_item("MNI", "n", devices["MNI"], ("VR", "SW"), "NL"),
        mos_item("MNS", "n", devices["MNS"], ("SW", "RAMP"), "RST"),
    ], tap=("p", "VSS")))

    # PMOS bias, source array, cascode
    if devices["MPS"]["m"] != 2 or devices["MPD"]["m"] != 2 or devices["MPR"]["m"] != 1:
        raise RuntimeError("the source array is drawn as MPD MPS MPR MPS MPD: MPS and MPD need m=2, MPR m=1")
    array = [
        mos_item("MPD1", "p", devices["MPD"], ("VDD", "VDD"), "VDD", units=1),
        mos_item("MPS1", "p", devices["MPS"], ("VDD", "SRC"), "PBG", units=1),
        mos_item("MPR", "p", devices["MPR"], ("VDD", "PBR"), "PBR"),
        mos_item("MPS2", "p", devices["MPS"], ("SRC", "VDD"), "PBG", units=1),
        mos_item("MPD2", "p", devices["MPD"], ("VDD", "VDD"), "VDD", units=1),
    ]
    block.add(Row([
        mos_item("MPB", "p", devices["MPB"], ("VDD", "PBB"), "PBB"),
        mos_item("MPP", "p", devices["MPP"], ("VDD", "NL"), "PBB"),
        mos_item("MPU", "p", devices["MPU"], ("VDD", "VCL"), "PBB"),
        mos_item("MPC", "p", devices["MPC"], ("VDD", "PCR"), "PCR"),
        *array,
        mos_item("MPK", "p", devices["MPK"], ("SRC", "RAMP"), "PCG"),
    ], tap=("n", "VDD")))

    # gate filter capacitors, top clamp
    block.add(Row([
        cap_item("CF1", devices["CF1"], "PBG", "VDD"),
        cap_item("CF2", devices["CF2"], "PCG", "VDD"),
        clamp_item("CLAMP", devices["MPF"], devices["DCL"], source="VCL", drain="VSS", gate="IBIAS", anode="RAMP"),
    ], gap=1.5))

    # ramp capacitor, filter resistors
    block.add(Row([
        resistor_item("RF1", devices["RF1"], ("PBR", "PBG")),
        resistor_item("RF2", devices["RF2"], ("PCR", "PCG")),
        cap_item("CR", devices["CR"], "RAMP", "VSS"),
    ], gap=1.5))
    return block


def comparator_block(sizes):
    devices = sizes["vtc_comparator"]
    block = Block("vtc_comparator")

    # NMOS bias, tail, mirror, inverters
    block.add(Row([
        mos_item("MNP", "n", devices["MNP"], ("VSS", "PBF"), "NBIAS"),
        mos_item("MNT", "n", devices["MNT"], ("VSS", "E"), "NBIAS"),
        mos_item("MNG", "n", devices["MNG"], ("VSS", "VG"), "NBIAS"),
        mos_item("MNM2", "n", devices["MNM2"], ("VSS", "D2"), "D2"),
        mos_item("MNM1", "n", devices["MNM1"], ("VSS", "D1"), "D2"),
        mos_item("MNC", "n", devices["MNC"], ("VSS", "Y"), "D1"),
        mos_item("MNI1", "n", devices["MNI1"], ("VSS", "Z"), "Y"),
        mos_item("MNI2", "n", devices["MNI2"], ("VSS", "OUT"), "Z"),
    ], tap=("p", "VSS")))

    # input pair and protection
    block.add(Row([
        hbt_item("HBT", [("Q1", "C1", "VIN", "E"), ("Q2", "C2", "RAMP", "E"), ("QD", "E", "E", "RAMP")],
                 devices, "VSS"),
        junction_item("DV", devices["DV"], anode="E", cathode="VIN"),
    ], gap=1.5))

    # PMOS sources on VDD
    block.add(Row([
        mos_item("MPB", "p", devices["MPB"], ("VDD", "PBF"), "PBF"),
        mos_item("MPF1", "p", devices["MPF1"], ("VDD", "C1"), "PBF"),
        mos_item("MPF2", "p", devices["MPF2"], ("VDD", "C2"), "PBF"),
        mos_item("MPS", "p", devices["MPS"], ("VDD", "X"), "PBF"),
        mos_item("MPT", "p", devices["MPT"], ("VDD", "T2"), "PBF"),
        mos_item("MPL", "p", devices["MPL"], ("VDD", "Y"), "PBF"),
        mos_item("MPI1", "p", devices["MPI1"], ("VDD", "Z"), "Y"),
        mos_item("MPI2", "p", devices["MPI2"], ("VDD", "OUT"), "Z"),
    ], tap=("n", "VDD")))

    # PMOS in own wells
    block.add(Row([
        own_well_item("MPK1", "C1", [(devices["MPK1"], ["C1", "O1"], "VG")]),
        own_well_item("MPK2", "C2", [(devices["MPK2"], ["C2", "O2"], "VG")]),
        own_well_item("MPR", "X", [(devices["MPR"], ["X", "VG"], "VG")]),
        own_well_item("PAIR", "T2", [(devices["MPA1"], ["D1", "T2"], "O1"), (devices["MPA2"], ["T2", "D2"], "O2")]),
    ], gap=2.2))

    # loads, bootstrap resistor and capacitor
    block.add(Row([
        resistor_item("RL1", devices["RL1"], ("O1", "VSS")),
        resistor_item("RL2", devices["RL2"], ("O2", "VSS")),
        well_resistor_item("RS", devices["RS"], ("X", "E"), "E"),
        cap_item("CB", devices["CB"], "VG", "E"),
        resistor_item("RY", devices["RY"], ("Y", "VSS")),
    ], gap=1.5))
    return block


def to_region(boxes):
    region = pya.Region()
    for bounds in boxes:
        region.insert(bounds.to_itype(layout.dbu))
    return region


def opened(region, width, area):
    """Drops slivers narrower than width and pieces smaller than area (um2), which Mn.a and Mn.d forbid."""
    half = int(round(width / 2 / layout.dbu))
    region = region.sized(-half).sized(half) & region
    return region.with_area(int(area / layout.dbu ** 2), None, False)


def shielded_run(top, terminals, lane_x, rail_top, vss):
    """Coaxial run of the shielded net: a Metal2 core from each terminal along its row to a lane, which joins them
    all, under a Metal3 roof and over a Metal1 floor, with Metal2 walls beside it.  Floor, walls and roof keep their
    spacing to every other net's metal and are cut where it passes; each is tied to the next by Via1 and Via2, and
    the lane's roof runs down to the VSS rail."""
    half = WIRE / 2
    ys = [y for _, y in terminals]
    lane = pya.DBox(lane_x - half, min(ys) - half, lane_x + half, max(ys) + half)

    # core, bands and walls along each segment
    cores, floors, walls = [lane], [lane.enlarged(SHIELD_HALF - half, SHIELD_HALF - half)], []
    for side in (-1, 1):
        walls.append(pya.DBox(lane_x + side * WALL_OFFSET - half, lane.bottom - SHIELD_HALF + half,
                              lane_x + side * WALL_OFFSET + half, lane.top + SHIELD_HALF - half))
    for x, y in terminals:
        left, right = min(x, lane_x), max(x, lane_x)
        cores.append(pya.DBox(left - half, y - half, right + half, y + half))
        floors.append(pya.DBox(left - half, y - SHIELD_HALF, right + SHIELD_HALF, y + SHIELD_HALF))
        for side in (-1, 1):
            walls.append(pya.DBox(left - half, y + side * WALL_OFFSET - half, right, y + side * WALL_OFFSET + half))
    core = to_region(cores).merged()
    roofs = floors + [pya.DBox(lane_x - SHIELD_HALF, rail_top - 0.5, lane_x + SHIELD_HALF, lane.bottom)]

    # other nets' metal
    others = {}
    for layer in (M1, M2, M3):
        drawn = pya.Region(top.begin_shapes_rec(layer_index(layer)))
        others[layer] = drawn - to_region(bounds for shape_layer, bounds in vss if shape_layer == layer)

    # The core may touch only the metal that carries a terminal.
    points = [pya.DPoint(x, y).to_itype(layout.dbu) for x, y in terminals]
    for polygon in others[M2].interacting(core.sized(int(SPACE[M2] / layout.dbu))).each():
        if not any(polygon.inside(point) for point in points):
            raise RuntimeError(f"the {SHIELDED} run passes within {SPACE[M2]} um of Metal2 at {polygon.bbox().to_dtype(layout.dbu)}")

    # shields cut round other nets
    def spaced(layer, extra=0.0):
        return others[layer].sized(int(round((SPACE[layer] + extra) / layout.dbu)))
    floor = opened(to_region(floors) - spaced(M1), 0.16, 0.09)
    roof = opened(to_region(roofs) - spaced(M3), 0.2, 0.144)
    wall = opened(to_region(walls) - spaced(M2) - core.sized(int(round(0.3 / layout.dbu))), 0.2, 0.144)
    for layer, region in ((M1, floor), (M2, core), (M2, wall), (M3, roof)):
        top.shapes(layer_index(layer)).insert(region)

    # ties where wall meets floor and roof, about one a micron
    reach = CUT[V1] / 2 + 0.055
    for cut, below, above in ((V1, floor, wall), (V2, wall, roof)):
        for polygon in (below & above).merged().each():
            bounds = polygon.bbox().to_dtype(layout.dbu)
            along = bounds.width() >= bounds.height()
            length = (bounds.width() if along else bounds.height()) - 2 * reach
            count = int(length / 1.0) + 1 if length >= 0 else 0
            for index in range(count):
                offset = reach + (length / 2 if count == 1 else index * length / (count - 1))
                x = bounds.left + offset if along else bounds.center().x
                y = bounds.center().y if along else bounds.bottom + offset
                test = pya.DBox(x - reach, y - reach, x + reach, y + reach).to_itype(layout.dbu)
                if (pya.Region(test) - pya.Region(pya.Polygon(polygon))).is_empty():
                    square(top, cut, x, y, CUT[cut])
    return lane


def build_top(ramp, comparator):
    top = layout.create_cell("vtc")

    # block exits
    for block in (ramp, comparator):
        block.plan()
        block.build()
    ramp_bias = ramp.exit("IBIAS", ramp.channel_of("IBIAS")[0], "right")
    comparator_bias = comparator.exit("NBIAS", comparator.channel_of("NBIAS")[0], "left")
    reset_exit = ramp.exit("RST", ramp.channel_of("RST")[0], "left")
    input_exit = comparator.exit("VIN", comparator.channel_of("VIN")[0], "right")
    output_exit = comparator.exit("OUT", comparator.channel_of("OUT")[-1], "right")

    # blocks side by side
    ramp_dx, ramp_dy = snap(-ramp.frame.left), snap(-ramp.frame.bottom)
    comparator_dx = snap(ramp.frame.width() + GAP - comparator.frame.left)
    comparator_dy = snap(-comparator.frame.bottom)
    top.insert(pya.DCellInstArray(ramp.cell.cell_index(), pya.DTrans(ramp_dx, ramp_dy)))
    top.insert(pya.DCellInstArray(comparator.cell.cell_index(), pya.DTrans(comparator_dx, comparator_dy)))
    ramp_frame = ramp.frame.moved(ramp_dx, ramp_dy)
    comparator_frame = comparator.frame.moved(comparator_dx, comparator_dy)

    # supply rails and straps
    x1, x2 = ramp_frame.left, comparator_frame.right
    vss_top = min(ramp_frame.bottom, comparator_frame.bottom)
    vdd_bottom = max(ramp_frame.top, comparator_frame.top)
    box(top, M3, x1, vss_top - RAIL_HEIGHT, x2, vss_top)
    box(top, M3, x1, vdd_bottom, x2, vdd_bottom + RAIL_HEIGHT)
    for block, dx, dy in ((ramp, ramp_dx, ramp_dy), (comparator, comparator_dx, comparator_dy)):
        content = block.content.moved(dx, dy)
        strap_x1, strap_x2 = block.supply["VSS"]
        box(top, M4, strap_x1 + dx, vss_top - RAIL_HEIGHT + 0.1, strap_x2 + dx, content.bottom + 1.0)
        via_array(top, V3, strap_x1 + dx, vss_top - RAIL_HEIGHT + 0.1, strap_x2 + dx, vss_top - 0.1)
        strap_x1, strap_x2 = block.supply["VDD"]
        box(top, M4, strap_x1 + dx, content.top - 1.0, strap_x2 + dx, vdd_bottom + RAIL_HEIGHT - 0.1)
        via_array(top, V3, strap_x1 + dx, vdd_bottom + 0.1, strap_x2 + dx, vdd_bottom + RAIL_HEIGHT - 0.1)
    label(top, M3, (x1 + x2) / 2, vss_top - RAIL_HEIGHT / 2, "VSS", 1.0)
    label(top, M3, (x1 + x2) / 2, vdd_bottom + RAIL_HEIGHT / 2, "VDD", 1.0)

    # IBIAS over the gap in Metal4, above the shielded run's roof
    bias_y_ramp, bias_y_comparator = snap(ramp_bias[0] + ramp_dy), snap(comparator_bias[0] + comparator_dy)
    x_ramp_side, x_comparator_side = snap(ramp_frame.right - 0.5), snap(comparator_frame.left + 0.5)
    via(top, V3, x_ramp_side, bias_y_ramp)
    via(top, V3, x_comparator_side, bias_y_comparator)
    wire(top, M4, x_ramp_side, bias_y_ramp, x_comparator_side, bias_y_comparator)

    # IBIAS down the gap to the cell's bottom edge, where a router can reach its pin
    rail_bottom = vss_top - RAIL_HEIGHT
    x_bias = snap(comparator_frame.left - BIAS_EXIT_OFFSET)
    wire(top, M4, x_bias, bias_y_ramp, x_bias, rail_bottom + WIRE / 2)
    label(top, M4, x_bias, rail_bottom + 0.1, "IBIAS")

    # shielded RAMP run
    terminals = [(snap(x + ramp_dx), snap(y + ramp_dy)) for x, y in ramp.terminals]
    terminals += [(snap(x + comparator_dx), snap(y + comparator_dy)) for x, y in comparator.terminals]
    vss = [(layer, bounds.moved(ramp_dx, ramp_dy)) for layer, bounds in ramp.vss]
    vss += [(layer, bounds.moved(comparator_dx, comparator_dy)) for layer, bounds in comparator.vss]
    vss.append((M3, pya.DBox(x1, vss_top - RAIL_HEIGHT, x2, vss_top)))
    # The lane runs on under the VSS rail and ends one shield half-width short of the cell's edge, so that its
    # floor and roof stay inside the cell. A router reaches the core's end on Metal2 between the walls.
    lane_x = snap(ramp_frame.right + LANE_OFFSET)
    port_end = (lane_x, snap(rail_bottom + SHIELD_HALF))
    shielded_run(top, terminals + [port_end], lane_x, vss_top, vss)
    label(top, M2, *port_end, SHIELDED)

    # ports on the outer edges
    ports = ((reset_exit, ramp_dx, ramp_dy, "RST", 1), (input_exit, comparator_dx, comparator_dy, "VIN", -1),
             (output_exit, comparator_dx, comparator_dy, "OUT", -1))
    for (track_y, edge_x), dx, dy, name, sign in ports:
        port_x, port_y = snap(edge_x + dx), snap(track_y + dy)
        box(top, M3, port_x, port_y - WIRE / 2, port_x + sign * 0.8, port_y + WIRE / 2)
        label(top, M3, port_x + sign * 0.4, port_y, name)
    return top


def main(sizes_file, output_file):
    with open(sizes_file, "rb") as file:
        sizes = tomllib.load(file)
    ramp = ramp_block(sizes)
    comparator = comparator_block(sizes)
    top = build_top(ramp, comparator)

    # write and report
    output_dir = os.path.dirname(output_file)
    if output_dir:
        os.makedirs(output_dir, exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(output_file, options)
    bounds = top.dbbox()
    print(f"wrote {output_file}: {bounds.width():.2f} x {bounds.height():.2f} um,"
          f" {bounds.width() * bounds.height():.0f} um2;"
          f" vtc_ramp {ramp.frame.width():.2f} x {ramp.frame.height():.2f},"
          f" vtc_comparator {comparator.frame.width():.2f} x {comparator.frame.height():.2f}")


# Read sizes and output from globals: klayout -rd sets them as names in the script.
if __name__ == "__main__":
    main(globals().get("sizes", "design/vtc.sizes.toml"), globals().get("output", "build/gds/vtc.gds"))
