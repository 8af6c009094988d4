"""Writes doc/ota_headroom.md from three runs of signoff sim over the 81 points.

    signoff sim signoff/ota.toml headroom --schematic --at temp=-40,27,85 --at vdd=1.08,1.2,1.32 > build/report/headroom.txt
    signoff sim signoff/ota.toml zero --schematic --at temp=-40,27,85 --at vdd=1.08,1.2,1.32 > build/report/zero.txt
    signoff sim signoff/ota.toml loop --at temp=-40,27,85 --at vdd=1.08,1.2,1.32 > build/report/loop_extracted.txt
    python3 doc/headroom_table.py COMMIT
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build/report"
DEVICES = [f"m{index}" for index in range(1, 9)]


def read(name, bench):
    path = RUNS / f"{name}.txt"
    found = {}
    for where, figures in re.findall(rf"(?m)^{bench} (.+?): (.*)$", path.read_text()):
        found[where] = {key: float(value) for key, value in re.findall(r"(\w+)=([-\d.e+]+)", figures)}
    if len(found) != 81:
        sys.exit(f"{path}: {len(found)} points, not 81")
    return found


def main():
    commit = sys.argv[1] if len(sys.argv) > 1 else "the work tree"
    headroom, zero, loop = read("headroom", "headroom"), read("zero", "zero"), read("loop_extracted", "loop")
    out = ["# OTA headroom and nulling zero at every point", "",
           f"Written by `python3 doc/headroom_table.py` from three runs of `signoff sim` on commit {commit}, with the "
           "commands in the generator's docstring. Headroom is VDS - max(VDSAT, 4 kT/q) of the first finger of "
           "each device on the schematic, in mV. I5/I6 is the tail current against its mirror value, finger for "
           "finger. fz is 1/(2 pi CM (RZ - 1/gm8)) from the schematic's .op, set beside the loop crossing after "
           "extraction.", "",
           "| point | " + " | ".join(device.upper() for device in DEVICES) + " | I5/I6 | fz (MHz) | crossing (MHz) | fz/crossing |",
           "|---|" + "---|" * (len(DEVICES) + 4)]
    for where in headroom:
        figures = headroom[where]
        crossing = loop[where]["ugf_mhz"]
        fz = zero[where]["fz_mhz"]
        cells = [f"{1000 * figures[f'headroom_{device}']:.0f}" for device in DEVICES]
        out.append(f"| {where.replace('temp=', '').replace(' vdd=', ' C, ')} V | " + " | ".join(cells) +
                   f" | {figures['tail_ratio']:.3f} | {fz:.2f} | {crossing:.2f} | {fz / crossing:.2f} |")
    (ROOT / "doc/ota_headroom.md").write_text("\n".join(out) + "\n")


if __name__ == "__main__":
    main()
