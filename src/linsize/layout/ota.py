import dataclasses
from pathlib import Path

from .. import arrangement, kit, sizing


class LayoutError(ValueError):
    pass


# GENERATOR GEOMETRY
# Lengths in nm, as Magic's sky130 generators draw a device with guard 0 and gate contacts at both ends.
STRIP = 290                           # diffusion between two gates, and at each end of a unit
GATE_CONTACT = {"n": 275, "p": 320}   # gate contact centre beyond the diffusion edge
PAD_HALF = 115                        # half height of the metal1 on a gate contact
PAD_INSET = 20                        # gate contact metal1 inside the gate edge
POLY_END = 165                        # poly beyond the gate contact centre
RESISTOR_HEAD = 2080                  # res_high_po contact head beyond l/2
RESISTOR_TAP = 1000                   # via on a head, from l/2
MIM_SHIFT = 730                       # capm centre left of the cell origin
MIM_PLATE = 200                       # metal3 beyond capm
MIM_TOP_INSET = 195                   # metal4 top plate inside capm
DRAW_GRID = 10                        # every generator centres its device, so sizes are drawn in 10 nm steps

# RULES
TRACK = 160            # half height of a metal2 track
TRACK_SPACE = 460      # least pitch of two drain and source tracks
TRACK_MARGIN = 415     # gate contact centre to the outermost drain and source track
GATE_TRACK = 50        # first gate track above the gate contact centre
GATE_PITCH = 500
PAD_GROWTH = 130       # lower gate contacts grown away from the device, for metal1 area
VIA1 = 130             # half size of each via as Magic paints it
VIA2 = 140
VIA3 = 160
VIA1_END = 30          # metal beyond a via on one axis
VIA2_END = 45
VIA3_END = 30
VIA2_TOP = 25          # metal3 around via2
VIA3_TOP = 5           # metal4 around via3
STRAP = 170            # half width of a metal3 strap
STRAP_SPACE = 400
MIM_SPACE = 1340       # capm to unrelated metal3
RING = 200             # half width of a tap ring's diffusion
RING_CONTACT = 85
RING_LI = 125
RING_METAL = 160
RING_CORNER = 300      # ring contacts stop short of the corners
RING_GAP = 500         # device diffusion to ring diffusion
ROW_GAP = 400
SIDE_GAP = 1000        # two rows side by side in one ring
BREAK = 300            # diffusion gap where two units share no strip
WELL_MARGIN = 300      # n-well beyond the n-tap ring
WELL_GAP = 600         # n-well to the p-tap ring
RESISTOR_GAP = 1000
STACK = 250            # half size of the metal3 under the top plate's via, for metal3 area
TOP_FEED = 200         # half width of the metal4 into the top plate
TOP_OVERLAP = 500
BOTTOM_FEED = 300      # bottom plate strap centre left of capm
LABEL = 100
GRID = 5

CONTACTS = ("psc", "nsc", "mcon", "via1", "via2", "via3")
ROWS = {"pair": "n", "sink": "n", "load": "p", "driver": "p"}


def um(value):
    return f"{value / 1000:.3f}"


def drawable(value, what):
    size = round(value * 1000)
    if abs(value * 1000 - size) > 1e-6 or size % DRAW_GRID:
        raise LayoutError(f"{what} = {value:g} um can't be drawn: the kit's generators centre every device, "
                          f"so sizes must be multiples of {DRAW_GRID / 1000:g} um")
    return size


@dataclasses.dataclass
class Instance:
    name: str
    kind: str
    x: int
    y: int
    params: dict
    orientation: int = 0


@dataclasses.dataclass
class Unit:
    name: str
    fingers: int
    gate: str
    source: str
    drain: str
    dummy: bool


@dataclasses.dataclass
class Track:
    net: str
    y: int
    lo: int             # a strap may land anywhere from lo to hi
    hi: int
    first: int          # the track's own vias run from first to last
    last: int
    left: int = None    # painted span
    right: int = None

    def cover(self, x0, x1):
        self.left = x0 if self.left is None else min(self.left, x0)
        self.right = x1 if self.right is None else max(self.right, x1)


@dataclasses.dataclass
class Strap:
    net: str
    tracks: list
    lo: int
    hi: int
    x: int = None
    reach: tuple = ()   # further heights the strap must span

    @property
    def prefer(self):
        first = max(track.first for track in self.tracks)
        last = min(track.last for track in self.tracks)
        lo, hi = (max(first, self.lo), min(last, self.hi)) if first <= last else (self.lo, self.hi)
        middle = (lo + hi) // 2 if lo <= hi else (self.lo + self.hi) // 2
        return middle - middle % GRID


