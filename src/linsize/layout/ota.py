"""The OTA's floorplan: the NMOS rows in a stepped P+ ring, the PMOS rows in an n-well above, RZ beside the pair and
the MiM over field in the free ends of the bands."""

from pathlib import Path

from .. import kit, sizing
from .drawing import (VIA1, VIA1_END, VIA2, VIA2_END, VIA3, VIA3_TOP, GRID, Drawing, Instance, LayoutError,
                      drawable, tcl)
from .ring import RING, RING_GAP, WELL_MARGIN, outer, ring, staircase
from .route import STRAP, STRAP_SPACE, Strap, draw_straps, group_straps, place_straps
from .row import Row

# KIT CELLS
RESISTOR_HEAD = 2080   # res_high_po contact head beyond l/2
RESISTOR_TAP = 1000    # via on a head, from l/2
MIM_SHIFT = 730        # capm centre left of the cell origin; the cell's metal3 is centred on the origin
MIM_PLATE = 200        # metal3 beyond capm
MIM_TOP_INSET = 195    # metal4 top plate inside capm

# FLOORPLAN
ROW_GAP = 400
SIDE_GAP = 1000        # two rows side by side in one ring
WELL_GAP = 600         # n-well to the p-tap ring
RESISTOR_GAP = 1000
STEP_LEAST = 1500      # ring parts closer than this in width take the wider one
MIM_CLEAR = 500        # capm to the n-well, the rings and the rows, none of which may run under it
MIM_SPACE = 1340       # capm to unrelated metal3
STACK = 250            # half size of the metal3 under the top plate's via, for metal3 area
TOP_FEED = 200         # half width of the metal4 into the top plate
TOP_OVERLAP = 500
BOTTOM_FEED = 350      # bottom plate strap centre left of capm; its via2 keeps metal2 0.165 um off capm

ROWS = {"pair": "n", "sink": "n", "load": "p", "driver": "p"}


def mim_cell(capm_left, capm_bottom, width, length):
    """The MiM cell's metal3 box, which reaches past capm on the right to the bottom plate's via column."""
    origin = capm_left + width // 2 + MIM_SHIFT
    return (capm_left - MIM_PLATE, capm_bottom - MIM_PLATE, origin + width // 2 + MIM_SHIFT + MIM_PLATE,
            capm_bottom + length + MIM_PLATE)


