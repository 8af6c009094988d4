"""Own layout checks on a built GDS: closed tap rings, end dummies and capm over field, in KLayout's Python."""

from pathlib import Path

import klayout.db as db

# SKY130 GDS LAYERS
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "poly_resistor": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
STACK = ("poly", "licon", "li", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4")
RAILS = {"n": "vss", "p": "vdd"}
UNDER_CAPM = ("nwell", "diff", "tap", "poly", "li", "met1")   # capm.10, with li for li1


class CheckError(RuntimeError):
    pass


def load(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: unreadable ({str(error).splitlines()[0]})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path}: {len(tops)} top cells, not one")
    return layout, tops[0]


def region(layout, top, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def islands(layout, top):
    """Diffusion islands that hold at least one gate, each with its gates left to right and its polarity."""
    diffusion = region(layout, top, "diff").merged()
    poly = region(layout, top, "poly") - region(layout, top, "poly_resistor")
    well = region(layout, top, "nwell").merged()
    found = []
    for polygon in diffusion.each():
        island = db.Region(polygon)
        gates = sorted((island & poly).merged().each(), key=lambda gate: (gate.bbox().center().x, gate.bbox().center().y))
        if not gates:
            continue
        polarity = "p" if not (island & well).is_empty() else "n"
        found.append((polygon, gates, polarity))
    if not found:
        raise CheckError("no diffusion island holds a gate")
    return found


def check_rings(path):
    """Every island with gates sits in a hole of a closed tap ring of its own polarity."""
    layout, top = load(path)
    tap = region(layout, top, "tap").merged()
    implants = {"n": region(layout, top, "psdm"), "p": region(layout, top, "nsdm")}
    problems = []
    for polygon, _, polarity in islands(layout, top):
        box = polygon.bbox()
        enclosed = False
        for ring in tap.each():
            if not ring.holes() or db.Region(ring).interacting(implants[polarity]).is_empty():
                continue
            for hole in range(ring.holes()):
                inside = db.Region(db.Polygon(list(ring.each_point_hole(hole))))
                if (db.Region(polygon) - inside).is_empty():
                    enclosed = True
        if not enclosed:
            kind = "P+" if polarity == "n" else "N+"
            problems.append(f"the {polarity}MOS island at ({box.left * layout.dbu:.2f}, {box.bottom * layout.dbu:.2f}) um "
                            f"has no closed {kind} tap ring around it")
    return problems


def connectivity(layout, top):
    """Nets from poly up to metal 4, named by the labels on them. The resistor body and the MiM's top contacts
    are cut out, so that neither joins the nets on its two sides."""
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def make(name):
        index = layout.find_layer(*LAYERS[name])
        return extractor.make_layer(index if index is not None else layout.layer(*LAYERS[name]), name)

    layers = {name: make(name) for name in STACK}
    layers["poly"] = layers["poly"] - make("poly_resistor")
    layers["via3"] = layers["via3"] - make("capm")
    extractor.register(layers["poly"], "poly_cut")
    extractor.register(layers["via3"], "via3_cut")
    for name in STACK:
        extractor.connect(layers[name])
    for lower, upper in zip(STACK, STACK[1:]):
        extractor.connect(layers[lower], layers[upper])
    for name, pair in LABELS.items():
        index = layout.find_layer(*pair)
        if index is not None:
            texts = extractor.make_text_layer(index, f"{name}_label")
            extractor.connect(layers[name], texts)
    extractor.extract_netlist()
    return extractor, layers["poly"]


def check_dummies(path, rails=RAILS):
    """Both end gates of every island are dummies: gates whose net is the island's rail and no other."""
    layout, top = load(path)
    extractor, poly = connectivity(layout, top)
    problems = []
    for polygon, gates, polarity in islands(layout, top):
        box = polygon.bbox()
        where = f"the {polarity}MOS island at ({box.left * layout.dbu:.2f}, {box.bottom * layout.dbu:.2f}) um"
        if len(gates) < 3:
            problems.append(f"{where} has {len(gates)} gates, too few for a device between two dummies")
            continue
        for side, gate in (("left", gates[0]), ("right", gates[-1])):
            centre = gate.bbox().center()
            net = extractor.probe_net(poly, db.DPoint(centre.x * layout.dbu, centre.y * layout.dbu))
            name = net.expanded_name() if net else "no net"
            if name != rails[polarity]:
                problems.append(f"{where} ends on its {side} with a gate on {name}, not a dummy on {rails[polarity]}")
    return problems


def plates(layout, top):
    return list(region(layout, top, "capm").merged().each())


def check_capm(path):
    """No capm straddles nwell, diff, tap, poly, li1 or met1 (SkyWater's capm.10): each lies wholly outside the
    plate or covers it wholly, so no edge of theirs runs under it. A layout without capm has nothing to check."""
    layout, top = load(path)
    problems = []
    for plate in plates(layout, top):
        outline = db.Region(plate)
        box = plate.bbox()
        where = f"the capm at ({box.left * layout.dbu:.2f}, {box.bottom * layout.dbu:.2f}) um"
        for name in UNDER_CAPM:
            edges = (outline & region(layout, top, name)).edges() - outline.edges()
            if edges.is_empty():
                continue
            first = min(edges.each(), key=lambda edge: (edge.p1.x, edge.p1.y))
            problems.append(f"{where} straddles {name}: {edges.count()} edges of it run under the plate, the first "
                            f"from ({first.p1.x * layout.dbu:.3f}, {first.p1.y * layout.dbu:.3f}) um")
    return problems


CHECKS = {"rings": check_rings, "dummies": check_dummies, "capm": check_capm}
