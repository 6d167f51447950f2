from __future__ import annotations

import argparse
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy
import pya

from boats.layout import shield

TOP = "vtc"
PORTS = ("VDD", "VSS", "IBIAS", "VIN", "RST", "RAMP", "OUT")
HBT_CELL = "npn13G2"

# layers (GDS number, datatype)
ACTIV, GATPOLY, CONT, NSD_BLOCK, PSD, RES = (1, 0), (5, 0), (6, 0), (7, 21), (14, 0), (24, 0)
TRANS, NWELL, NBULAY, NBULAY_BLOCK, MIM, TGO, POLYRES = (26, 0), (31, 0), (32, 0), (32, 21), (36, 0), (44, 0), (128, 0)
M1, M2, M3, M4, M5, TM1 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
V1, V2, V3, V4, TV1 = (19, 0), (29, 0), (49, 0), (66, 0), (125, 0)
METALS = (M1, M2, M3, M4, M5, TM1)
STACK = ((M1, V1, M2), (M2, V2, M3), (M3, V3, M4), (M4, V4, M5), (M5, TV1, TM1))
LABEL_METALS = (M1, M2, M3, M4, M5)     # labels on datatype 25 of these
METAL_NAMES = {M1: "Metal1", M2: "Metal2", M3: "Metal3", M4: "Metal4", M5: "Metal5", TM1: "TopMetal1"}

# PWell width between shapes of different nets, each a Euclidean space, from the kit's DRC deck
# (libs.tech/klayout/tech/drc/rule_decks/feol/5_1_nwell.drc and 5_3_nbulay.drc, values in sg13g2_tech_default.json)
NW_B1 = 1.8     # NWell to NWell
NBL_C = 3.2     # nBuLay to nBuLay, drawn and the deck's own under wide wells
NBL_D = 2.2     # nBuLay to NWell

# The deck adds nBuLay under every NWell 2.99 um wide or more, 1.0 um inside its edge (ihp-sg13g2.drc).
NBULAY_SHRINK, NBULAY_GROW = 1.495, 0.495
WELL_SEARCH = 10.0      # wells farther apart are not measured

# Hold the guard ring's contacts to at most 1.5 um apart along its centre line.  The generator draws them at a
# 0.36 um pitch and leaves less than 1.24 um round a corner, so four missing contacts in a row fail.
RING_CONTACT_GAP = 1.5

SIZE_TOLERANCE = 0.002  # um, between a drawn device and the sizes file


class CheckError(Exception):
    """One line naming the file, cell or layer at fault."""


@dataclass
class Result:
    name: str
    lines: list[str] = field(default_factory=list)
    failures: list[str] = field(default_factory=list)
    figures: dict = field(default_factory=dict)


def at(point: pya.DPoint) -> str:
    return f"({point.x:.3f}, {point.y:.3f})"


def span(box: pya.DBox) -> str:
    return f"({box.left:.3f}, {box.bottom:.3f}; {box.right:.3f}, {box.top:.3f})"


def layer_name(layer: tuple[int, int]) -> str:
    return f"{layer[0]}/{layer[1]}"


# input files
def load(path: str | Path, top_name: str = TOP) -> tuple[pya.Layout, pya.Cell]:
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    with open(path, "rb") as file:
        head = file.read(4)
    if not head:
        raise CheckError(f"{path}: empty file")
    if head != b"\x00\x06\x00\x02":
        raise CheckError(f"{path}: not a GDS file, it does not start with a GDS HEADER record")
    layout = pya.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: unreadable GDS: {error}") from None
    tops = [cell.name for cell in layout.top_cells()]
    if top_name not in tops:
        raise CheckError(f"{path}: no top cell {top_name}; top cells: {', '.join(tops) or 'none'}")
    return layout, layout.cell(top_name)


def read_sizes(path: str | Path) -> dict:
    try:
        with open(path, "rb") as file:
            return tomllib.load(file)
    except FileNotFoundError:
        raise CheckError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise CheckError(f"{path}: {error}") from None


def device_size(sizes: dict, block: str, device: str) -> dict:
    devices = sizes.get(block)
    entry = devices.get(device) if isinstance(devices, dict) else None
    if not isinstance(entry, dict):
        raise CheckError(f"sizes file: no [{block}.{device}]")
    for key in ("w", "l", "ng", "m"):
        if isinstance(entry.get(key), bool) or not isinstance(entry.get(key), (int, float)) or entry[key] <= 0:
            raise CheckError(f"sizes file: [{block}.{device}] {key} missing or not a positive number")
    return entry


