"""Order, orientation and diffusion of the fingers in each row, shared by the netlist and the layout."""

import dataclasses

from . import kit

STRIP_UM = 0.29   # diffusion between two gates, and at each end of an island
TERMINALS = ("d", "g", "s", "b")


@dataclasses.dataclass(frozen=True)
class Unit:
    name: str
    device: str       # None for a dummy
    fingers: int
    gate: str
    strips: tuple     # net of every strip, left to right
    shared: bool      # its first strip is the last strip of the unit on its left

    @property
    def dummy(self):
        return self.device is None


@dataclasses.dataclass(frozen=True)
class Finger:
    name: str
    device: str       # None for a dummy
    nets: dict
    sa: float         # diffusion beyond each gate edge to the end of its island, in um
    sb: float
    index: int = 0    # the finger's place in its island, and the island's count of gates
    gates: int = 1


def rail(row):
    return "vss" if kit.MOS[row.kind]["polarity"] == "n" else "vdd"


def _members(row, design):
    members = [design.device(name) for name in row.devices]
    if not row.pattern:
        return [(device, device.fingers) for device in members]
    letters = sorted(set(row.pattern))
    by_letter = dict(zip(letters, sorted(members, key=lambda device: device.name)))
    order = [by_letter[letter] for letter in row.pattern]
    return [(device, device.fingers // order.count(device)) for device in order]


def _chain(members, flip):
    """Orients every unit so that it shares a strip with its left neighbour wherever it can."""
    chain, last, breaks = [], None, 0
    for index, (device, fingers) in enumerate(members):
        options = [(device.nets["s"], device.nets["d"]), (device.nets["d"], device.nets["s"])]
        if index == 0:
            pick = options[flip]
        else:
            matching = [option for option in options if option[0] == last]
            if matching:
                pick = matching[0]
            else:
                breaks += 1
                following = members[index + 1][0] if index + 1 < len(members) else None
                ends = {following.nets["s"], following.nets["d"]} if following else set()
                pick = next((option for option in options if option[fingers % 2] in ends), options[0])
        strips = tuple(pick[strip % 2] for strip in range(fingers + 1))
        chain.append((device, fingers, strips, strips[0] == last))
        last = strips[-1]
    return chain, breaks


def units(row, design):
    """The row's units left to right. Each dummy takes the net of the strip it touches and has its gate on the rail.

    Where both orientations of the first unit break the diffusion equally often, the row starts on a source.
    """
    members = _members(row, design)
    chain = min((_chain(members, flip) for flip in (0, 1)), key=lambda found: found[1])[0]
    tie = rail(row)
    out = [Unit(f"D{row.name}_1", None, row.dummies, tie, (chain[0][2][0],) * (row.dummies + 1), False)]
    seen = {}
    for device, fingers, strips, shared in chain:
        seen[device.name] = seen.get(device.name, 0) + 1
        out.append(Unit(f"{device.name}_{seen[device.name]}", device.name, fingers, device.nets["g"], strips,
                        shared or len(out) == 1))
    out.append(Unit(f"D{row.name}_2", None, row.dummies, tie, (chain[-1][2][-1],) * (row.dummies + 1), True))
    return out


def fingers(row, design):
    """Every finger of the row with its nets and the sa and sb that the layout draws."""
    length = design.device(row.devices[0]).l
    pitch = length + STRIP_UM
    islands, island = [], []
    for unit in units(row, design):
        if island and not unit.shared:
            islands.append(island)
            island = []
        island.append(unit)
    islands.append(island)

    out, counts = [], {}
    tie = rail(row)
    for island in islands:
        gates = sum(unit.fingers for unit in island)
        index = 0
        for unit in island:
            for finger in range(unit.fingers):
                left, right = unit.strips[finger], unit.strips[finger + 1]
                if unit.dummy:
                    key = f"D{row.name}"
                    nets = {"d": left, "g": tie, "s": right, "b": tie}
                else:
                    key = unit.device
                    device = design.device(unit.device)
                    nets = dict(device.nets)
                counts[key] = counts.get(key, 0) + 1
                sa = round(STRIP_UM + index * pitch, 4)
                sb = round(STRIP_UM + (gates - 1 - index) * pitch, 4)
                out.append(Finger(f"{key}_{counts[key]}", unit.device, {terminal: nets[terminal] for terminal in TERMINALS},
                                  sa, sb, index, gates))
                index += 1
    return out


def open_ends(row, design):
    """Fingers of a device that end an island of diffusion, where the layout checks want a dummy."""
    return [finger for finger in fingers(row, design)
            if finger.device is not None and finger.index in (0, finger.gates - 1)]
