"""The OTA's floorplan: the NMOS sub-rows in a stepped P+ ring, the PMOS sub-rows in an n-well above, RZ beside
the pair or standing beside the NMOS sub-rows, and the MiM's cells in a column over field beside the bands."""

import dataclasses
from pathlib import Path

from .. import arrangement, kit, sizing
from ..sizing import ORIENTATIONS
from .drawing import (VIA1, VIA1_END, VIA2, VIA2_END, VIA3, VIA3_TOP, DRAW_GRID, GRID, Drawing, Instance, LayoutError,
                      drawable, tcl)
from .ring import RING, RING_GAP, WELL_MARGIN, outer, ring, staircase
from .route import STRAP, STRAP_SPACE, Strap, draw_straps, group_straps, place_straps
from .row import Row

# KIT CELLS
RESISTOR_HEAD = 2080   # res_high_po contact head beyond l/2
RESISTOR_TAP = 1000    # via on a head, from l/2
RESISTOR_HALF = 635    # half width of the res_high_po cell across its strip
MIM_SHIFT = 730        # capm centre left of the cell origin; the cell's metal3 is centred on the origin
MIM_PLATE = 200        # metal3 beyond capm
MIM_TOP_INSET = 195    # metal4 top plate inside capm
MIM_CELL_GAP = 840     # capm to capm (capm.2a)

# FLOORPLAN
ROW_GAP = 400
SIDE_GAP = 1000        # two rows side by side in one ring
WELL_GAP = 600         # n-well to the p-tap ring
RESISTOR_GAP = 1000
LATCH_UP = 14000       # diffusion to its tap, 1 um inside LU.2 and LU.3
M2_SPACE = 140         # met2.2
STEP_LEAST = 1500      # ring parts closer than this in width take the wider one
MIM_CLEAR = 500        # capm to the n-well, the rings and the rows, none of which may run under it
MIM_SPACE = 1340       # capm to unrelated metal3
STACK = 250            # half size of the metal3 under the top plate's via, for metal3 area
TOP_FEED = 200         # half width of the metal4 into the top plate
TOP_OVERLAP = 500
BOTTOM_FEED = 350      # bottom plate strap centre left of capm; its via2 keeps metal2 0.165 um off capm

ROWS = {"pair": "n", "sink": "n", "load": "p", "driver": "p"}

# PORTS
# Magic's port class and use of each pin, which its LEF writes as DIRECTION and USE
PORTS = {"inp": ("input", "analog"), "inn": ("input", "analog"), "ibias": ("input", "analog"),
         "out": ("output", "analog"), "vdd": ("inout", "power"), "vss": ("inout", "ground")}


def mim_cell(capm_left, capm_bottom, width, length):
    """The MiM cell's metal3 box, which reaches past capm on the right to the bottom plate's via column."""
    origin = capm_left + width // 2 + MIM_SHIFT
    return (capm_left - MIM_PLATE, capm_bottom - MIM_PLATE, origin + width // 2 + MIM_SHIFT + MIM_PLATE,
            capm_bottom + length + MIM_PLATE)


def column_room(bands, stack, beside):
    """The MiM column's left edge and the bottom of its capm beside the top bands that the sizing names.

    bands lists, from the top down, each band's outer box; the MiM stands beside the top `beside` bands and above
    the rest, clear of the stack that feeds its top plate.
    """
    stands, below = bands[:beside], bands[beside:]
    left = max(band[2] for band in stands) + MIM_CLEAR
    bottom = max((band[3] for band in below if band[2] + MIM_CLEAR > left), default=MIM_PLATE - MIM_CLEAR)
    bottom += MIM_CLEAR
    stack_x, stack_y = stack
    if below and abs(left - BOTTOM_FEED - stack_x) < STRAP + STACK + STRAP_SPACE:
        left = stack_x + STACK + STRAP_SPACE + STRAP + BOTTOM_FEED
    if stack_y + STACK + MIM_SPACE > bottom and stack_x + STACK + MIM_SPACE > left:
        left = stack_x + STACK + MIM_SPACE
    return left + (-left) % GRID, bottom + (-bottom) % GRID