# net tracing
def conductors_of(drawn) -> dict:
    """The part of each traced layer that conducts, from drawn(layer), which gives the drawn Region."""
    # Activ loses the MOS channels, so that source and drain stay apart.  No tap's Activ, nor the npn13G2's, is
    # joined to the substrate or its well: a guard ring or a well tie takes a net only through its contacts and
    # metal.  The npn13G2 PCell draws Activ only for its own ring and its collector, so it shorts no terminal.
    conductors = {
        ACTIV: drawn(ACTIV) - drawn(GATPOLY),
        GATPOLY: drawn(GATPOLY) - (drawn(POLYRES) + drawn(RES)),
        CONT: drawn(CONT),
        TV1: drawn(TV1) - drawn(MIM),
    }
    for layer in (V1, V2, V3, V4):
        conductors[layer] = drawn(layer)
    for metal in METALS:
        conductors[metal] = drawn(metal) - drawn((metal[0], 29))
    return conductors


class Nets:
    """The top cell flattened, traced from diffusion and GatPoly up to TopMetal1 and named by its labels.  An
    unlabelled net is named as KLayout numbers it, $n."""

    def __init__(self, layout: pya.Layout, top: pya.Cell):
        self.layout = pya.Layout()
        self.layout.dbu = layout.dbu
        self.top = self.layout.create_cell(top.name)
        self.top.copy_tree(top)
        self.top.flatten(True)
        self.dbu = self.layout.dbu
        self._flat = {}

        # drawn layers
        l2n = pya.LayoutToNetlist(pya.RecursiveShapeIterator(self.layout, self.top, []))
        self.l2n = l2n
        drawn = {}

        def deep(layer):
            if layer not in drawn:
                drawn[layer] = l2n.make_layer(self.layout.layer(*layer), layer_name(layer))
            return drawn[layer]

        conductors = conductors_of(deep)
        for layer, region in conductors.items():
            if region is not drawn.get(layer):
                l2n.register(region, f"{layer_name(layer)}_conductor")
        diffusion, poly = conductors[ACTIV], conductors[GATPOLY]
        self._flat_conductors = None

        # MOS devices, pmosHV apart
        gate = deep(ACTIV) & deep(GATPOLY)
        pmos_hv = gate & deep(PSD) & deep(TGO)
        other_mos = gate - pmos_hv
        l2n.register(pmos_hv, "pmos_hv_gate")
        l2n.register(other_mos, "mos_gate")
        l2n.extract_devices(pya.DeviceExtractorMOS3Transistor("pmosHV"), {"SD": diffusion, "G": pmos_hv, "P": poly})
        l2n.extract_devices(pya.DeviceExtractorMOS3Transistor("mos"), {"SD": diffusion, "G": other_mos, "P": poly})

        # connections
        for region in conductors.values():
            l2n.connect(region)
        l2n.connect(conductors[CONT], diffusion)
        l2n.connect(conductors[CONT], poly)
        l2n.connect(conductors[CONT], conductors[M1])
        for below, cut, above in STACK:
            l2n.connect(conductors[below], conductors[cut])
            l2n.connect(conductors[cut], conductors[above])
        for metal in LABEL_METALS:
            texts = l2n.make_text_layer(self.layout.layer(metal[0], 25), f"{layer_name(metal)}_label")
            l2n.connect(conductors[metal], texts)
        l2n.extract_netlist()
        self.conductors = conductors
        self.circuit = l2n.netlist().circuit_by_name(self.top.name)
        if self.circuit is None:
            raise CheckError(f"cell {self.top.name} holds nothing to trace")

        # labels
        self.labels = []        # (text, metal, point, net or None)
        for metal in LABEL_METALS:
            label_layer = self.layout.layer(metal[0], 25)
            for shape in self.top.shapes(label_layer).each():
                if shape.is_text():
                    point = pya.DPoint(shape.dtext.x, shape.dtext.y)
                    self.labels.append((shape.text_string, metal, point, l2n.probe_net(conductors[metal], point)))
        self.labels_of = {}
        for text, _, _, net in self.labels:
            if net is not None:
                self.labels_of.setdefault(net.cluster_id, set()).add(text)

    def flat(self, layer: tuple[int, int]) -> pya.Region:
        """The drawn layer as one merged, flat Region."""
        if layer not in self._flat:
            self._flat[layer] = pya.Region(self.top.begin_shapes_rec(self.layout.layer(*layer))).merged()
        return self._flat[layer]

    def conductor(self, layer: tuple[int, int]) -> pya.Region:
        """The traced part of a layer, flat and merged."""
        if self._flat_conductors is None:
            self._flat_conductors = {key: region.merged() for key, region in conductors_of(self.flat).items()}
        if layer not in self._flat_conductors:
            raise CheckError(f"layer {layer_name(layer)} is not traced")
        return self._flat_conductors[layer]

    def name(self, net: pya.Net) -> str:
        labels = self.labels_of.get(net.cluster_id)
        return ",".join(sorted(labels)) if labels else net.expanded_name()

    def nets(self, name: str) -> list[pya.Net]:
        return [net for net in self.circuit.each_net()
                if self.name(net) == name or name in self.labels_of.get(net.cluster_id, ())]

    def region(self, name: str, layer: tuple[int, int]) -> pya.Region:
        """The merged shapes of the named net on one layer, flat."""
        nets = self.nets(name)
        if not nets:
            raise CheckError(f"no net {name}")
        region = pya.Region()
        for net in nets:
            region += self.shapes(net, layer)
        return region.merged()

    def shapes(self, net: pya.Net, layer: tuple[int, int]) -> pya.Region:
        if layer not in self.conductors:
            raise CheckError(f"layer {layer_name(layer)} is not traced")
        return self.l2n.shapes_of_net(net, self.conductors[layer], True).merged()

    def nets_at(self, layer: tuple[int, int], where) -> list[pya.Net]:
        """The nets under a DPoint, or under any part of a Box, DBox, Polygon, DPolygon or Region."""
        if isinstance(where, pya.DPoint):
            points = [where]
        else:
            if isinstance(where, (pya.DBox, pya.DPolygon)):
                where = where.to_itype(self.dbu)
            shapes = (where if isinstance(where, pya.Region) else pya.Region(where)) & self.conductor(layer)
            points = [inner_point(polygon).to_dtype(self.dbu) for polygon in shapes.each()]
        found = {}
        for point in points:
            net = self.l2n.probe_net(self.conductors[layer], point)
            if net is not None:
                found[net.cluster_id] = net
        return list(found.values())

    def net_at(self, layer: tuple[int, int], where) -> pya.Net | None:
        nets = self.nets_at(layer, where)
        if len(nets) > 1:
            raise CheckError(f"{layer_name(layer)} at {where} lies on {len(nets)} nets: "
                             + ", ".join(sorted(self.name(net) for net in nets)))
        return nets[0] if nets else None

    def name_at(self, layer: tuple[int, int], where) -> str | None:
        net = self.net_at(layer, where)
        return None if net is None else self.name(net)

    def devices(self, class_name: str | None = None) -> list[pya.Device]:
        return [device for device in self.circuit.each_device()
                if class_name is None or device.device_class().name == class_name]