class Drawing:
    def __init__(self):
        self.instances = []
        self.rects = []
        self.labels = []

    def rect(self, layer, x0, y0, x1, y1):
        self.rects.append((layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def via1(self, x, y):
        self.rect("via1", x - VIA1, y - VIA1, x + VIA1, y + VIA1)
        self.rect("m1", x - VIA1, y - VIA1 - VIA1_END, x + VIA1, y + VIA1 + VIA1_END)
        self.rect("m2", x - VIA1 - VIA1_END, y - VIA1, x + VIA1 + VIA1_END, y + VIA1)

    def via2(self, x, y):
        self.rect("via2", x - VIA2, y - VIA2, x + VIA2, y + VIA2)
        self.rect("m2", x - VIA2 - VIA2_END, y - VIA2, x + VIA2 + VIA2_END, y + VIA2)
        self.rect("m3", x - VIA2 - VIA2_TOP, y - VIA2 - VIA2_TOP, x + VIA2 + VIA2_TOP, y + VIA2 + VIA2_TOP)

    def via3(self, x, y):
        self.rect("via3", x - VIA3, y - VIA3, x + VIA3, y + VIA3)
        self.rect("m3", x - VIA3 - VIA3_END, y - VIA3, x + VIA3 + VIA3_END, y + VIA3)
        self.rect("m4", x - VIA3 - VIA3_TOP, y - VIA3 - VIA3_TOP, x + VIA3 + VIA3_TOP, y + VIA3 + VIA3_TOP)

    def label(self, net, layer, x, y, port):
        self.labels.append((net, layer, x - LABEL, y - LABEL, x + LABEL, y + LABEL, port))


class Row:
    # Each unit is its own gencell, and neighbours overlap on their end strip wherever its net agrees.
    def __init__(self, row, design):
        self.name = row.name
        self.kind = row.kind
        self.polarity = kit.MOS[row.kind]["polarity"]
        first = design.device(row.devices[0])
        self.width = drawable(first.wf, f"row {row.name}: wf")
        self.length = drawable(first.l, f"row {row.name}: l")
        self.pitch = self.length + STRIP
        self.pad = self.width // 2 + GATE_CONTACT[self.polarity]
        self.rail = arrangement.rail(row)
        for name in row.devices:
            device = design.device(name)
            if device.nets["b"] != self.rail:
                raise LayoutError(f"device {name}: body {device.nets['b']} can't be drawn, every {self.polarity}MOS body "
                                  f"here is the {'substrate' if self.polarity == 'n' else 'n-well'} on {self.rail}")
            if device.nets["g"] == self.rail:
                raise LayoutError(f"device {name}: a gate on the rail {self.rail} is drawn only for dummies")
        self.units = arrangement.units(row, design)
        self.tracks = {}
        self.place(0, 0)

    def place(self, left, centre):
        self.left, self.centre = left, centre
        self.strips, self.gates, self.instances = [], [], []
        edge = None
        for unit in self.units:
            shared = edge is not None and unit.shared
            start = left if edge is None else edge - STRIP if shared else edge + BREAK
            for strip in range(1 if shared else 0, unit.fingers + 1):
                self.strips.append((start + STRIP // 2 + strip * self.pitch, unit.strips[strip]))
            for finger in range(unit.fingers):
                self.gates.append((start + STRIP + self.length // 2 + finger * self.pitch, unit.gate, unit.dummy))
            size = unit.fingers * self.pitch + STRIP
            params = {"w": self.width, "l": self.length, "nf": unit.fingers}
            self.instances.append(Instance(unit.name, self.kind, start + size // 2, centre, params))
            edge = start + size
        self.right = edge

    @property
    def gate_nets(self):
        """Device gate nets, then the rail that holds the dummies' gates."""
        nets = list(dict.fromkeys(net for _, net, dummy in self.gates if not dummy))
        return nets + [self.rail] if any(dummy for _, _, dummy in self.gates) else nets

    @property
    def strip_nets(self):
        nets = list(dict.fromkeys(net for _, net in self.strips))
        return sorted(nets, key=lambda net: net != self.rail)

    @property
    def top(self):
        count = len(self.gate_nets)
        return self.pad + (GATE_TRACK + TRACK + (count - 1) * GATE_PITCH if count else POLY_END)

    @property
    def bottom(self):
        return self.pad + PAD_HALF + PAD_GROWTH

    def make_tracks(self):
        nets = self.strip_nets
        limit = self.pad - TRACK_MARGIN
        step = 0
        if len(nets) > 1:
            step = 2 * limit // (len(nets) - 1)
            step -= step % DRAW_GRID
            if step < TRACK_SPACE:
                raise LayoutError(f"row {self.name}: wf = {self.width / 1000:g} um is too narrow for its {len(nets)} "
                                  f"source and drain nets ({', '.join(nets)}), each needs a metal2 track over the diffusion")
        reach = (self.left + STRIP // 2, self.right - STRIP // 2)
        for index, net in enumerate(nets):
            y = self.centre + (0 if len(nets) == 1 else -limit + index * step)
            xs = [x for x, other in self.strips if other == net]
            self.tracks[("strip", net)] = Track(net, y, *reach, min(xs), max(xs))
        for index, net in enumerate(self.gate_nets):
            y = self.centre + self.pad + GATE_TRACK + index * GATE_PITCH
            xs = [x for x, other, _ in self.gates if other == net]
            self.tracks[("gate", net)] = Track(net, y, *reach, min(xs), max(xs))

    def track(self, net):
        return self.tracks.get(("strip", net))

    def draw(self, drawing):
        drawing.instances.extend(self.instances)
        for x, net in self.strips:
            track = self.tracks[("strip", net)]
            drawing.via1(x, track.y)
            track.cover(x - VIA1 - VIA1_END, x + VIA1 + VIA1_END)

        runs = []
        for x, net, dummy in self.gates:
            if runs and runs[-1][:2] == [net, dummy]:
                runs[-1][2].append(x)
            else:
                runs.append([net, dummy, [x]])
        half = self.length // 2 - PAD_INSET
        top, bottom = self.centre + self.pad, self.centre - self.pad
        for net, dummy, xs in runs:
            x0, x1 = xs[0] - half, xs[-1] + half
            drawing.rect("m1", x0, bottom - PAD_HALF - PAD_GROWTH, x1, bottom + PAD_HALF)
            track = self.tracks[("gate", net)]
            drawing.rect("m1", x0, top - PAD_HALF, x1, track.y + TRACK)
            for x in xs:
                drawing.via1(x, track.y)
            track.cover(x0, x1)

        for track in self.tracks.values():
            drawing.rect("m2", track.left, track.y - TRACK, track.right, track.y + TRACK)


def ring(drawing, x0, y0, x1, y1, polarity):
    diffusion, contact = ("psd", "psc") if polarity == "n" else ("nsd", "nsc")
    for sx0, sy0, sx1, sy1 in ((x0, y0, x1, y0), (x0, y1, x1, y1), (x0, y0, x0, y1), (x1, y0, x1, y1)):
        for layer, half in ((diffusion, RING), ("li", RING_LI), ("m1", RING_METAL)):
            drawing.rect(layer, sx0 - half, sy0 - half, sx1 + half, sy1 + half)
        for layer in (contact, "mcon"):
            if sy0 == sy1:
                drawing.rect(layer, sx0 + RING_CORNER, sy0 - RING_CONTACT, sx1 - RING_CORNER, sy1 + RING_CONTACT)
            else:
                drawing.rect(layer, sx0 - RING_CONTACT, sy0 + RING_CORNER, sx1 + RING_CONTACT, sy1 - RING_CORNER)


def group_straps(net, tracks):
    # The track that overlaps most others is the hub, and every other track joins it by a strap.
    def overlaps(track):
        return sum(max(track.lo, other.lo) <= min(track.hi, other.hi) for other in tracks)
    hub = max(tracks, key=lambda track: (overlaps(track), track.hi - track.lo))
    groups = []
    for track in tracks:
        if track is hub:
            continue
        lo, hi = max(hub.lo, track.lo), min(hub.hi, track.hi)
        if lo > hi:
            raise LayoutError(f"the {net} tracks at y = {um(hub.y)} and {um(track.y)} um share no x for a strap")
        for group in groups:
            if max(group.lo, lo) <= min(group.hi, hi):
                group.tracks.append(track)
                group.lo, group.hi = max(group.lo, lo), min(group.hi, hi)
                break
        else:
            groups.append(Strap(net, [hub, track], lo, hi))
    return groups


def place_straps(straps, obstacles):
    placed = list(obstacles)
    for strap in sorted(straps, key=lambda one: (one.x is None, one.hi - one.lo)):
        heights = [track.y for track in strap.tracks] + list(strap.reach)
        y0, y1 = min(heights) - STRAP, max(heights) + STRAP
        if strap.x is None:
            middle = strap.prefer
            candidates = {strap.lo, strap.hi, middle}
            for x0, b0, x1, b1 in placed:
                candidates.update((x0 - STRAP_SPACE - STRAP, x1 + STRAP_SPACE + STRAP))
            free = [x for x in candidates if strap.lo <= x <= strap.hi and
                    all(x + STRAP + STRAP_SPACE <= x0 or x - STRAP - STRAP_SPACE >= x1
                        or y1 + STRAP_SPACE <= b0 or y0 - STRAP_SPACE >= b1 for x0, b0, x1, b1 in placed)]
            if not free:
                raise LayoutError(f"no room for the {strap.net} strap between x = {um(strap.lo)} and {um(strap.hi)} um")
            strap.x = min(free, key=lambda x: (abs(x - middle), x))
        placed.append((strap.x - STRAP, y0, strap.x + STRAP, y1))
    return straps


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

    # FLOORPLAN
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

    # COMPENSATION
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
    drawing.rect("m3", stack_x - STACK, stack_y - STACK, stack_x + STACK, stack_y + STACK)

    # The sink and driver rows end their bands, so their tracks may run on towards the ring.
    for row in (sink, driver):
        for track in row.tracks.values():
            track.hi = None
    bottom_tracks = [track for row in rows.values() for track in row.tracks.values() if track.net == capacitor.bottom]
    if len(bottom_tracks) < 2:
        raise LayoutError(f"capacitor {capacitor.name}: its bottom plate net {capacitor.bottom} must join two rows")
    bottom_x = max(stack_x + STACK + MIM_SPACE - BOTTOM_FEED, max(track.lo for track in bottom_tracks))
    for track in bottom_tracks:
        if track.hi is not None and bottom_x > track.hi:
            raise LayoutError(f"the {capacitor.bottom} strap at the MiM's left edge (x = {um(bottom_x)} um) misses "
                              f"the {capacitor.bottom} track that runs from {um(track.lo)} to {um(track.hi)} um")
    capm_left = bottom_x + BOTTOM_FEED
    capm_right = capm_left + mim_w
    p_ring_right = max(sink.right, pair.right, resistor_end, bottom_x) + RING_GAP + RING
    n_ring_right = max(driver.right, bottom_x) + RING_GAP + RING
    for row, right in ((sink, p_ring_right), (driver, n_ring_right)):
        for track in row.tracks.values():
            track.hi = right - RING - RING_GAP

    top = n_ring_top + RING + WELL_MARGIN
    half = mim_l // 2
    centre = min(max(top // 2, half + MIM_PLATE), top - half - MIM_PLATE)
    reach = half - MIM_TOP_INSET - TOP_FEED
    centre = min(max(centre, stack_y - reach), stack_y + reach)
    centre -= centre % GRID
    drawing.instances.append(Instance(capacitor.name, capacitor.kind, capm_left + mim_w // 2 + MIM_SHIFT, centre,
                                      {"w": mim_w, "l": mim_l}))
    drawing.rect("m4", stack_x - VIA3 - VIA3_TOP, stack_y - TOP_FEED, capm_left + MIM_TOP_INSET + TOP_OVERLAP,
                 stack_y + TOP_FEED)
    plate = (capm_left - MIM_PLATE, centre - half - MIM_PLATE, capm_right + MIM_PLATE, centre + half + MIM_PLATE)

    # STRAPS
    straps = []
    for net in dict.fromkeys(track.net for row in rows.values() for track in row.tracks.values()):
        if net in (pair.rail, load.rail):
            continue
        tracks = [track for row in rows.values() for track in row.tracks.values() if track.net == net]
        if net == capacitor.bottom:
            straps.append(Strap(net, tracks, bottom_x, bottom_x, bottom_x, (plate[1] + STRAP, plate[3] - STRAP)))
            continue
        if len(tracks) > 1:
            straps.extend(group_straps(net, tracks))

    keep_out = (capm_left - MIM_SPACE, plate[1] - MIM_SPACE, capm_right + MIM_SPACE, plate[3] + MIM_SPACE)
    for strap in straps:
        heights = [track.y for track in strap.tracks]
        if strap.x is None and min(heights) - STRAP < keep_out[3] and max(heights) + STRAP > keep_out[1]:
            strap.hi = min(strap.hi, keep_out[0] - STRAP)
    stack_m3 = (stack_x - STACK, stack_y - STACK, stack_x + STACK, stack_y + STACK)
    place_straps(straps, [stack_m3])
    for strap in straps:
        heights = [track.y for track in strap.tracks] + list(strap.reach)
        drawing.rect("m3", strap.x - STRAP, min(heights) - STRAP, strap.x + STRAP, max(heights) + STRAP)
        for track in strap.tracks:
            drawing.via2(strap.x, track.y)
            track.cover(strap.x - VIA2 - VIA2_END, strap.x + VIA2 + VIA2_END)

    # RAILS
    ring(drawing, ring_left, p_ring_bottom, p_ring_right, p_ring_top, "n")
    ring(drawing, ring_left, n_ring_bottom, n_ring_right, n_ring_top, "p")
    drawing.rect("nwell", ring_left - RING - WELL_MARGIN, n_ring_bottom - RING - WELL_MARGIN,
                 n_ring_right + RING + WELL_MARGIN, n_ring_top + RING + WELL_MARGIN)
    ends = {sink: (ring_left, p_ring_right), pair: (ring_left,), load: (ring_left,), driver: (n_ring_right,)}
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
    anchors = {pair.rail: ("m1", ring_left + 1000, p_ring_bottom), load.rail: ("m1", ring_left + 1000, n_ring_top)}
    for strap in straps:
        anchors.setdefault(strap.net, ("m3", strap.x, strap.tracks[0].y))
    for row in rows.values():
        for track in row.tracks.values():
            anchors.setdefault(track.net, ("m2", (track.left + track.right) // 2, track.y))
    anchors.setdefault(capacitor.top, ("m4", (stack_x + capm_left) // 2, stack_y))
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


PROCS = """\
drc off
file delete -force {cell}.mag
load {cell}
units microns
set generated {{}}

proc device {{name kind x y orientation params}} {{
    global made generated
    set key [list $kind $params]
    if {{![info exists made($key)]}} {{
        box values 0 0 0 0
        magic::gencell sky130::$kind $name {{*}}$params
        set made($key) [instance list celldef $name]
        lappend generated $made($key)
        select cell $name
        delete
    }}
    box values $x $y $x $y
    select cell [getcell $made($key) $orientation child 0 0]
    identify $name
    select clear
}}

proc rect {{layer x0 y0 x1 y1}} {{
    box values $x0 $y0 $x1 $y1
    paint $layer
}}

proc tag {{net layer x0 y0 x1 y1 port}} {{
    box values $x0 $y0 $x1 $y1
    label $net c $layer
    if {{$port}} {{port make}}
}}
"""


def tcl(drawing, cell="ota"):
    lines = [PROCS.format(cell=cell)]
    lines.append("# DEVICES")
    for instance in drawing.instances:
        params = " ".join(f"{key} {value / 1000:g}" if key in ("w", "l") else f"{key} {value}"
                          for key, value in instance.params.items())
        if instance.kind in kit.MOS:
            params += " m 1 guard 0 topc 1 botc 1 full_metal 1"
        lines.append(f"device {instance.name} {kit.model_name(instance.kind)} {um(instance.x)} {um(instance.y)} "
                     f"{instance.orientation} {{{params}}}")

    lines.append("\n# WIRING")
    order = sorted(drawing.rects, key=lambda rect: rect[0] in CONTACTS)
    for layer, x0, y0, x1, y1 in order:
        lines.append(f"rect {layer} {um(x0)} {um(y0)} {um(x1)} {um(y1)}")

    lines.append("\n# LABELS")
    for net, layer, x0, y0, x1, y1, port in drawing.labels:
        lines.append(f"tag {net} {layer} {um(x0)} {um(y0)} {um(x1)} {um(y1)} {int(port)}")

    lines.append("\n# OUTPUT")
    lines.append("select top cell")
    lines.append(f"writeall force {cell} {{*}}$generated")
    lines.append(f"gds write {cell}")
    lines.append(f"lef write {cell}")
    lines.append("quit -noprompt")
    return "\n".join(lines) + "\n"


def write(sizing_path, script_path):
    design = sizing.load(sizing_path)
    text = tcl(plan(design), design.block)
    Path(script_path).parent.mkdir(parents=True, exist_ok=True)
    Path(script_path).write_text(text)
    return design
