"""Renders a built GDS to a PNG in the kit's KLayout layer colours, for doc/ota_layout.md.

Usage: render_layout.py GDS PNG [WIDTH]
"""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay


def render(gds, png, width=1000):
    gds = Path(gds)
    if not gds.is_file():
        raise SystemExit(f"{gds}: no layout")
    colours = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not colours.is_file():
        raise SystemExit(f"{colours}: no layer properties")
    layout = db.Layout()
    layout.read(str(gds))
    box = layout.top_cell().dbbox()
    height = max(100, round(width * box.height() / box.width()))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(colours))
    view.max_hier()
    view.zoom_box(box.enlarged(0.5, 0.5))
    view.save_image(str(png), width, height)
    print(f"{png}: {box.width():.2f} x {box.height():.2f} um, {width} x {height} pixels")


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        raise SystemExit(__doc__.strip())
    render(sys.argv[1], sys.argv[2], *(int(value) for value in sys.argv[3:]))