def inner_point(polygon: pya.Polygon) -> pya.Point:
    """A point inside the polygon: the centre of its first trapezoid."""
    return polygon.decompose_trapezoids()[0].bbox().center()


def check_ports(nets: Nets, ports=PORTS) -> Result:
    result = Result("ports")
    for text, metal, point, net in nets.labels:
        if net is None:
            result.failures.append(f"label {text} at {at(point)} on {layer_name((metal[0], 25))} lies on no "
                                   f"{METAL_NAMES[metal]}")

    # one net a port, one port a net
    for port in ports:
        found = {net.cluster_id for text, _, _, net in nets.labels if text == port and net is not None}
        if not any(text == port for text, *_ in nets.labels):
            result.failures.append(f"no label {port} on Metal1 to Metal5")
        elif len(found) > 1:
            result.failures.append(f"{port} comes out as {len(found)} nets: its labels are not connected")
    for labels in nets.labels_of.values():
        if len(labels) > 1:
            result.failures.append(f"labels {' and '.join(sorted(labels))} are one net")
    traced = sum(1 for _ in nets.circuit.each_net())
    result.figures = {"nets": traced, "labels": len(nets.labels)}
    result.lines.append(f"{len(nets.labels)} labels, {traced} nets traced; ports {' '.join(ports)}")
    return result


