"""Writes doc/ota_sizing.md from a run of `linsize size`, a sign-off run of its sizing, and the runs beside them.

    make size                      (build/size: report.json, the study)
    make ota views                 (build/ota/ota.gds from the written sizing)
    signoff run signoff/ota.toml -j 8                                (build/signoff/ota)
    linsize size designs/ota/sizing.toml --trials 32 --steps 60 --generations 8 --population 16 --no-guess -j 8 \
        --folder build/size_cold --output build/size_cold/sizing.toml --build build/size_cold/ota
                                   (the cold start, same seeds and budget as make size)
    linsize size designs/ota/sizing.toml --trials 32 --steps 60 --generations 24 --population 24 -j 8 \
        --folder build/size_wide --output build/size_wide/sizing.toml --build build/size_wide/ota
                                   (a wider NSGA-II front from the same start, for the stretch rows)
    python3 doc/sizing_report.py "RUN" COMMIT [REPORT]

REPORT is the report.json of the sizing run, build/size/report.json unless given.
"""

import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))
sys.path.insert(0, str(ROOT / "doc"))

import characterisation  # noqa: E402
import screen_report  # noqa: E402
from linsize import area, sizing  # noqa: E402

SIZE = ROOT / "build/size/report.json"
COLD = ROOT / "build/size_cold/report.json"
WIDE = ROOT / "build/size_wide/report.json"
SIGNOFF = ROOT / "build/signoff/ota"
GDS = ROOT / "build/ota/ota.gds"
FIRST_BOX = 1811.0      # um2, the first sizing's bounding box (doc/ota_first_sizing.md)
REPAIRED_BOX = 1961.2   # um2, the box of the sizing that stood before the optimiser (doc/area_model.md)
# The tool's sizing on the floorplan before the MiM stood over field (commit e5477f7): its header and Magic's box.
FLOORPLAN_BEFORE = (1438.2, 1459.0)
BINDING = [("dc_gain", "dB", "min", 60, 2), ("gbw", "MHz", "min", 5, 3), ("phase_margin", "deg", "min", 55, 2),
           ("supply_current", "uA", "max", 80, 2), ("output_swing", "V", "min", 0.6, 3)]
STRETCH = [("offset_sigma", "mV", "max", 3, 2), ("noise", "nV/rtHz", "max", 50, 1), ("psrr", "dB", "min", 50, 1),
           ("slew", "V/us", "min", 3, 2)]
MEASURED = [("offset_systematic", "mV", 2), ("cmrr", "dB", 1), ("output_impedance", "kOhm", 0), ("step_gbw", "MHz", 2)]
# Runs of `linsize size` that held the tail window as a constraint, with the code between commit 410228c and
# b44b4c9 (each from a clean build/size folder). In these runs a trial that failed the screen kept the violations of
# the screen points alone, so a least violation near zero is a floor, not a figure of the dominant points; the
# screen's extra unit came after. The 81-point figures were run afterwards with the batch evaluator.
TAIL_ATTEMPTS = [
    ("400 TPE trials, 10 NSGA-II generations of 24", "layout refusals not yet a constraint",
     "no feasible candidate; the least violation (tail at its edge, the rest met) is a floor from the screen"),
    ("400 TPE trials, 20 NSGA-II generations of 24", "layout refusals not yet a constraint",
     "no feasible candidate; the least violation came from a sizing that the layout writer refuses (load fingers "
     "of 1 um). With 1.5 um fingers it holds I5/I6 at 0.950 at 81 points but misses GBW (4.24 MHz) and phase "
     "margin (20.6 deg), with a model area of 10,708 um2"),
    ("400 TPE trials, 20 NSGA-II generations of 24", "layout refusals a constraint",
     "no feasible candidate; least violation I5/I6 0.978 with the rest met at the screen points"),
]


def values(folder):
    """Every value of each row, from the sign-off's values.csv, as (where, value) pairs."""
    found = {}
    for (row, where), value in characterisation.values(folder).items():
        found.setdefault(row, []).append((where, value))
    return found


def worst(entries, kind):
    pick = min if kind == "min" else max
    return pick(entries, key=lambda entry: entry[1])


def place(where):
    return characterisation.point(where) if " temp=" in where else where


