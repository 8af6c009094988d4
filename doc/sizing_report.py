"""Writes doc/ota_sizing.md from a run of `linsize size`, a sign-off run of its sizing, and the runs beside them.

    make size                      (build/size/report.json, and designs/ota/sizing.toml)
    make ota                       (build/ota/ota.gds from the written sizing)
    signoff run signoff/ota.toml -j 8                                (build/signoff/ota)
    linsize size designs/ota/sizing.toml --no-guess -j 8 --folder build/size_cold \
        --output build/size_cold/sizing.toml --build build/size_cold/ota
                                   (the random start, same seed and budget as make size)
    make bench > build/bench.txt   (the printed lines of linsize bench)
    python3 doc/families.py report (doc/ota_families.json and doc/ota_families/area_gbw.svg)
    python3 doc/sizing_report.py "RUN" COMMIT [--root FOLDER] [--output FILE]

RUN names the sign-off run in the text, and COMMIT is the commit that the document is written on. Every input,
doc/ota_sizing.md among them, is read under FOLDER, the repository unless given. The document goes to FILE,
FOLDER/doc/ota_sizing.md unless given, and keeps the table model's section (doc/screen_report.py) of the one it
replaces. A missing input or section stops the script before anything is written.
"""

import argparse
import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))
sys.path.insert(0, str(ROOT / "doc"))

import characterisation  # noqa: E402
import families  # noqa: E402
import screen_report  # noqa: E402
from linsize import area, sizing  # noqa: E402

SIZE = "build/size/report.json"
COLD = "build/size_cold/report.json"
SIGNOFF = "build/signoff/ota"
GDS = "build/ota/ota.gds"
BENCH = "build/bench.txt"
FAMILIES = "doc/ota_families.json"
FAMILY_FIGURE = "doc/ota_families/area_gbw.svg"
DOCUMENT = "doc/ota_sizing.md"
SIZING = "designs/ota/sizing.toml"
# The sizing committed before the run of this report: its commit, model area and Magic's box (um2)
COMMITTED_BEFORE = ("29eba07", 1335.7, 1334.0)
# What each stage of linsize.search runs, by its name in the report's counts
STAGES = {"global": "differential evolution from the guess and seeded draws",
          "polish": "trust regions from the kept candidates and the guess",
          "tpe": "TPE trials on the guess's dominant points",
          "refinement": "trust regions raced for a few steps, then the best alone",
          "front": "NSGA-II for the stretch rows",
          "finalists": "the finalists at every point, with the slew bench"}
COUNTS = ("table_candidates", "table_points", "ngspice_candidates", "ngspice_points", "seconds")
BINDING = [("dc_gain", "dB", "min", 60, 2), ("gbw", "MHz", "min", 5, 3), ("phase_margin", "deg", "min", 55, 2),
           ("supply_current", "uA", "max", 80, 2), ("output_swing", "V", "min", 0.6, 3)]
STRETCH = [("offset_sigma", "mV", "max", 3, 2), ("noise", "nV/rtHz", "max", 50, 1), ("psrr", "dB", "min", 50, 1),
           ("slew", "V/us", "min", 3, 2)]
MEASURED = [("offset_systematic", "mV", 2), ("cmrr", "dB", 1), ("output_impedance", "kOhm", 0), ("step_gbw", "MHz", 2)]
# The circuit that a row's figure depends on, after its limit
CIRCUIT = {"output_swing": "in the inverting gain of -1 with 100 kOhm input and feedback resistors"}
SWING_NOTE = ("With 10 kOhm resistors the swing fails the row at low supply and 85 C, because M7 must carry their "
              "current.")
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


class ReportError(Exception):
    pass


# INPUTS
def need(root, name, what):
    path = Path(root) / name
    if not path.exists():
        raise ReportError(f"{name}: missing ({what})")
    return path


