"""A row of fingers drawn with Magic's generators, with its end dummies, the drawn sa and sb, and its tracks."""

from .. import arrangement, kit
from .drawing import VIA1, VIA1_END, DRAW_GRID, Instance, LayoutError, drawable
from .route import TRACK, Track

# GENERATOR GEOMETRY
# Lengths in nm, as Magic's sky130 generators draw a device with guard 0 and gate contacts at both ends.
STRIP = 290                           # diffusion between two gates, and at each end of a unit
GATE_CONTACT = {"n": 275, "p": 320}   # gate contact centre beyond the diffusion edge
PAD_HALF = 115                        # half height of the metal1 on a gate contact
PAD_INSET = 20                        # gate contact metal1 inside the gate edge
POLY_END = 165                        # poly beyond the gate contact centre

# RULES
TRACK_SPACE = 460      # least pitch of two drain and source tracks
TRACK_MARGIN = 415     # gate contact centre to the outermost drain and source track
GATE_TRACK = 50        # first gate track above the gate contact centre
GATE_PITCH = 500
PAD_GROWTH = 130       # lower gate contacts grown away from the device, for metal1 area
BREAK = 300            # diffusion gap where two units share no strip


class Row:
    # Each unit is its own gencell, and neighbours overlap on their end strip wherever its net agrees.
    def __init__(self, row, design, sub=0):
        self.name = row.name if row.folds == 1 else f"{row.name}_{sub + 1}"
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
        self.units = arrangement.units(row, design)[sub]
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
            drawing.tracks.append((track.net, track.left, track.y - TRACK, track.right, track.y + TRACK))