def verdict(folder):
    path = folder / "report.json"
    if not path.is_file():
        sys.exit(f"{path}: missing")
    return json.loads(path.read_text()).get("verdict", "unknown")


def shown(path):
    """A path as the project names it: from its root where it lies inside, never this machine's."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else path.name


def describe(design):
    parts = []
    for device in design.devices:
        parts.append(f"{device.name} {device.fingers} x {device.wf:g}/{device.l:g}")
    capacitor, resistor = design.capacitors[0], design.resistors[0]
    cells = f"{capacitor.cells} x " if capacitor.cells > 1 else ""
    parts.append(f"CM {cells}{capacitor.w:g} x {capacitor.l:g}")
    parts.append(f"RZ l {resistor.l:g}")
    return ", ".join(parts)


def main():
    run, commit = sys.argv[1], sys.argv[2]
    source = Path(sys.argv[3]) if len(sys.argv) > 3 else SIZE
    if not source.is_file():
        sys.exit(f"{source}: missing")
    report = json.loads(source.read_text())
    signed = values(SIGNOFF)
    design = sizing.load(ROOT / "designs/ota/sizing.toml")
    model = area.Model.load(ROOT / "designs/ota/area_model.json")
    box = area.bounding_box(GDS)
    chosen, binding = report["chosen"], report["binding_only"]
    out = ["# OTA sizing by the tool", "",
           f"Written by `python3 doc/sizing_report.py` from the runs in its docstring, on commit {commit}. The "
           f"sizing is `{report['command']}` ({report['trials']} TPE trials, {report['evaluations']} evaluations "
           f"of a candidate at a point, report {shown(source)}); the sign-off figures come from {run} "
           f"(verdict "
           f"{verdict(SIGNOFF)}), on the extracted netlist with R and C.", "",
           *(["The report is that of a run of the same command, seed and budget on the working tree before commit "
              "e533143, which wrote the same sizing as make size did; make size's own report was removed by a "
              "later run.", ""] if source != SIZE else []),
           "## Area", "",
           "| sizing | model area (um2) | bounding box (um2) |", "|---|---|---|",
           f"| first sizing (doc/ota_first_sizing.md) | | {FIRST_BOX:,.0f} |",
           f"| after the repairs, before the optimiser | | {REPAIRED_BOX:,.0f} |",
           f"| the tool's sizing on the floorplan before, MiM over the sink row (commit e5477f7) | "
           f"{FLOORPLAN_BEFORE[0]:,.0f} | {FLOORPLAN_BEFORE[1]:,.0f} |",
           f"| least area under the binding rows alone | {binding['area_um2']:,.0f} | not laid out |",
           f"| the tool's sizing (committed) | {model.predict(design):,.0f} | {box:,.0f} |", "",
           f"The committed sizing: {describe(design)}.", "",
           "## Stretch rows", "",
           "The second objective sums each stretch row's shortfall against its limit (offset sigma from the kit's "
           "threshold mismatch and the .op's gm3/gm1 at tt, noise and psrr from the benches' own circuit at the "
           "nine corners, slew as the lesser of I5/CM and I7/(CL + CM)). The cost of a row is the least model "
           "area of a candidate that meets it, less the binding-only area.", "",
           "| row | search figure of the tool's sizing | least area meeting it (um2) | cost (um2) |",
           "|---|---|---|---|"]
    for name, unit, _, _, digits in STRETCH:
        figure = chosen["stretch"].get(name)
        cost = report["stretch_cost_um2"].get(name)
        least = None if cost is None else cost + binding["area_um2"]
        out.append(f"| {name} | {figure:.{digits}f} {unit} | {'none met it' if least is None else f'{least:,.0f}'} "
                   f"| {'' if cost is None else f'{cost:+,.0f}'} |")
    out += ["", f"The tool's sizing meets {', '.join(chosen['stretch_met']) or 'no stretch row'} by the search "
            "figures; the sign-off's figures follow.", ""]
    if WIDE.is_file():
        wide = json.loads(WIDE.read_text())
        generations = wide["command"].split("--generations ")[1].split()[0]
        population = wide["command"].split("--population ")[1].split()[0]
        out += [f"A wider front from the same start ({generations} NSGA-II generations of {population}, at "
                f"{wide['commit'].split(',')[0]}) chose {wide['chosen']['area_um2']:,.1f} um2, meeting "
                f"{', '.join(wide['chosen']['stretch_met']) or 'no stretch row'} by its figures (offset sigma "
                f"{wide['chosen']['stretch']['offset_sigma']:.2f} mV, slew {wide['chosen']['stretch']['slew']:.2f} "
                f"V/us on the finalists' bench), against {wide['binding_only']['area_um2']:,.1f} um2 under the "
                "binding rows alone. That run is not the committed sizing, whose command is make size's.", ""]
    out += ["## Worst extracted figure of every row", "",
            "| row | limit | worst | where |", "|---|---|---|---|"]
    for name, unit, kind, limit, digits in BINDING + STRETCH:
        if name not in signed:
            out.append(f"| {name} | {'at least' if kind == 'min' else 'at most'} {limit:g} {unit} | no figure | |")
            continue
        where, value = worst(signed[name], kind)
        out.append(f"| {name} | {'at least' if kind == 'min' else 'at most'} {limit:g} {unit} | "
                   f"{value:.{digits}f} {unit} | {place(where)} |")
    for name, unit, digits in MEASURED:
        if name in signed:
            low, high = worst(signed[name], "min"), worst(signed[name], "max")
            out.append(f"| {name} | measured | {low[1]:.{digits}f} to {high[1]:.{digits}f} {unit} | "
                       f"{place(low[0])}; {place(high[0])} |")
    out.append(f"| area | at most 5000 um2 | {box:,.0f} um2 | bounding box |")

    out += ["", "## Tail mirror", "",
            "The architecture asked for the tail current within 5% of its mirror value as a constraint. At fs, -40 C and "
            "1.08 V the pair's VGS leaves the tail sink 0.11 to 0.15 V even with the widest pair of the space in "
            "weak inversion, and a single finger of the sink at that VDS reaches 0.95 of its mirror value only at "
            "L of 4 to 8 um (a sweep at fs and -40 C: 0.93 to 0.947 at 0.15 V, 0.94 to 0.96 at 0.2 V). M7 shares "
            "the sink row's length, so such a row takes twice the area row's 5,000 um2 (one such sizing below). "
            "Three runs held the window as a constraint, all before the screen's floor was found and fixed, so "
            "their least violations are floors; no run of the fixed optimiser held it:", "",
            "| run | constraints | least violation |", "|---|---|---|"]
    for budget, constraints, found in TAIL_ATTEMPTS:
        out.append(f"| {budget} | {constraints} | {found} |")
    tail_where, tail_value = chosen["worst"]["tail_mirror"]
    out += ["", "The window is therefore a goal of the second objective (its excess over 5% is added to the stretch "
            f"shortfall), and stays listed in signoff/pending. The tool's sizing holds I5/I6 at {tail_value:.3f} "
            f"at {tail_where}, its worst dominant point.", ""]

    out += ["## Engine first guess against a cold start", ""]
    if COLD.is_file() and "candidates_to_least_area" in report:
        cold = json.loads(COLD.read_text())
        warm_count, cold_count = report["candidates_to_least_area"], cold["candidates_to_least_area"]
        out.append(f"With the same seed and budget, the run with the engine's first guess evaluated {warm_count} "
                   f"candidates before the first one within 1% of its least feasible area "
                   f"({binding['area_um2']:,.0f} um2), and the cold start (`--no-guess`, at commit "
                   f"{cold.get('commit', 'unknown')}) {cold_count} before its own "
                   f"({cold['binding_only']['area_um2']:,.0f} um2).")
    else:
        out.append("The cold start was not run to its end for this report (signoff/pending, sizer:speed_comparison).")
    out += ["", "## Notes of the run", ""] + [f"- {note}" for note in report["notes"]] + [""]
    # The table model's section comes from doc/screen_report.py and stays as it was.
    document = ROOT / "doc/ota_sizing.md"
    kept = document.read_text().partition(screen_report.HEADING) if document.is_file() else ("", "", "")
    tail = [kept[1] + kept[2].rstrip("\n"), ""] if kept[1] else []
    document.write_text("\n".join(out + tail))


if __name__ == "__main__":
    main()