def read_json(root, name, what):
    try:
        return json.loads(need(root, name, what).read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ReportError(f"{name}: garbled ({what}): {error}") from None


def field(record, key, source):
    if not isinstance(record, dict) or key not in record:
        raise ReportError(f"{source}: no '{key}'")
    return record[key]


def bench_rates(text, source=BENCH):
    """The batch evaluator's evaluations a core-second and the search's table-model candidate-points a core-second
    from the printed lines of linsize bench, each with its line."""
    found = {}
    patterns = {"line of the batch evaluator's rate": r"\d+ evaluations \(.*\): batch evaluator (\S+) a core-second",
                "line starting \"search's table-model candidates\"":
                    r"search's table-model candidates .*: (\S+) candidate-points a core-second"}
    for line in text.splitlines():
        for name, pattern in patterns.items():
            match = re.match(pattern, line.strip())
            if match:
                found[name] = (float(match.group(1)), line.strip())
    missing = [name for name in patterns if name not in found]
    if missing:
        raise ReportError(f"{source}: no {' and no '.join(missing)} (linsize bench)")
    return tuple(found[name] for name in patterns)


def signed_values(root):
    """Every value of each row, from the sign-off's values.csv, as (where, value) pairs."""
    folder = need(root, SIGNOFF, "signoff run signoff/ota.toml -j 8")
    need(root, f"{SIGNOFF}/spec/values.csv", "the sign-off's values")
    found = {}
    for (row, where), value in characterisation.values(folder).items():
        found.setdefault(row, []).append((where, value))
    return found


def verdict(root):
    return field(read_json(root, f"{SIGNOFF}/report.json", "the sign-off's report"), "verdict",
                 f"{SIGNOFF}/report.json")


def magic_box(root):
    try:
        return area.bounding_box(need(root, GDS, "make ota"))
    except area.AreaError as error:
        raise ReportError(str(error)) from None


def run_sizing(root, report):
    """The sizing that the run wrote, refused where its header names another run."""
    path = need(root, SIZING, "make size")
    first = (path.read_text().splitlines() or [""])[0]
    written = f"`{field(report, 'command', SIZE)}` at {field(report, 'commit', SIZE)}"
    if written not in first:
        raise ReportError(f"{SIZING}: not written by the run of {SIZE} ({written})")
    return sizing.load(path)


def kept_section(text, source=DOCUMENT):
    """The table model's section, from its heading to the end."""
    if screen_report.HEADING not in text:
        raise ReportError(f"{source}: no section '{screen_report.HEADING}' (python3 doc/screen_report.py)")
    return screen_report.HEADING + text.split(screen_report.HEADING, 1)[1].rstrip("\n")


# FORMATTING
def worst(entries, kind):
    pick = min if kind == "min" else max
    return pick(entries, key=lambda entry: entry[1])


def place(where):
    return characterisation.point(where) if " temp=" in where else where


def describe(design):
    parts = [f"{device.name} {device.fingers} x {device.wf:g}/{device.l:g}" for device in design.devices]
    capacitor, resistor = design.capacitors[0], design.resistors[0]
    cells = f"{capacitor.cells} x " if capacitor.cells > 1 else ""
    parts.append(f"CM {cells}{capacitor.w:g} x {capacitor.l:g}")
    parts.append(f"RZ l {resistor.l:g}")
    return ", ".join(parts)


def runs_on(entry):
    places = [name for name, key in (("table model", "table_candidates"), ("ngspice", "ngspice_candidates"))
              if entry[key]]
    return " and ".join(places) or "nothing counted"


def core_seconds(entry, batch_rate, table_rate):
    """The core-seconds that a stage's candidate-points take at the bench's rates."""
    return entry["ngspice_points"] / batch_rate + entry["table_points"] / table_rate


# SECTIONS
def stage_totals(counts, source=SIZE):
    totals = dict.fromkeys(COUNTS, 0)
    for stage, entry in counts.items():
        if stage not in STAGES:
            raise ReportError(f"{source}: stage '{stage}' is not one that doc/sizing_report.py describes")
        for key in COUNTS:
            totals[key] += field(entry, key, f"{source}, stage {stage}")
    return totals


def stage_table(counts, batch_rate, table_rate, source=SIZE):
    """One row a stage of the run's counts, in the run's order, and a row of their sums."""
    totals = stage_totals(counts, source)
    out = ["| stage | search | runs on | table-model candidates | table-model candidate-points | ngspice candidates "
           "| ngspice candidate-points | seconds | core-seconds at the bench's rates |",
           "|---|---|---|---|---|---|---|---|---|"]
    for stage, entry in list(counts.items()) + [("all", totals)]:
        out.append(f"| {stage} | {STAGES.get(stage, '')} | {runs_on(entry) if stage != 'all' else ''} | "
                   f"{entry['table_candidates']:,} | {entry['table_points']:,} | {entry['ngspice_candidates']:,} | "
                   f"{entry['ngspice_points']:,} | {entry['seconds']:,.1f} | "
                   f"{core_seconds(entry, batch_rate, table_rate):,.0f} |")
    return out


def stages_section(report, bench_text):
    counts = field(report, "counts", SIZE)
    (batch_rate, batch_line), (table_rate, table_line) = bench_rates(bench_text)
    totals = stage_totals(counts)
    seconds, jobs = field(report, "seconds", SIZE), field(report, "jobs", SIZE)
    table_time = totals["table_points"] / table_rate
    ngspice_time = totals["ngspice_points"] / batch_rate
    out = ["## Search stages", "",
           "The search runs a global stage on the table model at every point, polishes its kept candidates and the "
           "engine's guess by trust regions on the table model, refines the best of those by trust regions in "
           "ngspice, runs NSGA-II on the table model for the stretch rows, and takes the finalists to ngspice. Each "
           "stage's counts come from the run's report.", "",
           *stage_table(counts, batch_rate, table_rate), ""]
    if (totals["table_candidates"], totals["ngspice_candidates"]) != (report.get("table_candidates"),
                                                                     report.get("candidates")):
        out += [f"The run counted {report.get('table_candidates')} table-model candidates and "
                f"{report.get('candidates')} in ngspice in all, against the stages' sums above.", ""]
    out += [f"The rates are those of `make bench` ({BENCH}):", "", f"- {batch_line}", f"- {table_line}", "",
            f"At {batch_rate:.3g} evaluations a core-second in ngspice and {table_rate:.4g} candidate-points a "
            f"core-second on the table model, the counts take {table_time + ngspice_time:,.0f} core-seconds "
            f"({table_time:,.0f} on the table model, {ngspice_time:,.0f} in ngspice). The run took {seconds:,.0f} s "
            f"on {jobs} jobs, or {seconds * jobs:,.0f} core-seconds. The trust regions' searches of the area model "
            "are not counted as candidate-points, and they take the rest of the time.", ""]
    return out


def area_section(report, box, design):
    chosen, binding = field(report, "chosen", SIZE), field(report, "binding_only", SIZE)
    commit, model_before, box_before = COMMITTED_BEFORE
    out = ["## Area", "",
           "| sizing | model area (um2) | bounding box (um2) |", "|---|---|---|",
           f"| committed before this run (commit {commit}) | {model_before:,.1f} | {box_before:,.0f} |"]
    if field(binding, "params", SIZE) == field(chosen, "params", SIZE):
        out.append(f"| least area under the binding rows alone, chosen by the run ({SIZING}) | "
                   f"{chosen['area_um2']:,.1f} | {box:,.0f} |")
    else:
        out += [f"| least area under the binding rows alone | {binding['area_um2']:,.1f} | not laid out |",
                f"| chosen by the run ({SIZING}) | {chosen['area_um2']:,.1f} | {box:,.0f} |"]
    return out + ["", f"The chosen sizing: {describe(design)}.", ""]


def stretch_section(report):
    chosen, binding = field(report, "chosen", SIZE), field(report, "binding_only", SIZE)
    costs = field(report, "stretch_cost_um2", SIZE)
    out = ["## Stretch rows", "",
           "The second objective sums each stretch row's shortfall against its limit (offset sigma from the kit's "
           "threshold mismatch and the .op's gm3/gm1 at tt, noise and psrr from the benches' own circuit at the "
           "nine corners, slew as the lesser of I5/CM and I7/(CL + CM) until the finalists, whose slew comes from "
           "the slew bench's transient). The cost of a row is the least model area of a candidate that meets it, "
           "less the binding-only area.", "",
           "| row | search figure of the chosen sizing | least area meeting it (um2) | cost (um2) |",
           "|---|---|---|---|"]
    for name, unit, _, _, digits in STRETCH:
        figure = field(chosen["stretch"], name, f"{SIZE}, chosen stretch")
        cost = field(costs, name, f"{SIZE}, stretch_cost_um2")
        least = "none met it" if cost is None else f"{cost + binding['area_um2']:,.0f}"
        out.append(f"| {name} | {figure:.{digits}f} {unit} | {least} | {'' if cost is None else f'{cost:+,.0f}'} |")
    met = field(chosen, "stretch_met", SIZE)
    out += ["", f"The chosen sizing meets {', '.join(met) or 'no stretch row'} by the search figures, and the "
            "sign-off's figures follow.", ""]
    return out


def worst_section(signed, box):
    out = ["## Worst extracted figure of every row", "", "| row | limit | worst | where |", "|---|---|---|---|"]
    for name, unit, kind, limit, digits in BINDING + STRETCH:
        bound = f"{'at least' if kind == 'min' else 'at most'} {limit:g} {unit} {CIRCUIT.get(name, '')}".rstrip()
        if name not in signed:
            out.append(f"| {name} | {bound} | no figure | |")
            continue
        where, value = worst(signed[name], kind)
        out.append(f"| {name} | {bound} | {value:.{digits}f} {unit} | {place(where)} |")
    for name, unit, digits in MEASURED:
        if name in signed:
            low, high = worst(signed[name], "min"), worst(signed[name], "max")
            out.append(f"| {name} | measured | {low[1]:.{digits}f} to {high[1]:.{digits}f} {unit} | "
                       f"{place(low[0])}; {place(high[0])} |")
    out += [f"| area | at most 5000 um2 | {box:,.0f} um2 | bounding box |", "", SWING_NOTE, ""]
    return out


def speed_ratios(guess, cold):
    """The random start's counts over the guess's."""
    ratios = {}
    for key in ("candidates_to_first_feasible", "candidates_to_least_area", "table_candidates"):
        ours, theirs = field(guess, key, SIZE), field(cold, key, COLD)
        if not ours or theirs is None:
            raise ReportError(f"{SIZE if not ours else COLD}: no count in '{key}'")
        ratios[key] = theirs / ours
    return ratios


def speed_section(guess, cold):
    command, random_command = field(guess, "command", SIZE), field(cold, "command", COLD)
    if " --no-guess" not in random_command or random_command.replace(" --no-guess", "") != command:
        raise ReportError(f"{COLD}: not the random start of the run of {SIZE} ({random_command})")
    ratios = speed_ratios(guess, cold)
    out = ["## Speed comparison", "",
           f"The random start is the same command with `--no-guess`, at {field(cold, 'commit', COLD)}. The counts to "
           "the first feasible design and to the first within 1% of a run's own least area are of candidates run "
           "in ngspice.", "",
           "| start | report | to the first feasible | to within 1% of its least area | its least area (um2) | "
           "table-model candidates |", "|---|---|---|---|---|---|"]
    for name, source, record in (("engine's first guess", SIZE, guess), ("random draws", COLD, cold)):
        out.append(f"| {name} | {source} | {record['candidates_to_first_feasible']} | "
                   f"{record['candidates_to_least_area']} | "
                   f"{field(field(record, 'binding_only', source), 'area_um2', source):,.1f} | "
                   f"{record['table_candidates']:,} |")
    out += [f"| random draws over the guess | | {ratios['candidates_to_first_feasible']:.2f} | "
            f"{ratios['candidates_to_least_area']:.2f} | | {ratios['table_candidates']:.2f} |", ""]
    return out


def families_section(data):
    text = families.markdown(data).rstrip("\n").splitlines()
    if text and text[0].startswith("## "):
        text = text[1:]
    return ["## Families of own specifications", *text, "",
            f"![Binding-only model area against the GBW limit]({Path(FAMILY_FIGURE).relative_to('doc')})", "",
            f"Binding-only model area of each sized member of the gbw axis against its GBW limit, drawn by "
            f"`python3 doc/families.py report` from {FAMILIES}.", ""]


def tail_section(chosen):
    out = ["## Tail mirror", "",
           "The architecture asked for the tail current within 5% of its mirror value as a constraint. At fs, -40 C "
           "and 1.08 V the pair's VGS leaves the tail sink 0.11 to 0.15 V even with the widest pair of the space in "
           "weak inversion, and a single finger of the sink at that VDS reaches 0.95 of its mirror value only at "
           "L of 4 to 8 um (a sweep at fs and -40 C: 0.93 to 0.947 at 0.15 V, 0.94 to 0.96 at 0.2 V). M7 shares "
           "the sink row's length, so such a row takes twice the area row's 5,000 um2 (one such sizing below). "
           "Three runs held the window as a constraint, all before the screen's floor was found and fixed, so "
           "their least violations are floors; no run of the fixed optimiser held it:", "",
           "| run | constraints | least violation |", "|---|---|---|"]
    for budget, constraints, found in TAIL_ATTEMPTS:
        out.append(f"| {budget} | {constraints} | {found} |")
    tail_where, tail_value = field(field(chosen, "worst", SIZE), "tail_mirror", f"{SIZE}, chosen worst")
    out += ["", "The window is therefore a goal of the second objective (its excess over 5% is added to the stretch "
            f"shortfall), and stays listed in signoff/pending. The chosen sizing holds I5/I6 at {tail_value:.3f} "
            f"at {tail_where}, its worst dominant point.", ""]
    return out


# DOCUMENT
def document(run, commit, root=ROOT):
    """The whole text, every input read before any of it is composed."""
    report = read_json(root, SIZE, "make size")
    cold = read_json(root, COLD, "the random start in the docstring")
    bench_text = need(root, BENCH, "make bench > build/bench.txt").read_text()
    family_data = read_json(root, FAMILIES, "python3 doc/families.py report")
    need(root, FAMILY_FIGURE, "python3 doc/families.py report")
    kept = kept_section(need(root, DOCUMENT, "the table model's section").read_text())
    signed, box, design = signed_values(root), magic_box(root), run_sizing(root, report)
    sections = (area_section(report, box, design) + stages_section(report, bench_text) + stretch_section(report)
                + worst_section(signed, box) + speed_section(report, cold) + families_section(family_data)
                + tail_section(field(report, "chosen", SIZE))
                + ["## Notes of the run", ""] + [f"- {note}" for note in field(report, "notes", SIZE)] + [""])
    totals = stage_totals(report["counts"])
    opening = ["# OTA sizing by the tool", "",
               f"Written by `python3 doc/sizing_report.py` from the runs in its docstring, on commit {commit}. The "
               f"sizing is `{report['command']}` at {report['commit']} ({SIZE}), which ran "
               f"{totals['table_candidates']:,} candidates on the table model at {totals['table_points']:,} "
               f"candidate-points and {totals['ngspice_candidates']:,} in ngspice at {totals['ngspice_points']:,}, "
               f"in {report['seconds']:,.0f} s on {report['jobs']} jobs. The random start is `{cold['command']}` "
               f"({COLD}). The sign-off figures come from {run} (verdict {verdict(root)}), on the extracted netlist "
               f"with R and C, the box from Magic's layout of the chosen sizing ({GDS}), the rates from `make bench` "
               f"({BENCH}) and the families from `python3 doc/families.py report` ({FAMILIES}).", ""]
    return "\n".join(opening + sections + [kept, ""])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="doc/sizing_report.py")
    parser.add_argument("run", help="the sign-off run, as the text names it")
    parser.add_argument("commit", help="the commit that the document is written on")
    parser.add_argument("--root", type=Path, default=ROOT, help="the folder that every input is read under")
    parser.add_argument("--output", type=Path, help=f"default ROOT/{DOCUMENT}")
    arguments = parser.parse_args(argv)
    try:
        text = document(arguments.run, arguments.commit, arguments.root)
    except ReportError as error:
        sys.exit(f"sizing_report.py: {error}")
    output = arguments.output or arguments.root / DOCUMENT
    output.write_text(text)
    print(output)


if __name__ == "__main__":
    main()
