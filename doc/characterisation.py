"""Writes doc/ota_characterisation.md from a sign-off run and the runs outside it.

    signoff run signoff/ota.toml -j 8                                       (build/signoff/ota)
    signoff sim signoff/ota.toml slew noise psrr offset cmrr zout step --samples 0 \
        --at temp=-40,27,85 --at vdd=1.08,1.2,1.32 --out build/report/stretch
    signoff sim signoff/ota.toml inrange --schematic --at temp=-40,27,85 --at vdd=1.08,1.2,1.32 \
        --out build/report/inrange
    linsize hand designs/ota/sizing.toml > build/report/hand.txt
    python3 doc/characterisation.py "RUN" COMMIT
"""

import csv
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SIGNOFF = ROOT / "build/signoff/ota"
STRETCH = ROOT / "build/report/stretch"
INRANGE = ROOT / "build/report/inrange"
HAND = ROOT / "build/report/hand.txt"
CORNERS = ["tt", "ss", "ff", "sf", "fs", "ss_rc_high", "ff_rc_low", "ss_rc_low", "ff_rc_high"]
# row, unit, limit kind and value (None for a measured row), digits
ROWS = [
    ("noise", "nV/rtHz", "max", 50, 1), ("psrr", "dB", "min", 50, 1), ("slew", "V/us", "min", 3, 2),
    ("offset_systematic", "mV", None, None, 2), ("cmrr", "dB", None, None, 1),
    ("output_impedance", "kOhm", None, None, 0), ("step_gbw", "MHz", None, None, 2),
]
# Faults simulated before their entries were written: worst of each binding row over 81 points on the schematic.
FAULTS = [
    ("clean", 61.77, 6.069, 66.36, 40.52, 0.9175),
    ("cm_third", 61.77, 10.84, 22.34, 40.52, 0.9171),
    ("rz_shorted", 61.77, 5.259, 45.70, 40.52, 0.9175),
    ("stage2_half", 61.85, 5.301, 51.42, 25.11, 0.9026),
]


def values(folder):
    path = folder / "spec/values.csv"
    if not path.is_file():
        sys.exit(f"{path}: missing")
    found = {}
    with path.open(newline="") as handle:
        for entry in csv.DictReader(handle):
            found[(entry["row"], entry["where"])] = float(entry["value"])
    return found


def printed(log, name):
    # meas prints its result and print prints it again, so the copies must agree.
    found = {float(value) for value in re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log.read_text())}
    if len(found) != 1:
        sys.exit(f"{log}: {len(found)} distinct values of {name}")
    return found.pop()


def point(where):
    corner, temp, vdd = re.fullmatch(r"(\S+) temp=(\S+) vdd=(\S+)", where).groups()
    return f"{corner}, {float(temp):g} C, {float(vdd):g} V"


def misses(row, kind, limit, table):
    if kind is None:
        return []
    return [(where, value) for (name, where), value in table.items() if name == row and
            (value > limit if kind == "max" else value < limit)]


