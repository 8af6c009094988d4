"""Measures how much of the OTA's bounding box its device cells cover, for doc/ota_layout.md.

Usage: utilisation.py GDS...
"""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))

from linsize.checks import layout as checks  # noqa: E402


class UtilisationError(Exception):
    pass


def load(path):
    try:
        return checks.load(path)
    except checks.CheckError as error:
        raise UtilisationError(str(error)) from None


def device_boxes(layout, top):
    boxes = db.Region()
    for instance in top.each_inst():
        child = layout.cell(instance.cell_index).bbox()
        # An arrayed instance must be counted once for each of its elements.
        for transformation in instance.cell_inst.each_cplx_trans():
            boxes.insert(child.transformed(transformation))
    return boxes


def measure(path):
    layout, top = load(path)
    boxes = device_boxes(layout, top)
    if boxes.is_empty():
        raise UtilisationError(f"{path}: no device cells under {top.name}")
    box = top.dbbox()
    area = box.width() * box.height()
    union = boxes.merged().area() * layout.dbu ** 2
    return {"width": box.width(), "height": box.height(), "box": area, "union": union, "utilisation": union / area}


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit(__doc__.strip())
    try:
        for path in sys.argv[1:]:
            found = measure(path)
            print(f"{path}: {found['width']:.2f} x {found['height']:.2f} um, box {found['box']:.2f} um2, "
                  f"devices {found['union']:.2f} um2, utilisation {found['utilisation']:.2f}")
    except UtilisationError as error:
        sys.exit(str(error))