# HBT guard ring
def find_hbts(layout: pya.Layout, top: pya.Cell) -> list[pya.DBox]:
    """Each npn13G2 instance's PCell boundary, in the top cell's coordinates."""
    boxes = []
    iterator = top.begin_instances_rec()
    while not iterator.at_end():
        cell = iterator.inst_cell()
        if cell.name.startswith(HBT_CELL):
            boxes.append(cell.dbbox().transformed(iterator.dtrans() * iterator.inst_dtrans()))
        iterator.next()
    return sorted(boxes, key=lambda box: (box.left, box.bottom))


def centre_line(ring: pya.Polygon, dbu: float) -> numpy.ndarray:
    """Corners of the ring's centre line in um, for a ring of one width: the hull moved in by half of it."""
    hull = pya.Polygon([point for point in ring.each_point_hull()])
    width = 2 * ring.area() / ring.perimeter()
    inner = pya.Region(hull).sized(-round(width / 2))
    polygons = sorted(inner.each(), key=lambda polygon: -polygon.area())
    if not polygons:
        raise CheckError(f"ring at {span(ring.bbox().to_dtype(dbu))} has no centre line")
    return numpy.array([(point.x * dbu, point.y * dbu) for point in polygons[0].each_point_hull()])


def largest_gap(corners: numpy.ndarray, points: numpy.ndarray) -> tuple[float, numpy.ndarray]:
    """Largest distance between neighbouring points along the closed line through corners, and its middle."""
    starts, ends = corners, numpy.roll(corners, -1, axis=0)
    steps = ends - starts
    lengths = numpy.hypot(steps[:, 0], steps[:, 1])
    offsets = numpy.concatenate(([0.0], numpy.cumsum(lengths)))
    perimeter = offsets[-1]

    # each point onto its nearest side
    relative = points[:, None, :] - starts[None, :, :]
    fraction = numpy.clip(numpy.einsum("psk,sk->ps", relative, steps) / lengths ** 2, 0.0, 1.0)
    foot = starts[None, :, :] + fraction[:, :, None] * steps[None, :, :]
    distance = numpy.hypot(*(foot - points[:, None, :]).transpose(2, 0, 1))
    side = numpy.argmin(distance, axis=1)
    positions = numpy.sort(offsets[side] + fraction[numpy.arange(len(points)), side] * lengths[side])

    # gaps round the loop
    gaps = numpy.diff(numpy.concatenate((positions, [positions[0] + perimeter])))
    index = int(numpy.argmax(gaps))
    middle = (positions[index] + gaps[index] / 2) % perimeter
    where = min(int(numpy.searchsorted(offsets, middle, side="right")) - 1, len(lengths) - 1)
    point = starts[where] + (middle - offsets[where]) / lengths[where] * steps[where]
    return float(gaps[index]), point