def steps(parts):
    """A ring's (top, right) parts from the bottom up, from each band's bottom, top and right, where neighbours
    closer than STEP_LEAST in width take the wider one. A step sits in the gap next to the wider band."""
    rights = [part[2] for part in parts]
    for index in range(len(rights) - 1):
        if abs(rights[index] - rights[index + 1]) < STEP_LEAST:
            rights[index] = rights[index + 1] = max(rights[index], rights[index + 1])
    for index in range(len(rights) - 2, -1, -1):
        if abs(rights[index] - rights[index + 1]) < STEP_LEAST:
            rights[index] = rights[index + 1] = max(rights[index], rights[index + 1])
    out = []
    for index in range(len(parts) - 1):
        if rights[index] == rights[index + 1]:
            continue
        if rights[index] > rights[index + 1]:
            top = parts[index][1] + ROW_GAP + RING
        else:
            top = parts[index + 1][0] - ROW_GAP - RING
        out.append((top, rights[index]))
    return out, rights


def band_boxes(bottom, parts, top):
    """Outer boxes of a ring's bands from the top down, each from the step below it to the step above it."""
    outline, rights = steps(parts)
    boxes, lower, index = [], bottom - RING, 0
    for step_top, right in outline + [(top, rights[-1])]:
        boxes.append((0, lower, right + RING, step_top + RING))
        lower = step_top - RING
    return boxes[::-1], outline + [(top, rights[-1])]


