"""Nulling zero fz = 1/(2 pi CM (RZ - 1/gm8)) beside the loop crossing, after a run of zero.sp.

gm8 is finger 1's gm times the count of M8 fingers in the run's netlist, and CM is cell 1's capacitance times the
count of its equal cells there. fz is positive in the left half-plane.
"""

import math
import os
import re
import sys
from pathlib import Path

NEEDED = ("gm8_finger", "rz_ohm", "cm_farad", "ugf_mhz")


class ZeroError(RuntimeError):
    pass


def figures(folder):
    folder = Path(folder)
    log, cells = folder / "run.log", folder / "cells.spice"
    for path in (log, cells):
        if not path.is_file():
            raise ZeroError(f"{path}: missing")
    found = {}
    for name, text in re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S+)\s*$", log.read_text()):
        if name in NEEDED:
            try:
                found[name] = float(text)
            except ValueError:
                raise ZeroError(f"{log}: {name} has no number but {text!r}") from None
    missing = [name for name in NEEDED if name not in found]
    if missing:
        raise ZeroError(f"{log}: no {', '.join(missing)}")
    fingers = len(re.findall(r"(?im)^xm8_\d+\s", cells.read_text()))
    if fingers == 0:
        raise ZeroError(f"{cells}: no M8 finger")
    gm8 = found["gm8_finger"] * fingers
    cells_of_cm = len(re.findall(r"(?im)^xcm_\d+\s", cells.read_text()))
    if cells_of_cm == 0:
        raise ZeroError(f"{cells}: no CM cell")
    cm = found["cm_farad"] * cells_of_cm
    if not (gm8 > 0 and cm > 0 and found["ugf_mhz"] > 0):
        raise ZeroError(f"{log}: gm8, CM and the crossing must be positive")
    spread = found["rz_ohm"] - 1 / gm8
    fz = math.inf if spread == 0 else 1 / (2 * math.pi * cm * spread) / 1e6
    return {"gm8_ms": gm8 * 1e3, "fz_mhz": fz, "zero_ratio": fz / found["ugf_mhz"]}


def main():
    try:
        values = figures(os.environ.get("SIGNOFF_DIR", "."))
    except ZeroError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