def check_guard_rings(nets: Nets, hbts: list[pya.DBox], sizes: dict | None = None,
                      gap_limit: float = RING_CONTACT_GAP) -> Result:
    result = Result("guard ring")
    dbu = nets.dbu
    if not hbts:
        result.failures.append(f"no HBT found: no {HBT_CELL} cell in the layout")
    result.lines.append(f"{len(hbts)} HBT(s) {HBT_CELL}" + "".join(f", {at(box.center())}" for box in hbts))

    # markers outside the PCells, and the sizes file's count
    cells = pya.Region()
    for hbt in hbts:
        cells.insert(hbt.to_itype(dbu))
    for marker in (nets.flat(TRANS) - cells).each():
        result.failures.append(f"HBT marker TRANS at {span(marker.bbox().to_dtype(dbu))} lies in no {HBT_CELL} cell")
    if sizes is not None:
        listed = sorted(f"{block}.{device}" for block, devices in sizes.items() if isinstance(devices, dict)
                        for device, entry in devices.items()
                        if isinstance(entry, dict) and entry.get("model") == HBT_CELL)
        if len(listed) != len(hbts):
            result.failures.append(f"{len(hbts)} HBT(s) drawn, the sizes file lists {len(listed)}: {' '.join(listed)}")

    # closed p+ rings round whole PCells
    pplus = (nets.flat(ACTIV) & nets.flat(PSD)).merged()
    rings = [polygon for polygon in pplus.each() if polygon.holes()]
    enclosing = {}
    for hbt in hbts:
        inside = pya.Region(hbt.to_itype(dbu))
        found = [index for index, ring in enumerate(rings)
                 if any((inside - pya.Region(pya.Polygon(list(ring.each_point_hole(hole))))).is_empty()
                        for hole in range(ring.holes()))]
        if not found:
            result.failures.append(f"HBT at {at(hbt.center())} lies in no closed p+ ring outside its PCell")
        for index in found:
            enclosing.setdefault(index, []).append(hbt)

    # contacts and net of each ring
    contacts = nets.flat(CONT)
    metal = nets.flat(M1)
    figures = []
    for number, index in enumerate(sorted(enclosing), start=1):
        ring = rings[index]
        where = span(ring.bbox().to_dtype(dbu))
        on_ring = contacts.inside(pya.Region(ring))
        covered = on_ring.inside(metal)
        figure = {"box": ring.bbox().to_dtype(dbu), "hbts": len(enclosing[index]), "contacts": covered.count(),
                  "uncovered": on_ring.count() - covered.count(), "gap": None, "net": None}
        if covered.is_empty():
            result.failures.append(f"guard ring {where} has no contact under Metal1")
        else:
            centres = numpy.array([(box.center().x * dbu, box.center().y * dbu)
                                   for box in (polygon.bbox() for polygon in covered.each())])
            gap, point = largest_gap(centre_line(ring, dbu), centres)
            figure["gap"] = gap
            if gap > gap_limit + 1e-6:
                result.failures.append(f"guard ring {where}: contacts {gap:.3f} um apart round"
                                       f" {at(pya.DPoint(*point))}, over the {gap_limit} um limit")
        net = nets.name_at(ACTIV, ring)
        figure["net"] = net
        if net != "VSS":
            result.failures.append(f"guard ring {where} is tied to {net}, not VSS")
        figures.append(figure)
        gap_text = "no gap" if figure["gap"] is None else f"largest gap {figure['gap']:.3f} um"
        result.lines.append(f"ring {number} {where} round {figure['hbts']} HBT(s): {figure['contacts']} contacts"
                            f" under Metal1 ({figure['uncovered']} without), {gap_text} (limit {gap_limit} um),"
                            f" net {net}")
    result.lines.insert(1, f"{len(figures)} guard ring(s)")
    result.figures = {"hbts": len(hbts), "rings": figures}
    return result


# source-mirror dummies
def gate_box(nets: Nets, device: pya.Device) -> pya.DBox:
    centre = device.trans.disp
    probe = pya.Region(pya.DBox(centre.x - 0.001, centre.y - 0.001, centre.x + 0.001, centre.y + 0.001)
                       .to_itype(nets.dbu))
    gates = (nets.flat(ACTIV) & nets.flat(GATPOLY)).interacting(probe)
    if gates.count() != 1:
        raise CheckError(f"{device.device_class().name} at {at(centre)}: {gates.count()} gates under its centre")
    return gates.bbox().to_dtype(nets.dbu)


def terminals(nets: Nets, device: pya.Device) -> dict[str, str | None]:
    names = {}
    for terminal in device.device_class().terminal_definitions():
        net = device.net_for_terminal(terminal.id())
        names[terminal.name] = None if net is None else nets.name(net)
    return names


def rows_of(boxes: list[pya.DBox]) -> list[list[int]]:
    """Indexes of boxes grouped into rows of overlapping height, each sorted left to right."""
    order = sorted(range(len(boxes)), key=lambda index: boxes[index].bottom)
    rows, top = [], None
    for index in order:
        if top is None or boxes[index].bottom >= top:
            rows.append([])
            top = boxes[index].top
        rows[-1].append(index)
        top = max(top, boxes[index].top)
    return [sorted(row, key=lambda index: boxes[index].left) for row in rows]