def placements(bands, stack, capm_size):
    """Every place for the MiM beside the top bands of the stack, least box first.

    bands lists, from the top down, each band's outer box; the MiM stands beside the top k bands and above the rest.
    """
    width, length = capm_size
    found = []
    for count in range(1, len(bands) + 1):
        beside, below = bands[:count], bands[count:]
        left = max(band[2] for band in beside) + MIM_CLEAR
        bottom = max((band[3] for band in below if band[2] + MIM_CLEAR > left), default=MIM_PLATE - MIM_CLEAR)
        bottom += MIM_CLEAR
        stack_x, stack_y = stack
        if count < len(bands) and abs(left - BOTTOM_FEED - stack_x) < STRAP + STACK + STRAP_SPACE:
            left = stack_x + STACK + STRAP_SPACE + STRAP + BOTTOM_FEED
        if stack_y + STACK + MIM_SPACE > bottom and stack_x + STACK + MIM_SPACE > left:
            left = stack_x + STACK + MIM_SPACE
        left, bottom = left + (-left) % GRID, bottom + (-bottom) % GRID
        cell = mim_cell(left, bottom, width, length)
        box = (0, 0, max(max(band[2] for band in bands), cell[2]), max(max(band[3] for band in bands), cell[3]))
        found.append(((box[2] - box[0]) * (box[3] - box[1]), count, left, bottom))
    return sorted(found)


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
        rows[name] = Row(row, design)
    if len(rows) != len(design.rows):
        raise LayoutError(f"the OTA layout draws the rows {', '.join(ROWS)} and no others")
    if len(design.capacitors) != 1 or len(design.resistors) > 1:
        raise LayoutError("the OTA layout draws one MiM capacitor and at most one resistor")
    pair, sink, load, driver = rows["pair"], rows["sink"], rows["load"], rows["driver"]
    capacitor = design.capacitors[0]
    resistor = design.resistors[0] if design.resistors else None
    mim_w = drawable(capacitor.w, f"capacitor {capacitor.name}: w")
    mim_l = drawable(capacitor.l, f"capacitor {capacitor.name}: l")
    if resistor:
        resistor_l = drawable(resistor.l, f"resistor {resistor.name}: l")
        if resistor.r1 != capacitor.top:
            raise LayoutError(f"resistor {resistor.name}: r1 must be the top plate net {capacitor.top} of {capacitor.name}")
        if resistor.body != pair.rail:
            raise LayoutError(f"resistor {resistor.name}: its body sits in the substrate on {pair.rail}, not {resistor.body}")
    feed = resistor.r0 if resistor else capacitor.top
    if feed not in pair.strip_nets:
        raise LayoutError(f"{resistor.name if resistor else capacitor.name} is fed from the input pair row, "
                          f"which has no strip on {feed}")

    # ROWS
    ring_left = RING + WELL_MARGIN
    first = ring_left + RING + RING_GAP
    p_ring_bottom = RING
    sink.place(first, p_ring_bottom + RING + ROW_GAP + sink.bottom)
    pair.place(first, sink.centre + sink.top + ROW_GAP + pair.bottom)
    p_ring_top = pair.centre + pair.top + ROW_GAP + RING
    n_ring_bottom = p_ring_top + RING + WELL_GAP + WELL_MARGIN + RING
    n_centre = n_ring_bottom + RING + ROW_GAP + max(load.bottom, driver.bottom)
    load.place(first, n_centre)
    driver.place(load.right + SIDE_GAP, n_centre)
    n_ring_top = n_centre + max(load.top, driver.top) + ROW_GAP + RING
    for row in rows.values():
        row.make_tracks()

    # RESISTOR
    # RZ runs on from the pair row at the height of its feed track, and its far head holds the stack up to metal4.
    feed_track = pair.track(feed)
    stack_y = feed_track.y
    if resistor:
        resistor_x = pair.right + RESISTOR_GAP + resistor_l // 2 + RESISTOR_HEAD
        feed_x = resistor_x - resistor_l // 2 - RESISTOR_TAP
        stack_x = resistor_x + resistor_l // 2 + RESISTOR_TAP
        resistor_end = resistor_x + resistor_l // 2 + RESISTOR_HEAD
        width = drawable(kit.RESISTOR[resistor.kind]["width"], f"resistor {resistor.name}: w")
        # Turned a quarter, the generator's first terminal (r0) faces the pair row.
        drawing.instances.append(Instance(resistor.name, resistor.kind, resistor_x, stack_y,
                                          {"w": width, "l": resistor_l, "guard": 0}, 270))
        drawing.via1(feed_x, stack_y)
        feed_track.cover(feed_x - VIA1 - VIA1_END, feed_x + VIA1 + VIA1_END)
        feed_track.hi = resistor_x
        drawing.via1(stack_x, stack_y)
    else:
        stack_x = pair.right + RESISTOR_GAP
        resistor_end = stack_x + STACK
        feed_track.cover(stack_x - VIA2 - VIA2_END, stack_x + VIA2 + VIA2_END)
        feed_track.hi = stack_x
    drawing.via2(stack_x, stack_y)
    drawing.via3(stack_x, stack_y)
    stack_m3 = (stack_x - STACK, stack_y - STACK, stack_x + STACK, stack_y + STACK)
    drawing.rect("m3", *stack_m3)

    # RINGS
    # The P+ ring steps in or out between the sink row and the pair band, so each part is as long as its row.
    sink_right = sink.right + RING_GAP + RING
    pair_right = max(pair.right, resistor_end) + RING_GAP + RING
    if abs(sink_right - pair_right) < STEP_LEAST:
        sink_right = pair_right = max(sink_right, pair_right)
    if sink_right > pair_right:
        step = sink.centre + sink.top + ROW_GAP + RING
    else:
        step = pair.centre - pair.bottom - ROW_GAP - RING
    p_outline = staircase(ring_left, p_ring_bottom, [(step, sink_right), (p_ring_top, pair_right)])
    n_ring_right = driver.right + RING_GAP + RING
    n_outline = staircase(ring_left, n_ring_bottom, [(n_ring_top, n_ring_right)])
    well = outer(n_outline)
    well = (well[0] - WELL_MARGIN, well[1] - WELL_MARGIN, well[2] + WELL_MARGIN, well[3] + WELL_MARGIN)

    # TRACKS
    # Straps may land on a track out to its ring; the pair's tracks stop at RZ.
    for row, right in ((sink, sink_right), (driver, n_ring_right)):
        for track in row.tracks.values():
            track.hi = right - RING - RING_GAP

    # STRAPS
    # The bottom plate's strap runs up the MiM's left edge and takes every track of its net.
    def route(capm_left, plate):
        bottom_x = capm_left - BOTTOM_FEED
        straps = []
        for net in dict.fromkeys(track.net for row in rows.values() for track in row.tracks.values()):
            if net in (pair.rail, load.rail):
                continue
            tracks = [track for row in rows.values() for track in row.tracks.values() if track.net == net]
            if net == capacitor.bottom:
                if any(track in row.tracks.values() for row in (pair, load) for track in tracks):
                    raise LayoutError(f"capacitor {capacitor.name}: its bottom plate net {capacitor.bottom} runs out "
                                      f"to the MiM, so it may be drawn only in the {sink.name} and {driver.name} rows")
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
    # It stands beside the top bands that leave room and above the rest, wherever the box comes out least and the
    # straps find room.
    bands = [well, (0, step - RING, pair_right + RING, p_ring_top + RING), (0, 0, sink_right + RING, step + RING)]
    for _, _, capm_left, capm_bottom in placements(bands, (stack_x, stack_y), (mim_w, mim_l)):
        capm_right, capm_top = capm_left + mim_w, capm_bottom + mim_l
        plate = (capm_left - MIM_PLATE, capm_bottom - MIM_PLATE, capm_right + MIM_PLATE, capm_top + MIM_PLATE)
        try:
            straps = route(capm_left, plate)
            break
        except LayoutError as error:
            failed = error
    else:
        raise failed
    draw_straps(drawing, straps)
    drawing.instances.append(Instance(capacitor.name, capacitor.kind, capm_left + mim_w // 2 + MIM_SHIFT,
                                      capm_bottom + mim_l // 2, {"w": mim_w, "l": mim_l}))

    # The top plate's metal4 runs from the stack across to the plate, and up or down into it where it lies apart.
    inside = (capm_bottom + MIM_TOP_INSET + TOP_FEED, capm_top - MIM_TOP_INSET - TOP_FEED)
    stack_m4 = stack_x - VIA3 - VIA3_TOP
    if inside[0] <= stack_y <= inside[1]:
        drawing.rect("m4", stack_m4, stack_y - TOP_FEED, capm_left + MIM_TOP_INSET + TOP_OVERLAP, stack_y + TOP_FEED)
    else:
        column = min(max(stack_x, capm_left + MIM_TOP_INSET + TOP_FEED), capm_right - MIM_TOP_INSET - TOP_FEED)
        column -= column % GRID
        edge = capm_bottom + MIM_TOP_INSET + TOP_OVERLAP if stack_y < capm_bottom else capm_top - MIM_TOP_INSET - TOP_OVERLAP
        drawing.rect("m4", min(stack_m4, column - TOP_FEED), stack_y - TOP_FEED, max(stack_x + VIA3 + VIA3_TOP,
                     column + TOP_FEED), stack_y + TOP_FEED)
        drawing.rect("m4", column - TOP_FEED, stack_y, column + TOP_FEED, edge)

    # RAILS
    ring(drawing, p_outline, "n")
    ring(drawing, n_outline, "p")
    drawing.rect("nwell", *well)
    ends = {sink: (ring_left, sink_right), pair: (ring_left,), load: (ring_left,), driver: (n_ring_right,)}
    for row, sides in ends.items():
        for track in (row.track(row.rail), row.tracks.get(("gate", row.rail))):
            if track is None:
                continue
            for x in sides:
                drawing.via1(x, track.y)
                track.cover(x - VIA1 - VIA1_END, x + VIA1 + VIA1_END)

    for row in rows.values():
        row.draw(drawing)

    # LABELS
    anchors = {pair.rail: ("m1", ring_left + 1000, p_ring_bottom), load.rail: ("m1", ring_left + 1000, n_ring_top),
               capacitor.top: ("m4", stack_x, stack_y)}
    for strap in straps:
        anchors.setdefault(strap.net, ("m3", strap.x, strap.tracks[0].y))
    for row in rows.values():
        for track in row.tracks.values():
            anchors.setdefault(track.net, ("m2", (track.left + track.right) // 2, track.y))
    nets = set(design.ports) | {net for device in design.devices for net in device.nets.values()}
    nets |= {capacitor.top, capacitor.bottom} | ({resistor.r0, resistor.r1} if resistor else set())
    for port in design.ports:
        if port not in anchors:
            raise LayoutError(f"port {port} has no metal in the layout")
        drawing.label(port, *anchors[port], True)
    for net in sorted(nets - set(design.ports)):
        if net in anchors:
            drawing.label(net, *anchors[net], False)
    return drawing


def write(sizing_path, script_path):
    design = sizing.load(sizing_path)
    text = tcl(plan(design), design.block)
    Path(script_path).parent.mkdir(parents=True, exist_ok=True)
    Path(script_path).write_text(text)
    return design
