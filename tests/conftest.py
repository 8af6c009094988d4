import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from linsize import tables  # noqa: E402

PASSIVES = {"ca": 2e-15, "dw": 0.15, "r0": 1000.0, "r_per_um": 1000.0}


def write_tables(folder, cells=None, settings=(("tt", 27.0),), kinds=tables.KINDS):
    """Tables in the format that make tables writes, or a cut's with cells, {kind: [(W, L)]} at every setting or
    {(process, kind, temperature): [(W, L)]}. Every quantity reads 1e-6."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for process, temperature in settings:
        (folder / process).mkdir(exist_ok=True)
        for kind in kinds:
            held = None if cells is None else cells.get((process, kind, temperature), cells.get(kind))
            count = len(tables.every_cell(kind)) if cells is None else len(held)
            for group, quantities in tables.GROUPS.items():
                shape = (count, 2, len(tables.BODIES[kind]), len(tables.DRAINS), len(tables.gates(group)),
                         len(quantities))
                values = np.full(shape, 1e-6, dtype=np.float32)
                if group == "dc":
                    values[..., :len(tables.CURRENTS)] = np.log(1e-6)
                if cells is None:
                    values = values.reshape((len(tables.WIDTHS), len(tables.LENGTHS[kind])) + shape[1:])
                np.save(folder / process / f"{kind}_{temperature:g}_{group}.npy", values)
    if cells is None:
        (folder / "axes.json").write_text(json.dumps(tables.axes()))
    else:
        index = {f"{process} {kind} {temperature:g}": [list(cell) for cell in cells.get((process, kind, temperature),
                                                                                        cells.get(kind))]
                 for process, temperature in settings for kind in kinds}
        (folder / tables.CUT_INDEX).write_text(json.dumps({"axes": tables.axes(), "cells": index}))
    passives = {f"{process} nom": {f"{temperature:g}": PASSIVES} for process, temperature in settings}
    (folder / "passives.json").write_text(json.dumps(passives))
    return folder


@pytest.fixture
def plain_tables():
    return write_tables