def check_dummies(nets: Nets, sizes: dict) -> Result:
    result = Result("source dummies")
    source = device_size(sizes, "vtc_ramp", "MPS")
    width, length = source["w"] / source["ng"], source["l"]
    drawn = {name: device_size(sizes, "vtc_ramp", name) for name in ("MPD", "MPS", "MPR")}
    count = sum(entry["m"] * entry["ng"] for entry in drawn.values())

    # runs of equal pmosHV devices in a row
    devices = nets.devices()
    boxes = [gate_box(nets, device) for device in devices]

    def equal(device):
        return (device.device_class().name == "pmosHV" and abs(device.parameter("W") - width) <= SIZE_TOLERANCE
                and abs(device.parameter("L") - length) <= SIZE_TOLERANCE)

    arrays = []
    for row in rows_of(boxes):
        run = []
        for index in row + [None]:
            if index is not None and equal(devices[index]):
                run.append(index)
                continue
            if run:
                arrays.append(run)
            run = []
    if not arrays:
        result.failures.append(f"no pmosHV device of the MPS size, W {width:g} um and L {length:g} um, found")
    result.lines.append(f"pmosHV of the MPS size W {width:g} um L {length:g} um; the sizes file draws"
                        f" MPD MPS MPR MPS MPD as {count} devices")

    # both ends on VDD
    figures = []
    for run in arrays:
        roles, nets_of = [], []
        for index in run:
            names = terminals(nets, devices[index])
            nets_of.append(names)
            roles.append("dummy" if all(names.get(terminal) == "VDD" for terminal in ("S", "G", "D")) else "active")
        bounds = pya.DBox()
        for index in run:
            bounds += boxes[index]
        where = span(bounds)
        for side, position in (("left", 0), ("right", -1)):
            if roles[position] != "dummy":
                names = nets_of[position]
                result.failures.append(f"array {where}: the {side} end is not a dummy (gate {names.get('G')},"
                                       f" source {names.get('S')}, drain {names.get('D')})")
        figures.append({"box": bounds, "roles": roles})
        result.lines.append(f"array of {len(run)} at {where}: {' '.join(roles)}")
    result.figures = {"arrays": figures}
    return result


# well and nBuLay spacing
def least_gaps(first: pya.Region, second: pya.Region, search_dbu: int) -> tuple[int, pya.DPoint] | None:
    """Least Euclidean space between the two regions within the search distance, with its middle."""
    overlap = first & second
    if not overlap.is_empty():
        return 0, overlap.bbox().center()
    pairs = first.separation_check(second, search_dbu, False, pya.Region.Euclidian)
    best = None
    for pair in pairs.each():
        distance = pair.distance()
        if best is None or distance < best[0]:
            best = (distance, pair.bbox().center())
    return best


def sole_name(names: set, result: Result, unknown: str, several: str) -> str | None:
    """The one name in names, or None with a failure: unknown when there is none, several followed by the names
    when there are more."""
    if not names:
        result.failures.append(unknown)
        return None
    if len(names) > 1:
        result.failures.append(f"{several} {' and '.join(sorted(names))}")
        return None
    return next(iter(names))