def main():
    run, commit = sys.argv[1], sys.argv[2]
    signed, swept = values(SIGNOFF), values(STRETCH)
    hand = dict(line.split(" = ") for line in HAND.read_text().splitlines() if " = " in line)
    out = ["# OTA characterisation", "",
           f"Written by `python3 doc/characterisation.py` from the runs in its docstring, on commit {commit}. The "
           f"sign-off figures come from {run}. Every figure is on the extracted netlist with R and C unless a "
           "table says otherwise.", "",
           "## Stretch and measured rows at the corners of the specification", "",
           "The stretch rows run at the nine corners at 27 C and 1.2 V, as the specification writes them, and "
           "offset sigma over 30 fixed-seed mismatch samples at tt.", "",
           "| row | limit | " + " | ".join(CORNERS) + " |", "|---|---|" + "---|" * len(CORNERS)]
    sigma = signed.get(("offset_sigma", "tt, sigma of 30 samples"))
    out.append(f"| offset_sigma (mV) | at most 3 | {sigma:.2f} |" + " |" * (len(CORNERS) - 1))
    for row, unit, kind, limit, digits in ROWS:
        limit_text = "measured" if kind is None else f"at {'most' if kind == 'max' else 'least'} {limit:g}"
        cells = [f"{signed[(row, corner)]:.{digits}f}" for corner in CORNERS]
        out.append(f"| {row} ({unit}) | {limit_text} | " + " | ".join(cells) + " |")
    missed = [(row, where, value) for row, unit, kind, limit, _ in ROWS
              for where, value in misses(row, kind, limit, {key: value for key, value in signed.items()
                                                            if key[1] in CORNERS})]
    out += ["", "Every stretch row is met at every corner." if not missed and sigma <= 3 else
            "Misses: " + "; ".join(f"{row} {value:g} at {where}" for row, where, value in missed) + ".", ""]

    out += ["## Hand figures at tt", "",
            "`linsize hand` reads the .op of the schematic at tt, 27 C and 1.2 V. Slew is set beside I5/CM, and "
            "the noise beside the lecture's white-noise formula from the .op's gm values (Two Stage Miller OTA, "
            "section Adding a series resistance).", "",
            "| figure | hand | simulated |", "|---|---|---|"]
    tt_log = SIGNOFF / "spec/slew/tt/run.log"
    rising, falling = printed(tt_log, "rising_vus"), printed(tt_log, "falling_vus")
    out.append(f"| slew (V/us) | I5/CM = {float(hand['tail_ua']):.2f} uA / {float(hand['cm_pf']):.3f} pF = "
               f"{float(hand['slew_vus']):.2f} | rising {rising:.2f}, falling {falling:.2f} (extracted) |")
    out.append(f"| noise at 100 kHz (nV/rtHz) | lecture's 8kT/3 formula {float(hand['noise_lecture_nv']):.1f} | "
               f"thermal part {float(hand['thermal_100k_nv']):.1f}, flicker part {float(hand['flicker_100k_nv']):.1f}, "
               f"total {float(hand['noise_100k_nv']):.1f} (schematic); {signed[('noise', 'tt')]:.1f} (extracted) |")
    out += ["", "Both simulated slopes lie under I5/CM, and the falling one further, because the tail loses "
            "current as the common mode of the pair falls with the step. The lecture's formula takes 2/3 for "
            "the channel noise factor, where the kit's model gives the NMOS pair 1.2 to 1.4 (doc/engine_proof.md), "
            "and leaves out flicker noise.", ""]

    out += ["## Step against open-loop crossing", "",
            "`linsize step-gbw` holds step.gbw_mhz against ac.gbw_mhz at tt, 27 C and 1.2 V (checks:step_gbw). "
            "For a loop K/(s (1 + s/p)) with the crossing at 1 rad/s and phase margin PM, p = tan(PM) and "
            "K = sqrt(1 + 1/p^2). The follower's closed loop is then K p/(s^2 + p s + K p), and ln 9 over its "
            "10% to 90% rise time, divided by the crossing, is the ratio the step bench should read: 1.0 at "
            "90 deg, 1.39 at 75 deg, 1.51 at 70 deg and 1.65 at 60 deg. Its slope near 75 deg is about 0.025 a "
            "degree, so 3 deg of difference between the loop bench's margin and the one the step sees, with the "
            "zero and third pole that the two-pole model leaves out, are held by a tolerance of 10% of the "
            "expected ratio.", ""]
    step, gbw, margin = signed[("step_gbw", "tt")], signed[("gbw", "tt temp=27 vdd=1.2")], \
        signed[("phase_margin", "tt temp=27 vdd=1.2")]
    sys.path.insert(0, str(ROOT / "src"))
    from linsize.checks import step as step_check
    verdict = step_check.judge(step, gbw, margin)
    out += [f"In this run step.gbw_mhz is {step:.3f} MHz and ac.gbw_mhz {gbw:.3f} MHz, a ratio of "
            f"{verdict['ratio']:.3f} against {verdict['expected']:.3f} at {margin:.1f} deg "
            f"({100 * verdict['error']:+.1f}%), so the check {'passes' if verdict['pass'] else 'fails'}.", ""]

    lows, highs = {}, {}
    for log in sorted((INRANGE / "spec/inrange").glob("*/run.log")):
        where = log.parent.name
        lows[where], highs[where] = printed(log, "in_low"), printed(log, "in_high")
    out += ["## Input common-mode range", "",
            "`benches/ota/inrange.sp` sweeps the follower's input in DC on the schematic. The low edge is where "
            "the tail current falls to 90% of its value at vcm, the high edge where the follower's slope falls "
            "under 0.99. The slew bench steps between 0.55 and 0.75 V, inside the range at every corner at 27 C "
            "and 1.2 V.", "",
            "| corner | " + " | ".join(f"{temp} C, {vdd} V" for temp in ("-40", "27", "85")
                                      for vdd in ("1.08", "1.2", "1.32")) + " |", "|---|" + "---|" * 9]
    for corner in CORNERS:
        cells = []
        for temp in ("-40", "27", "85"):
            for vdd in ("1.08", "1.2", "1.32"):
                key = f"{corner}_temp_{float(temp):.1f}_vdd_{vdd}"
                cells.append(f"{lows[key]:.2f} to {highs[key]:.2f}" if key in lows else "none")
        out.append(f"| {corner} | " + " | ".join(cells) + " |")
    out += ["", "Where the range does not hold 0.55 to 0.75 V, the slew step leaves it. That happens only off the "
            "stretch rows' own conditions, and at sf, -40 C, 1.08 V it is where slew and psrr miss below.", ""]

    out += ["## Stretch rows over the binding rows' temperatures and supplies", "",
            "Outside CI, every stretch and measured bench also ran at the seven locked corners and the two "
            "crossings, at -40, 27 and 85 C and 1.08, 1.2 and 1.32 V (`--samples 0`, so offset sigma is left "
            "out). The stretch rows gate nothing there; the table gives each row's worst and best and where.", "",
            "| row | limit | worst | where | best | points that miss |", "|---|---|---|---|---|---|"]
    for row, unit, kind, limit, digits in ROWS:
        found = {where: value for (name, where), value in swept.items() if name == row and "temp=" in where}
        if not found:
            sys.exit(f"{STRETCH}: no values of {row}")
        low = min(found, key=found.get)
        high = max(found, key=found.get)
        worst, best = (high, low) if kind == "max" else (low, high)
        missing = misses(row, kind, limit, {(row, where): value for where, value in found.items()})
        limit_text = "measured" if kind is None else f"at {'most' if kind == 'max' else 'least'} {limit:g}"
        count = f"{len(missing)} of {len(found)}" if kind else "no limit"
        out.append(f"| {row} ({unit}) | {limit_text} | {found[worst]:.{digits}f} | {point(worst)} | "
                   f"{found[best]:.{digits}f} | {count} |")
    for row, unit, kind, limit, _ in ROWS:
        found = {where: value for (name, where), value in swept.items() if name == row and "temp=" in where}
        missing = sorted(misses(row, kind, limit, {(row, where): value for where, value in found.items()}),
                         key=lambda pair: pair[1], reverse=kind == "max")
        if missing:
            out.append("")
            out.append(f"{row} misses at: " + "; ".join(f"{point(where)} ({value:.3f} {unit})"
                                                         for where, value in missing) + ".")
    out.append("")

    out += ["## Planted faults", "",
            "Each patch in `tests/faults/` was applied to a copy and simulated at all 81 points on the schematic "
            "before its `[[fault]]` entry was written (commit 28cc803, `signoff sim --schematic` of ac, loop, op "
            "and swing on a netlist written from the patched sizing). The table gives the worst of each binding "
            "row. tail_open changes only the layout, and lvs catches it.", "",
            "| build | gain (dB) | GBW (MHz) | phase margin (deg) | supply current (uA) | swing (V) | caught by |",
            "|---|---|---|---|---|---|---|"]
    caught = {"clean": "", "cm_third": "spec:phase_margin", "rz_shorted": "spec:phase_margin",
              "stage2_half": "spec:phase_margin"}
    for name, gain, bandwidth, margin_deg, current, swing in FAULTS:
        out.append(f"| {name} | {gain:.2f} | {bandwidth:.2f} | {margin_deg:.1f} | {current:.1f} | {swing:.3f} | "
                   f"{caught[name]} |")
    out += ["", "cm_third and rz_shorted move phase margin most. stage2_half moves supply current most (-15 uA, "
            "which passes its max row) and takes phase margin under its limit; gain barely moves, because M7 "
            "sets the stage current. In the sign-off run each of the four faults failed the check it names.", ""]
    (ROOT / "doc/ota_characterisation.md").write_text("\n".join(out))


if __name__ == "__main__":
    main()
