import pya as db

# layers (GDS number, datatype)
METAL1, METAL2, METAL3, METAL4, METAL5, TOP_METAL1 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
STACK = [METAL1, METAL2, METAL3, METAL4, METAL5, TOP_METAL1]
NAMES = {METAL1: "Metal1", METAL2: "Metal2", METAL3: "Metal3", METAL4: "Metal4", METAL5: "Metal5",
         TOP_METAL1: "TopMetal1"}

# Metal1 holds the devices' own terminals and TopMetal1 the capacitor's plate, so the run is judged on the four
# metals between them.
RUN_LAYERS = STACK[1:5]

# kit devices, whose metal is their terminal
DEVICE_CELLS = ("npn13G2", "nmosHV", "pmosHV", "cmim", "dpantenna", "rhigh", "rppd", "ntap1", "ptap1")

# The shields open where the run changes layer or meets a device, for a via's pad and the spacing on either side.
ALLOWED_GAP = 1.0

# A wall counts within this distance across from the core's edge, which stays below the core's width plus its
# spacing to the far wall (0.3 + 0.3), so that one wall cannot stand for both.
WALL_REACH = 0.45


class ShieldError(Exception):
    pass


def device_metal(layout, top, layer):
    """Shapes of one layer that belong to kit devices, in the top cell's coordinates."""
    region = db.Region()
    index = layout.find_layer(*layer)
    if index is None:
        return region
    shapes = db.RecursiveShapeIterator(layout, top, index)
    while not shapes.at_end():
        if shapes.cell().name.split("$")[0] in DEVICE_CELLS and not shapes.shape().is_text():
            region.insert(shapes.shape().polygon.transformed(shapes.trans()))
        shapes.next()
    return region.merged()


def length(region, dbu):
    """Centre-line length in um: the long sides of the horizontal slabs that the region decomposes into."""
    total = 0
    for slab in region.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        bounds = slab.bbox()
        total += max(bounds.width(), bounds.height())
    return total * dbu


def where(polygon, dbu):
    centre = polygon.bbox().center()
    return f"({centre.x * dbu:.2f}, {centre.y * dbu:.2f})"


def blocks(layout, top):
    """Bounding boxes of the top cell's own sub-blocks, which hold the devices."""
    region = db.Region()
    for instance in top.each_inst():
        if instance.cell.name.split("$")[0] not in DEVICE_CELLS:
            region.insert(instance.bbox())
    return region.merged()


def check_shield(layout, top, nets, net="RAMP", ground="VSS"):
    """nets.region(name, layer) gives a labelled net's merged shapes on a layer.  Returns the figures and the
    failures."""
    dbu = layout.dbu
    figures, failures = {}, []
    held = blocks(layout, top)
    if held.is_empty():
        raise ShieldError(f"{top.name} holds no blocks, so the stretch between them is not known")
    between = db.Region(top.bbox()) - held

    run_length = shielded_length = walled_length = between_length = 0.0
    longest_gap = longest_open_side = (0.0, "")
    for index, layer in enumerate(STACK):
        if layer not in RUN_LAYERS:
            continue
        run = nets.region(net, layer) - device_metal(layout, top, layer)
        if run.is_empty():
            continue
        below, above = STACK[index - 1], STACK[index + 1]
        covered = nets.region(ground, below) & nets.region(ground, above)
        shielded = run & covered
        run_length += length(run, dbu)
        shielded_length += length(shielded, dbu)

        # stretches without a shield above and below
        for piece in (run - covered).each():
            stretch = length(db.Region(piece), dbu)
            if stretch > longest_gap[0]:
                longest_gap = (stretch, f"{NAMES[layer]} at {where(piece, dbu)}")
            if stretch > ALLOWED_GAP + 1e-6:
                failures.append(f"{net} runs {stretch:.2f} um on {NAMES[layer]} at {where(piece, dbu)} without "
                                f"{ground} on {NAMES[below]} and {NAMES[above]} (at most {ALLOWED_GAP} um)")

        # walls beside the run between the blocks
        # Walls grow across each side only, so that a wall's end does not reach round into a gap.
        sides = run.edges().inside_part(between)
        reach = int(round(WALL_REACH / dbu))
        ground_metal = nets.region(ground, layer)
        across = sides.with_angle(0, False).outside_part(ground_metal.sized(0, reach, 2))
        along = sides.with_angle(90, False).outside_part(ground_metal.sized(reach, 0, 2))
        slanted = sides.with_angle(0, True).with_angle(90, True)
        open_sides = (across + along + slanted).merged()
        between_length += sides.length() * dbu / 2
        walled_length += (sides.length() - open_sides.length()) * dbu / 2
        for edge in open_sides.each():
            stretch = edge.length() * dbu
            middle = edge.bbox().center()
            place = f"({middle.x * dbu:.2f}, {middle.y * dbu:.2f})"
            if stretch > longest_open_side[0]:
                longest_open_side = (stretch, f"{NAMES[layer]} at {place}")
            if stretch > ALLOWED_GAP + 1e-6:
                failures.append(f"{net} runs {stretch:.2f} um on {NAMES[layer]} at {place} between the blocks "
                                f"without a {ground} wall beside it (at most {ALLOWED_GAP} um)")

    if run_length == 0.0:
        raise ShieldError(f"no {net} metal on {', '.join(NAMES[layer] for layer in RUN_LAYERS)} outside the devices")
    if between_length == 0.0:
        failures.append(f"{net} never runs between the blocks, so its walls are not judged")
    figures.update({
        "run_length_um": round(run_length, 2),
        "shielded_length_um": round(shielded_length, 2),
        "longest_gap_um": round(longest_gap[0], 2),
        "longest_gap_at": longest_gap[1],
        "between_blocks_um": round(between_length, 2),
        "walled_um": round(walled_length, 2),
        "longest_open_side_um": round(longest_open_side[0], 2),
        "longest_open_side_at": longest_open_side[1],
    })
    return figures, failures