def plan(design):
    drawing = Drawing()
    rows = {}
    for name, polarity in ROWS.items():
        try:
            row = design.row(name)
        except KeyError:
            raise LayoutError(f"the OTA layout needs a row named {name}") from None
        if kit.MOS[row.kind]["polarity"] != polarity:
            raise LayoutError(f"row {name} must hold {polarity}MOS devices, not {row.kind}")
        rows[name] = [Row(row, design, sub) for sub in range(row.folds)]
    if len(rows) != len(design.rows):
        raise LayoutError(f"the OTA layout draws the rows {', '.join(ROWS)} and no others")
    if len(design.capacitors) != 1 or len(design.resistors) > 1:
        raise LayoutError("the OTA layout draws one MiM capacitor and at most one resistor")
    pairs, sinks, loads, drivers = rows["pair"], rows["sink"], rows["load"], rows["driver"]
    every = [row for subs in rows.values() for row in subs]
    pair, nrail, prail = pairs[-1], pairs[0].rail, loads[0].rail
    capacitor = design.capacitors[0]
    resistor = design.resistors[0] if design.resistors else None
    mim_w = drawable(capacitor.w, f"capacitor {capacitor.name}: w")
    mim_l = drawable(capacitor.l, f"capacitor {capacitor.name}: l")
    beside = {"nwell": 1, "pair": 1 + len(pairs), "all": 1 + len(pairs) + len(sinks)}[capacitor.beside]
    vertical = resistor is not None and resistor.orientation == "vertical"
    if resistor:
        resistor_l = drawable(resistor.l, f"resistor {resistor.name}: l")
        if resistor.r1 != capacitor.top:
            raise LayoutError(f"resistor {resistor.name}: r1 must be the top plate net {capacitor.top} of {capacitor.name}")
        if resistor.body != nrail:
            raise LayoutError(f"resistor {resistor.name}: its body sits in the substrate on {nrail}, not {resistor.body}")
    feed = resistor.r0 if resistor else capacitor.top
    if feed not in pair.strip_nets:
        raise LayoutError(f"{resistor.name if resistor else capacitor.name} is fed from the input pair row, "
                          f"which has no strip on {feed}")

    # NMOS ROWS
    # The sink's sub-rows stand at the bottom and the pair's above them; a vertical RZ runs down from the top pair
    # sub-row's feed track beside them, and lifts the rows where it reaches below the ring.
    ring_left = RING + WELL_MARGIN
    first = ring_left + RING + RING_GAP
    p_ring_bottom = RING
    nmos = sinks + pairs

    def stack_rows(subs, floor):
        for row in subs:
            row.place(first, floor + row.bottom)
            floor = row.centre + row.top + ROW_GAP
        return floor

    stack_rows(nmos, p_ring_bottom + RING + ROW_GAP)
    for row in every:
        row.make_tracks()
    width = drawable(kit.RESISTOR[resistor.kind]["width"], f"resistor {resistor.name}: w") if resistor else 0
    if vertical:
        reach = pair.track(feed).y - resistor_l - RESISTOR_TAP - RESISTOR_HEAD - RING_GAP - RING
        if reach < p_ring_bottom:
            stack_rows(nmos, p_ring_bottom + RING + ROW_GAP + p_ring_bottom - reach)
            for row in nmos:
                row.tracks = {}
                row.make_tracks()

    # RESISTOR
    # Horizontal, RZ runs on from the top pair sub-row at the height of its feed track; vertical, it stands beside
    # the NMOS sub-rows with its first terminal (r0) at the top. Its far head holds the stack up to metal4.
    feed_track = pair.track(feed)
    spans = []
    if resistor and not vertical:
        resistor_x = pair.right + RESISTOR_GAP + resistor_l // 2 + RESISTOR_HEAD
        resistor_y = stack_y = feed_track.y
        feed_x = resistor_x - resistor_l // 2 - RESISTOR_TAP
        stack_x = resistor_x + resistor_l // 2 + RESISTOR_TAP
        resistor_end = resistor_x + resistor_l // 2 + RESISTOR_HEAD
        drawing.instances.append(Instance(resistor.name, resistor.kind, resistor_x, resistor_y,
                                          {"w": width, "l": resistor_l, "guard": 0}, 270))
        drawing.via1(feed_x, feed_track.y)
        feed_track.cover(feed_x - VIA1 - VIA1_END, feed_x + VIA1 + VIA1_END)
        feed_track.hi = resistor_x
        drawing.via1(stack_x, stack_y)
        spans.append((pair, resistor_end))
    elif vertical:
        stack_x = resistor_x = max(row.right for row in nmos) + RESISTOR_GAP + RESISTOR_HALF
        resistor_y = feed_track.y - resistor_l // 2 - RESISTOR_TAP
        stack_y = resistor_y - resistor_l // 2 - RESISTOR_TAP
        resistor_end = resistor_x + RESISTOR_HALF
        low = resistor_y - resistor_l // 2 - RESISTOR_HEAD
        drawing.instances.append(Instance(resistor.name, resistor.kind, resistor_x, resistor_y,
                                          {"w": width, "l": resistor_l, "guard": 0}, 0))
        drawing.via1(resistor_x, feed_track.y)
        feed_track.cover(resistor_x - VIA1 - VIA1_END, resistor_x + VIA1 + VIA1_END)
        feed_track.hi = resistor_x
        drawing.via1(stack_x, stack_y)
        for row in nmos:
            # A sub-row that ends short of RZ must leave room for the ring's step above it.
            if row.centre - row.bottom - ROW_GAP < feed_track.y and \
                    row.centre + row.top + ROW_GAP + 2 * RING + RING_GAP > low:
                spans.append((row, resistor_end))
    else:
        stack_x, stack_y = pair.right + RESISTOR_GAP, feed_track.y
        resistor_end = stack_x + STACK
        feed_track.cover(stack_x - VIA2 - VIA2_END, stack_x + VIA2 + VIA2_END)
        feed_track.hi = stack_x
        spans.append((pair, resistor_end))
    drawing.via2(stack_x, stack_y)
    drawing.via3(stack_x, stack_y)
    stack_m3 = (stack_x - STACK, stack_y - STACK, stack_x + STACK, stack_y + STACK)
    drawing.rect("m3", *stack_m3)
    beyond = dict((row.name, end) for row, end in spans)

    # P+ RING
    # The ring steps in or out between bands, so that each part is as long as its own sub-row.
    parts = [(row.centre - row.bottom, row.centre + row.top, max(row.right, beyond.get(row.name, 0)) + RING_GAP + RING)
             for row in nmos]
    p_ring_top = pair.centre + pair.top + ROW_GAP + RING
    if vertical:
        p_ring_top = max(p_ring_top, feed_track.y + RESISTOR_HEAD - RESISTOR_TAP + RING_GAP + RING)
    p_boxes, p_steps = band_boxes(p_ring_bottom, parts, p_ring_top)
    p_outline = staircase(ring_left, p_ring_bottom, p_steps)
    _, p_rights = steps(parts)

    # PMOS ROWS
    # Band k holds the load's sub-row k on the left and the driver's sub-row k beside it.
    n_ring_bottom = p_ring_top + RING + WELL_GAP + WELL_MARGIN + RING
    floor = n_ring_bottom + RING + ROW_GAP
    driver_x = first + max(row.right - row.left for row in loads) + SIDE_GAP
    n_parts = []
    for band in range(max(len(loads), len(drivers))):
        members = [subs[band] for subs in (loads, drivers) if band < len(subs)]
        centre = floor + max(row.bottom for row in members)
        if band < len(loads):
            loads[band].place(first, centre)
        if band < len(drivers):
            drivers[band].place(driver_x, centre)
        top = centre + max(row.top for row in members)
        n_parts.append((centre - max(row.bottom for row in members), top,
                        max(row.right for row in members) + RING_GAP + RING))
        floor = top + ROW_GAP
    for row in loads + drivers:
        row.tracks = {}
        row.make_tracks()
    n_ring_top = floor + RING
    n_boxes, n_steps = band_boxes(n_ring_bottom, n_parts, n_ring_top)
    n_outline = staircase(ring_left, n_ring_bottom, n_steps)
    _, n_rights = steps(n_parts)
    well = outer(n_outline)
    well = (well[0] - WELL_MARGIN, well[1] - WELL_MARGIN, well[2] + WELL_MARGIN, well[3] + WELL_MARGIN)

    # LATCH-UP
    # Every device diffusion must lie within 15 um of its tap ring (LU.2, LU.3). The farthest point of a sub-row is
    # taken against the ring's outer sides around its band, leaving out the steps, which can only come nearer.
    pmos = [(row, n_rights[band]) for subs in (loads, drivers) for band, row in enumerate(subs)]
    reaches = []
    for placed, bottom, top in ((list(zip(nmos, p_rights)), p_ring_bottom, p_ring_top), (pmos, n_ring_bottom, n_ring_top)):
        for row, right in placed:
            x = min(max((ring_left + right) // 2, row.left), row.right)
            y = min(max((bottom + top) // 2, row.centre - row.width // 2), row.centre + row.width // 2)
            reaches.append((min(x - ring_left, right - x, y - bottom, top - y) - RING, row.name))
    reach, name = max(reaches)
    if reach > LATCH_UP:
        raise LayoutError(f"sub-row {name}: it reaches {reach / 1000:.1f} um from its tap ring, past the "
                          f"{LATCH_UP / 1000:g} um that latch-up allows")

    # TRACKS
    # Straps may land on a sink or driver track out to its ring; the pair's tracks stop at RZ, and no track runs
    # past a vertical RZ but the bottom plate's.
    for subs, rights in ((sinks, p_rights[:len(sinks)]), (drivers, [n_rights[min(index, len(n_rights) - 1)]
                                                                   for index in range(len(drivers))])):
        for row, right in zip(subs, rights):
            limit = right - RING - RING_GAP
            if row.name in beyond and vertical:
                limit = resistor_x - RESISTOR_HALF - RESISTOR_GAP
            for track in row.tracks.values():
                track.hi = limit

    # STRAPS
    # The bottom plate's strap runs up the MiM column's left edge and takes every track of its net.
    def route(capm_left, plate):
        bottom_x = capm_left - BOTTOM_FEED
        straps = []
        tracks_of = [track for row in every for track in row.tracks.values()]
        for net in dict.fromkeys(track.net for track in tracks_of):
            if net in (nrail, prail):
                continue
            tracks = [track for track in tracks_of if track.net == net]
            if net == capacitor.bottom:
                if any(track in row.tracks.values() for row in pairs + loads for track in tracks):
                    raise LayoutError(f"capacitor {capacitor.name}: its bottom plate net {capacitor.bottom} runs out "
                                      f"to the MiM, so it may be drawn only in the sink and driver rows")
                straps.append(Strap(net, tracks, bottom_x, bottom_x, bottom_x, (plate[1] + STRAP, plate[3] - STRAP)))
                continue
            if len(tracks) > 1:
                straps.extend(group_straps(net, tracks))
        if not any(strap.net == capacitor.bottom and len(strap.tracks) > 1 for strap in straps):
            raise LayoutError(f"capacitor {capacitor.name}: its bottom plate net {capacitor.bottom} must join two rows")
        keep_out = (capm_left - MIM_SPACE, plate[1] - MIM_SPACE, plate[2] + MIM_SPACE, plate[3] + MIM_SPACE)
        for strap in straps:
            y0, y1 = strap.span
            if strap.x is None and y0 < keep_out[3] and y1 > keep_out[1]:
                strap.hi = min(strap.hi, keep_out[0] - STRAP)
        return place_straps(straps, [stack_m3])

    # MIM
    # Its cells stand in a column beside the top bands that the sizing names and above the rest.
    bands = [well] + p_boxes
    capm_left, capm_bottom = column_room(bands, (stack_x, stack_y), beside)
    pitch = mim_l + MIM_CELL_GAP
    capm_top = capm_bottom + capacitor.cells * pitch - MIM_CELL_GAP
    capm_right = capm_left + mim_w
    plate = (capm_left - MIM_PLATE, capm_bottom - MIM_PLATE, capm_right + MIM_PLATE, capm_top + MIM_PLATE)
    straps = route(capm_left, plate)
    draw_straps(drawing, straps)
    # The bottom plates merge across the gaps between cells, so that no capm sees another cell's metal3 as unrelated.
    for index in range(1, capacitor.cells):
        gap = capm_bottom + index * pitch - MIM_CELL_GAP
        cell = mim_cell(capm_left, gap - mim_l, mim_w, mim_l)
        drawing.rect("m3", cell[0], gap, cell[2], gap + MIM_CELL_GAP)
    for index, name in enumerate(capacitor.instances):
        drawing.instances.append(Instance(name, capacitor.kind, capm_left + mim_w // 2 + MIM_SHIFT,
                                          capm_bottom + index * pitch + mim_l // 2, {"w": mim_w, "l": mim_l}))

    # The top plates join by a metal4 spine, and metal4 runs from the stack across into it, up or down where the
    # stack lies apart.
    spine = capm_left + mim_w // 2
    spine -= spine % GRID
    if capacitor.cells > 1:
        drawing.rect("m4", spine - TOP_FEED, capm_bottom + MIM_TOP_INSET, spine + TOP_FEED, capm_top - MIM_TOP_INSET)
    stack_m4 = stack_x - VIA3 - VIA3_TOP
    plates = [(capm_bottom + index * pitch + MIM_TOP_INSET, capm_bottom + index * pitch + mim_l - MIM_TOP_INSET)
              for index in range(capacitor.cells)]
    if any(low + TOP_FEED <= stack_y <= high - TOP_FEED for low, high in plates):
        drawing.rect("m4", stack_m4, stack_y - TOP_FEED, capm_left + MIM_TOP_INSET + TOP_OVERLAP, stack_y + TOP_FEED)
    else:
        column = min(max(stack_x, capm_left + MIM_TOP_INSET + TOP_FEED), capm_right - MIM_TOP_INSET - TOP_FEED)
        column -= column % GRID
        low, high = min(plates, key=lambda plate: min(abs(stack_y - plate[0]), abs(stack_y - plate[1])))
        edge = low + TOP_OVERLAP if stack_y < low else high - TOP_OVERLAP
        drawing.rect("m4", min(stack_m4, column - TOP_FEED), stack_y - TOP_FEED, max(stack_x + VIA3 + VIA3_TOP,
                     column + TOP_FEED), stack_y + TOP_FEED)
        drawing.rect("m4", column - TOP_FEED, stack_y, column + TOP_FEED, edge)

    # RAILS
    # A row's rail track meets the ring at the left, and the sink's and driver's also at the right where no
    # vertical RZ stands between.
    ring(drawing, p_outline, "n")
    ring(drawing, n_outline, "p")
    drawing.rect("nwell", *well)
    ends = {}
    for row in pairs + loads:
        ends[row] = (ring_left,)
    for row, right in zip(sinks, p_rights):
        ends[row] = (ring_left,) if vertical and row.name in beyond else (ring_left, right)
    for index, row in enumerate(drivers):
        ends[row] = (n_rights[min(index, len(n_rights) - 1)],)
    for row, sides in ends.items():
        for track in (row.track(row.rail), row.tracks.get(("gate", row.rail))):
            if track is None:
                continue
            for x in sides:
                drawing.via1(x, track.y)
                track.cover(x - VIA1 - VIA1_END, x + VIA1 + VIA1_END)

    for row in every:
        row.draw(drawing)

    # A track that runs past RZ's stack must keep its metal2 spacing to the stack's landing.
    landing = (stack_x - VIA2 - VIA2_END - M2_SPACE, stack_y - VIA2 - M2_SPACE,
               stack_x + VIA2 + VIA2_END + M2_SPACE, stack_y + VIA2 + M2_SPACE)
    for net, x0, y0, x1, y1 in drawing.tracks:
        if net != capacitor.top and x0 < landing[2] and x1 > landing[0] and y0 < landing[3] and y1 > landing[1]:
            raise LayoutError(f"the {net} track at y = {(y0 + y1) / 2000:.3f} um runs into the stack on RZ's far head")

    # LABELS
    anchors = {nrail: ("m1", ring_left + 1000, p_ring_bottom), prail: ("m1", ring_left + 1000, n_ring_top),
               capacitor.top: ("m4", stack_x, stack_y)}
    for strap in straps:
        anchors.setdefault(strap.net, ("m3", strap.x, strap.tracks[0].y))
    for row in every:
        for track in row.tracks.values():
            anchors.setdefault(track.net, ("m2", (track.left + track.right) // 2, track.y))
    nets = set(design.ports) | {net for device in design.devices for net in device.nets.values()}
    nets |= {capacitor.top, capacitor.bottom} | ({resistor.r0, resistor.r1} if resistor else set())
    for port in design.ports:
        if port not in anchors:
            raise LayoutError(f"port {port} has no metal in the layout")
        if port not in PORTS:
            raise LayoutError(f"port {port} has no direction or use")
        drawing.label(port, *anchors[port], PORTS[port])
    for net in sorted(nets - set(design.ports)):
        if net in anchors:
            drawing.label(net, *anchors[net])
    return drawing


def write(sizing_path, script_path):
    design = sizing.load(sizing_path)
    text = tcl(plan(design), design.block)
    Path(script_path).parent.mkdir(parents=True, exist_ok=True)
    Path(script_path).write_text(text)
    return design


# ARRANGEMENT
# The fixed list that a sizing's arrangement is chosen from: fold counts of the pair, sink and driver rows, the
# MiM's cell count and the bands beside which its column stands, and RZ's orientation. The load never folds, so
# that the mirror's halves stay side by side. The first twelve entries are the greedy picks of
# doc/arrangement_list.py (run at commit cc2ac80) over the full product of these choices, which bring the mean
# excess over the product's least box to 0.02% (0.3% at worst) on its 24 drawable sizings; the last is the
# committed sizing's own least.
ARRANGEMENTS = tuple(
    ({"pair": pair, "load": 1, "sink": sink, "driver": driver}, cells, beside, orientation)
    for pair, sink, driver, cells, beside, orientation in (
        (1, 2, 2, 2, "pair", "horizontal"),
        (1, 2, 1, 2, "pair", "vertical"),
        (1, 2, 1, 1, "pair", "horizontal"),
        (1, 1, 1, 1, "all", "horizontal"),
        (2, 3, 2, 2, "nwell", "vertical"),
        (1, 2, 2, 2, "nwell", "vertical"),
        (2, 4, 1, 2, "nwell", "vertical"),
        (1, 3, 1, 2, "pair", "vertical"),
        (1, 1, 1, 1, "pair", "horizontal"),
        (2, 2, 1, 2, "pair", "horizontal"),
        (1, 2, 2, 1, "pair", "horizontal"),
        (1, 1, 2, 1, "nwell", "horizontal"),
        (1, 4, 2, 2, "pair", "vertical"),
    ))


def room(design):
    """The capm height free for the MiM's column in a design's plan, from the column's foot to the plan's top."""
    capacitor = design.capacitors[0]
    least = kit.MIM[capacitor.kind]["min_side"]
    probe = dataclasses.replace(design, capacitors=(dataclasses.replace(capacitor, w=least, l=least, cells=1),))
    return _kept("room", probe, lambda: _room(probe))


def _room(design):
    probe = design.capacitors[0]
    drawing = plan(design)
    cell = next(instance for instance in drawing.instances if instance.name == probe.instances[0])
    bottom = cell.y - cell.params["l"] // 2
    top = max(rect[4] for rect in drawing.rects if rect[0] not in ("m3", "m4") or rect[4] < bottom)
    return top - MIM_PLATE - bottom


def cells_for(capacitor, height, count):
    """count equal cells whose capm fills height and whose capacitance together is the capacitor's, or None where
    the kit's sides can't hold them."""
    limits = kit.MIM[capacitor.kind]
    length = (height - (count - 1) * MIM_CELL_GAP) // count
    length = min(length - length % DRAW_GRID, round(limits["max_side"] * 1000))
    if length < limits["min_side"] * 1000:
        return None
    growth = kit.MIM_EDGE_GROWTH_UM
    width = capacitor.farads / count / (kit.MIM_FF_PER_UM2 * 1e-15 * (length / 1000 + growth)) - growth
    width = round(width * 1000 / DRAW_GRID) * DRAW_GRID / 1000
    if not limits["min_side"] <= width <= limits["max_side"]:
        return None
    return dataclasses.replace(capacitor, w=width, l=length / 1000, cells=count)


def entry_of(design):
    """A design's arrangement as an entry of the list, in a form that can key a cache."""
    capacitor = design.capacitors[0]
    orientation = design.resistors[0].orientation if design.resistors else ORIENTATIONS[0]
    return (tuple((row.name, row.folds) for row in design.rows), capacitor.cells, capacitor.beside, orientation)


def arranged(design, entry):
    """The design drawn in one arrangement of the list, or None where it can't be."""
    found = _arranged(design, entry)
    return found and found[0]


def _arranged(design, entry):
    """The design in one arrangement and the writer's drawing of it, or None."""
    folds, count, beside, orientation = entry
    folds = dict(folds)
    try:
        rows = tuple(dataclasses.replace(row, folds=folds[row.name]) for row in design.rows)
        for row in rows:
            if row.folds > sum(design.device(name).fingers for name in row.devices):
                return None
        resistors = tuple(dataclasses.replace(part, orientation=orientation) for part in design.resistors)
        capacitor = dataclasses.replace(design.capacitors[0], beside=beside)
        shaped = dataclasses.replace(design, rows=rows, resistors=resistors, capacitors=(capacitor,))
        capacitor = cells_for(capacitor, room(shaped), count)
        if capacitor is None:
            return None
        shaped = dataclasses.replace(shaped, capacitors=(capacitor,))
        if any(arrangement.open_ends(row, shaped) for row in shaped.rows):
            return None
        box = planned_box(shaped)
    except (LayoutError, KeyError, IndexError):
        return None
    return shaped, box


def arrange(design, entries=ARRANGEMENTS):
    """The design in the arrangement of the list whose planned box is least, and that box in um2."""
    best = None
    for entry in entries:
        found = _arranged(design, entry)
        if found is None:
            continue
        shaped, box = found
        if best is None or box < best[1]:
            best = (shaped, box)
    if best is None:
        raise LayoutError("no arrangement of the list can draw this sizing")
    return best


def planned_box(design):
    """Bounding box in um2 of what the writer plans: every painted shape and the MiM cells' metal3."""
    return _kept("box", design, lambda: drawn_box(plan(design)))


# KEPT PLANS
# The search asks for the box of one sizing many times (its arrangement's, then the area model's), so the boxes and
# rooms are kept by the design's parts, refusals too.
_KEPT = {}
KEPT_MOST = 200000


def _kept(kind, design, compute):
    key = (kind, repr((design.devices, design.rows, design.capacitors, design.resistors)))
    if key not in _KEPT:
        if len(_KEPT) >= KEPT_MOST:
            _KEPT.clear()
        try:
            _KEPT[key] = compute()
        except (LayoutError, KeyError, IndexError) as error:
            _KEPT[key] = error
    found = _KEPT[key]
    if isinstance(found, Exception):
        raise found
    return found


def drawn_box(drawing):
    boxes = [rect[1:] for rect in drawing.rects]
    for instance in drawing.instances:
        if instance.kind in kit.MIM:
            width, length = instance.params["w"], instance.params["l"]
            boxes.append(mim_cell(instance.x - MIM_SHIFT - width // 2, instance.y - length // 2, width, length))
    left, bottom = min(box[0] for box in boxes), min(box[1] for box in boxes)
    right, top = max(box[2] for box in boxes), max(box[3] for box in boxes)
    return (right - left) * (top - bottom) / 1e6