def check_wells(nets: Nets) -> Result:
    result = Result("wells")
    dbu = nets.dbu
    wells = nets.flat(NWELL)
    ntaps = (nets.flat(ACTIV) - nets.flat(PSD) - nets.flat(NSD_BLOCK)) & wells

    # a well's net is its ntap's
    well_by_net = {}
    for well in wells.each():
        where = span(well.bbox().to_dtype(dbu))
        taps = [nets.net_at(ACTIV, tap) for tap in ntaps.interacting(pya.Region(well)).each()]
        names = {nets.name(net) for net in taps if net is not None and not nets.shapes(net, M1).is_empty()}
        net = sole_name(names, result, f"NWell {where} holds no contacted ntap, so its net is unknown",
                        f"NWell {where} holds ntaps of")
        if net is None:
            continue
        well_by_net.setdefault(net, pya.Region()).insert(well)

    # drawn nBuLay and the deck's own under wide wells, each on the net of what it touches
    grown = wells.sized(-round(NBULAY_SHRINK / dbu)).sized(round(NBULAY_GROW / dbu))
    nbulay = (nets.flat(NBULAY) + (grown - nets.flat(NBULAY_BLOCK) - nets.flat(RES))).merged()
    nbulay_by_net = {}
    for shape in nbulay.each():
        where = span(shape.bbox().to_dtype(dbu))
        shape_region = pya.Region(shape)
        names = {net for net, region in well_by_net.items() if not region.interacting(shape_region).is_empty()}
        names |= {nets.name_at(ACTIV, tap) for tap in ntaps.interacting(shape_region).each()} - {None}
        net = sole_name(names, result, f"nBuLay {where} touches no tapped NWell, so its net is unknown",
                        f"nBuLay {where} joins wells of")
        if net is not None:
            nbulay_by_net.setdefault(net, pya.Region()).insert(shape)

    # the three rules between nets
    search = round(WELL_SEARCH / dbu)
    rules = (("NW.b1", NW_B1, "NWell", well_by_net, "NWell", well_by_net, False),
             ("NBL.c", NBL_C, "nBuLay", nbulay_by_net, "nBuLay", nbulay_by_net, False),
             ("NBL.d", NBL_D, "nBuLay", nbulay_by_net, "NWell", well_by_net, True))
    figures = {"wells": dict(sorted((net, region.count()) for net, region in well_by_net.items()))}
    result.lines.append("NWell per net: " + ", ".join(f"{net} {count}" for net, count in figures["wells"].items()))
    for rule, limit, first_name, first, second_name, second, ordered in rules:
        found = []
        for first_net in sorted(first):
            for second_net in sorted(second):
                if first_net == second_net or (not ordered and second_net < first_net):
                    continue
                gap = least_gaps(first[first_net], second[second_net], search)
                if gap is not None:
                    found.append((gap[0] * dbu, first_net, second_net, gap[1].to_dtype(dbu)))
        found.sort(key=lambda item: item[0])
        for distance, first_net, second_net, point in found:
            if distance < limit - dbu / 2:
                result.failures.append(f"{rule}: {first_name} of {first_net} and {second_name} of {second_net}"
                                       f" {distance:.3f} um apart at {at(point)}, under {limit} um")
        if found:
            distance, first_net, second_net, point = found[0]
            figures[rule] = (round(distance, 4), first_net, second_net)
            result.lines.append(f"{rule} {limit} um, {first_name} to {second_name} of another net: least"
                                f" {distance:.3f} um, {first_net} to {second_net} at {at(point)}")
        else:
            figures[rule] = None
            result.lines.append(f"{rule} {limit} um, {first_name} to {second_name} of another net: none within"
                                f" {WELL_SEARCH:g} um")
    result.figures = figures
    return result


# ramp shield
def check_shield(layout: pya.Layout, top: pya.Cell, nets: Nets) -> Result:
    result = Result("ramp shield")
    try:
        figures, failures = shield.check_shield(layout, top, nets)
    except shield.ShieldError as error:
        raise CheckError(str(error)) from None
    result.lines.append(f"RAMP run {figures['run_length_um']:.2f} um on Metal2 to Metal5 outside the devices,"
                        f" {figures['shielded_length_um']:.2f} um with VSS above and below")
    result.lines.append(f"longest stretch without: {figures['longest_gap_um']:.2f} um"
                        f" {('on ' + figures['longest_gap_at']) if figures['longest_gap_at'] else ''}"
                        f" (limit {shield.ALLOWED_GAP} um)")
    result.lines.append(f"between the blocks {figures['between_blocks_um']:.2f} um, {figures['walled_um']:.2f} um"
                        f" with VSS walls on both sides; longest open side {figures['longest_open_side_um']:.2f} um"
                        f" {('on ' + figures['longest_open_side_at']) if figures['longest_open_side_at'] else ''}"
                        f" (limit {shield.ALLOWED_GAP} um)")
    result.failures += failures
    result.figures = figures
    return result


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m boats.layout.check",
                                     description="The project's own layout check of the voltage-to-time cell.")
    parser.add_argument("--gds", default="build/gds/vtc.gds", help="layout (default build/gds/vtc.gds)")
    parser.add_argument("--sizes", default="design/vtc.sizes.toml", help="sizes file (default design/vtc.sizes.toml)")
    parser.add_argument("--top", default=TOP, help=f"top cell (default {TOP})")
    args = parser.parse_args(argv)

    try:
        layout, top = load(args.gds, args.top)
        sizes = read_sizes(args.sizes)
        nets = Nets(layout, top)
        results = [
            check_ports(nets),
            check_guard_rings(nets, find_hbts(layout, top), sizes),
            check_dummies(nets, sizes),
            check_wells(nets),
            check_shield(layout, top, nets),
        ]
    except CheckError as error:
        print(f"boats.layout.check: {error}", file=sys.stderr)
        return 1

    # report
    failures = []
    for result in results:
        for line in result.lines:
            print(f"{result.name}: {line}")
        failures += [f"{result.name}: {failure}" for failure in result.failures]
    for failure in failures:
        print(f"FAIL {failure}")
    print(f"layout check: {len(failures)} failure(s)" if failures else "layout check: pass")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
