"""Shapes, device instances and labels of one cell, and the Magic Tcl that draws them."""

import dataclasses

from .. import kit


class LayoutError(ValueError):
    pass


DRAW_GRID = 10         # every generator centres its device, so sizes are drawn in 10 nm steps
GRID = 5

# VIAS
# Half sizes as Magic paints each via, and the metal beyond it.
VIA1 = 130
VIA2 = 140
VIA3 = 160
VIA1_END = 30          # metal beyond a via on one axis
VIA2_END = 45
VIA3_END = 30
VIA2_TOP = 25          # metal3 around via2
VIA3_TOP = 5           # metal4 around via3
LABEL = 100

CONTACTS = ("psc", "nsc", "mcon", "via1", "via2", "via3")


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


class Drawing:
    def __init__(self):
        self.instances = []
        self.rects = []
        self.labels = []
        self.tracks = []    # the net of every metal2 track, as (net, x0, y0, x1, y1)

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

    def label(self, net, layer, x, y, port=None):
        """A label on net, and a pin where port gives its class and use in Magic's terms (input, power)."""
        self.labels.append((net, layer, x - LABEL, y - LABEL, x + LABEL, y + LABEL, port))


# MAGIC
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

proc tag {{net layer x0 y0 x1 y1 {{class {{}}}} {{use {{}}}}}} {{
    box values $x0 $y0 $x1 $y1
    label $net c $layer
    if {{$class ne {{}}}} {{
        port make
        port class $class
        port use $use
    }}
}}
"""


def tcl(drawing, cell):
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
        role = f" {port[0]} {port[1]}" if port else ""
        lines.append(f"tag {net} {layer} {um(x0)} {um(y0)} {um(x1)} {um(y1)}{role}")

    lines.append("\n# OUTPUT")
    lines.append("select top cell")
    lines.append(f"writeall force {cell} {{*}}$generated")
    lines.append(f"gds write {cell}")
    lines.append(f"lef write {cell}")
    lines.append("quit -noprompt")
    return "\n".join(lines) + "\n"
