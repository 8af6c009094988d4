"""Order, orientation and diffusion of the fingers in each row, shared by the netlist and the layout."""

import collections
import dataclasses
import functools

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
    """The row's units in order, each a device and its count of fingers: the pattern's letters, or each device once."""
    members = [design.device(name) for name in row.devices]
    if not row.pattern:
        return [(device, device.fingers) for device in members]
    letters = sorted(set(row.pattern))
    by_letter = dict(zip(letters, sorted(members, key=lambda device: device.name)))
    order = [by_letter[letter] for letter in row.pattern]
    return [(device, device.fingers // order.count(device)) for device in order]


def folded(row, design):
    """The units of each sub-row, from the bottom up.

    Each unit's fingers are dealt to the sub-rows, and every second sub-row of a patterned row takes the pattern
    turned by half its length, so that a pair folds as a two-dimensional common centroid: A B B A over B A A B. The
    deal is the one that a short search finds with, in turn, the fewest breaks in a sub-row's diffusion, the
    shortest longest sub-row, each device's counts closest across the sub-rows and the sub-rows closest in length.
    """
    members = _members(row, design)
    if row.folds == 1:
        return [members]
    key = (row.folds, bool(row.pattern), tuple((device.name, device.nets["d"], device.nets["s"], count)
                                               for device, count in members))
    shares = _deal(key)
    return _order(members, shares, bool(row.pattern))


def _order(members, shares, patterned):
    half = len(members) // 2 if patterned else 0
    out = []
    for sub, share in enumerate(shares):
        units = list(zip(members, share))
        if sub % 2:
            units = units[half:] + units[:half]
        out.append([(device, count) for (device, _), count in units if count])
    return out


@functools.lru_cache(maxsize=4096)
def _deal(key):
    """Each unit's count in each sub-row: first two fingers at a time to the shortest sub-row, then moves of one or
    two fingers while they better the score, with at most 200 rounds."""
    folds, patterned, units = key
    Member = collections.namedtuple("Member", "name nets")
    members = [(Member(name, {"d": drain, "s": source}), count) for name, drain, source, count in units]
    shares = [[0] * len(members) for _ in range(folds)]
    totals = [0] * folds
    for index, (_, count) in enumerate(members):
        for part in [2] * (count // 2) + [1] * (count % 2):
            sub = min(range(folds), key=lambda sub: (totals[sub], sub))
            shares[sub][index] += part
            totals[sub] += part

    def score(shares):
        subs = _order(members, shares, patterned)
        breaks = sum(min(_chain(sub, flip)[1] for flip in (0, 1)) for sub in subs)
        lengths = [sum(count for _, count in sub) for sub in subs]
        spread = 0
        for name in dict.fromkeys(device.name for device, _ in members):
            counts = [sum(count for (device, _), count in zip(members, share) if device.name == name)
                      for share in shares]
            spread += max(counts) - min(counts)
        return (breaks, max(lengths), spread, max(lengths) - min(lengths))

    # A unit and its mirror image in the pattern, where both are one device, keep equal shares, so that every
    # sub-row stays symmetric about its middle.
    partners = {index: [index] + ([len(members) - 1 - index] if patterned and len(members) - 1 - index != index
                                  and members[len(members) - 1 - index][0].name == members[index][0].name else [])
                for index in range(len(members))}
    for index, others in partners.items():
        for other in others[1:]:
            for share in shares:
                share[other] = share[index]
    best = score(shares)
    for _ in range(200):
        moved = False
        for index in range(len(members)):
            for source in range(folds):
                for target in range(folds):
                    for step in (1, 2):
                        if source == target or shares[source][index] < step:
                            continue
                        trial = [list(share) for share in shares]
                        for unit in partners[index]:
                            trial[source][unit] -= step
                            trial[target][unit] += step
                        if any(not any(share) for share in trial):
                            continue
                        found = score(trial)
                        if found < best:
                            shares, best, moved = trial, found, True
        if not moved:
            break
    return tuple(tuple(share) for share in shares)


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
    """The units of each sub-row, left to right. Each sub-row has its own end dummies; each dummy takes the net of
    the strip it touches and has its gate on the rail.

    Where both orientations of a sub-row's first unit break the diffusion equally often, it starts on a source.
    """
    tie = rail(row)
    out, seen, dummies = [], {}, 0
    for members in folded(row, design):
        chain = min((_chain(members, flip) for flip in (0, 1)), key=lambda found: found[1])[0]
        dummies += 1
        sub = [Unit(f"D{row.name}_{dummies}", None, row.dummies, tie, (chain[0][2][0],) * (row.dummies + 1), False)]
        for device, fingers, strips, shared in chain:
            seen[device.name] = seen.get(device.name, 0) + 1
            sub.append(Unit(f"{device.name}_{seen[device.name]}", device.name, fingers, device.nets["g"], strips,
                            shared or len(sub) == 1))
        dummies += 1
        sub.append(Unit(f"D{row.name}_{dummies}", None, row.dummies, tie, (chain[-1][2][-1],) * (row.dummies + 1), True))
        out.append(sub)
    return out


def fingers(row, design):
    """Every finger of the row with its nets and the sa and sb that the layout draws."""
    length = design.device(row.devices[0]).l
    pitch = length + STRIP_UM
    islands, island = [], []
    for unit in (unit for sub in units(row, design) for unit in sub):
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
