"""Metal2 tracks along the rows and the metal3 straps that join the tracks of one net."""

import dataclasses

from .drawing import GRID, VIA2, VIA2_END, LayoutError, um

TRACK = 160            # half height of a metal2 track
STRAP = 170            # half width of a metal3 strap
STRAP_SPACE = 400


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

    @property
    def span(self):
        heights = [track.y for track in self.tracks] + list(self.reach)
        return min(heights) - STRAP, max(heights) + STRAP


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
    """Gives every strap without an x the free place nearest its preferred one; straps with an x come first."""
    placed = list(obstacles)
    for strap in sorted(straps, key=lambda one: (one.x is None, one.hi - one.lo)):
        y0, y1 = strap.span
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


def draw_straps(drawing, straps):
    for strap in straps:
        y0, y1 = strap.span
        drawing.rect("m3", strap.x - STRAP, y0, strap.x + STRAP, y1)
        for track in strap.tracks:
            drawing.via2(strap.x, track.y)
            track.cover(strap.x - VIA2 - VIA2_END, strap.x + VIA2 + VIA2_END)
