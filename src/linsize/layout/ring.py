"""Tap rings: P+ on the substrate around NMOS rows, N+ in the n-well around PMOS rows."""

from .drawing import LayoutError

RING = 200             # half width of a tap ring's diffusion
RING_CONTACT = 85
RING_LI = 125
RING_METAL = 160
RING_CORNER = 300      # ring contacts stop short of the corners
RING_GAP = 500         # device diffusion to ring diffusion
WELL_MARGIN = 300      # n-well beyond the n-tap ring


def staircase(left, bottom, steps):
    """The centre line of a ring that is left-aligned and steps in or out on its right side.

    steps lists (top, right) from the bottom up: each part of the ring reaches up to top with its right side at right.
    """
    if not steps:
        raise LayoutError("a ring needs at least one part")
    points = [(left, bottom)]
    lower = bottom
    for index, (top, right) in enumerate(steps):
        if top <= lower:
            raise LayoutError(f"ring part {index + 1} ends at y = {top} nm, not above {lower} nm")
        if index == 0 or right != points[-1][0]:
            points += [(right, lower), (right, top)] if index == 0 else [(right, points[-1][1]), (right, top)]
        else:
            points[-1] = (right, top)
        lower = top
    points.append((left, lower))
    return points


def ring(drawing, outline, polarity):
    """Draws a closed ring along a rectilinear centre line, given as its corners in order."""
    diffusion, contact = ("psd", "psc") if polarity == "n" else ("nsd", "nsc")
    for (x0, y0), (x1, y1) in zip(outline, outline[1:] + outline[:1]):
        if x0 != x1 and y0 != y1:
            raise LayoutError(f"ring side from ({x0}, {y0}) to ({x1}, {y1}) nm is not straight")
        sx0, sx1, sy0, sy1 = min(x0, x1), max(x0, x1), min(y0, y1), max(y0, y1)
        for layer, half in ((diffusion, RING), ("li", RING_LI), ("m1", RING_METAL)):
            drawing.rect(layer, sx0 - half, sy0 - half, sx1 + half, sy1 + half)
        if max(sx1 - sx0, sy1 - sy0) < 2 * (RING_CORNER + RING_CONTACT):
            continue
        for layer in (contact, "mcon"):
            if sy0 == sy1:
                drawing.rect(layer, sx0 + RING_CORNER, sy0 - RING_CONTACT, sx1 - RING_CORNER, sy1 + RING_CONTACT)
            else:
                drawing.rect(layer, sx0 - RING_CONTACT, sy0 + RING_CORNER, sx1 + RING_CONTACT, sy1 - RING_CORNER)


def outer(outline):
    """The outer box of a ring's diffusion."""
    xs, ys = [x for x, _ in outline], [y for _, y in outline]
    return min(xs) - RING, min(ys) - RING, max(xs) + RING, max(ys) + RING
