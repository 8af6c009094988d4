"""Worst figure of each row over its points, and the points that dominate a candidate."""

import math

from . import spec

ALWAYS = (("sf", -40.0, 1.08), ("fs", -40.0, 1.08))   # the two ends of the common-mode window


class ReducerError(ValueError):
    pass


def badness(row, value):
    """How bad a value is for a row: greater is worse, and a missing or non-finite value is worst of all."""
    if row.minimum is not None and row.maximum is not None:
        raise ReducerError(f"{row.name}: a row with both a min and a max has no single worst")
    if row.minimum is None and row.maximum is None:
        raise ReducerError(f"{row.name}: a row with no limit has no worst")
    if value is None or isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        return math.inf
    return -value if row.minimum is not None else value


def worst(row, found):
    """The worst point and value of one row; of equal values the first point in sorted order."""
    if not found:
        raise ReducerError(f"{row.name}: no values")
    return max(sorted(found.items()), key=lambda item: badness(row, item[1]))


def reduce(rows, results):
    """Worst point and value of every row that has a limit, from {row name: {point: value}}."""
    reduced = {}
    for row in rows:
        if row.minimum is None and row.maximum is None:
            continue
        if row.name not in results:
            raise ReducerError(f"no values for the row {row.name}")
        reduced[row.name] = worst(row, results[row.name])
    return reduced


def meets(row, value):
    return badness(row, value) <= badness(row, row.minimum if row.minimum is not None else row.maximum)


def dominant(rows, corners, results):
    """Points to run a candidate at: the worst of each row, its worst at every corner with moved passives,
    and sf and fs at -40 C and 1.08 V."""
    chosen = {spec.Point(*point) for point in ALWAYS}
    moved = {corner.name for corner in corners if corner.passives != "nom"}
    for row in rows:
        if row.minimum is None and row.maximum is None or row.name not in results:
            continue
        found = results[row.name]
        chosen.add(worst(row, found)[0])
        for name in moved:
            at_corner = {point: value for point, value in found.items() if point.corner == name}
            if at_corner:
                chosen.add(worst(row, at_corner)[0])
    return sorted(chosen)
