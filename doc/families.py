"""Sizes the OTA for every member of the specification families of tests/cases/families.toml and compares them.

    python3 doc/families.py size [-j J] [NAME ...] [-- EXTRA OPTIONS]
        linsize size designs/ota/sizing.toml --config CONFIG --output build/families/NAME/sizing.toml \
            --folder build/families/NAME --build build/families/NAME/ota -j J --quiet [EXTRA OPTIONS]
                                   (each member in turn, the locked one once; its exit code in
                                    build/families/NAME/run.json, its output in build/families/NAME/size.log)
    python3 doc/families.py cross [-j J]
                                   (the stricter member's binding-only sizing of each adjacent pair of an axis under
                                    the looser member's specification at every point, in ngspice;
                                    build/families/cross/AXIS/STRICTER_LOOSER.json)
    python3 doc/families.py report [--partial]
                                   (doc/ota_families.json and doc/ota_families/area_gbw.svg)
    python3 doc/families.py markdown
                                   (prints the section for a document from doc/ota_families.json)

J is 2 unless given. A member's folder is removed before its run, so that nothing of an earlier run (a TPE study
where --trials is given) carries over. The report refuses a member that was never run unless --partial is given, and
then lists it under "not_run".
"""

import argparse
import json
import math
import os
import shlex
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from linsize import problem, proof  # noqa: E402

INDEX = ROOT / "tests/cases/families.toml"
TEMPLATE = "designs/ota/sizing.toml"
FOLDER = ROOT / "build/families"
REPORT = ROOT / "doc/ota_families.json"
FIGURE = ROOT / "doc/ota_families/area_gbw.svg"
# Worst binding figures of the Markdown table: row, heading, unit, digits
BINDING = [("dc_gain", "gain", "dB", 2), ("gbw", "GBW", "MHz", 3), ("phase_margin", "phase margin", "deg", 2),
           ("supply_current", "supply current", "uA", 2), ("output_swing", "swing", "V", 3)]


class FamilyError(Exception):
    pass


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def finite(value):
    """A float for JSON: None where it is infinite or not a number."""
    return value if isinstance(value, (int, float)) and math.isfinite(value) else None


# INDEX
def load_axes(path=INDEX):
    try:
        return tomllib.loads(Path(path).read_text())["axis"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise FamilyError(f"{shown(path)}: no [[axis]] tables to read ({error})") from None


def direction(axis):
    """How an axis's own row changes: a heavier load, or a higher min or a lower max the stricter the member."""
    if axis["row"] == "cload":
        return "load"
    limits = [member["limit"] for member in axis["members"]]
    return "max" if limits[0] < limits[-1] else "min"


def change(axis, member):
    if member["name"] == "locked":
        return "none, the locked table"
    if direction(axis) == "load":
        return f"cload {member['limit']:g} {axis['unit']} at every corner"
    bound = "at most" if direction(axis) == "max" else "at least"
    return f"{axis['row']} {bound} {member['limit']:g} {axis['unit']}"


def members_of(axes):
    """Every distinct member by name, in the index's order, with the axes it stands on."""
    found = {}
    for axis in axes:
        for member in axis["members"]:
            entry = found.setdefault(member["name"], {"name": member["name"], "config": member["config"],
                                                      "axes": [], "limit": {}, "unit": {}, "change": None})
            if entry["config"] != member["config"]:
                raise FamilyError(f"member {member['name']} names both {entry['config']} and {member['config']}")
            entry["axes"].append(axis["name"])
            entry["limit"][axis["name"]] = member["limit"]
            entry["unit"][axis["name"]] = axis["unit"]
            entry["change"] = entry["change"] or change(axis, member)
    configs = {}
    for entry in found.values():
        if configs.setdefault(entry["config"], entry["name"]) != entry["name"]:
            raise FamilyError(f"{entry['config']} is both {configs[entry['config']]} and {entry['name']}")
    return found


def pairs_of(axes):
    """(axis, stricter, looser) of every adjacent pair of members along each axis."""
    return [(axis["name"], stricter["name"], looser["name"]) for axis in axes
            for stricter, looser in zip(axis["members"], axis["members"][1:])]


# RAW FILES
def read_json(path, what):
    if not path.is_file():
        raise FamilyError(f"{shown(path)}: missing ({what})")
    try:
        return json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise FamilyError(f"{shown(path)}: garbled ({what}): {error}") from None


def outcome(folder, name):
    """A member's last run as (status, run.json, report.json or infeasible.json), or None where it was never run.
    A crash, or a file that the exit code promises and that is missing or garbled, raises."""
    run_path = folder / name / "run.json"
    if not run_path.exists():
        return None
    run = read_json(run_path, f"the size run of {name}")
    code = run.get("exit") if isinstance(run, dict) else None
    log = shown(folder / name / "size.log")
    if code == 0:
        return "sized", run, read_json(folder / name / "report.json", f"{name} exited 0; see {log}")
    if code == 1:
        return "infeasible", run, read_json(folder / name / "infeasible.json",
                                            f"{name} exited 1 without it, an error rather than an infeasible run; "
                                            f"see {log}")
    raise FamilyError(f"{name}: linsize size exited {code}, a crash; see {log}")


def cross_path(folder, axis, stricter, looser):
    return folder / "cross" / axis / f"{stricter}_{looser}.json"


# SIZE
def size(names, jobs, extra, folder=FOLDER, axes=None):
    members = members_of(axes or load_axes())
    unknown = [name for name in names if name not in members]
    if unknown:
        raise FamilyError(f"no member named {', '.join(unknown)}; the index has {', '.join(members)}")
    environment = dict(os.environ, PYTHONPATH=os.pathsep.join(
        [str(ROOT / "src")] + ([os.environ["PYTHONPATH"]] if os.environ.get("PYTHONPATH") else [])))
    crashed = []
    for name in names or list(members):
        member = members[name]
        target = folder / name
        shutil.rmtree(target, ignore_errors=True)
        target.mkdir(parents=True)
        where = shown(target)
        arguments = ["linsize", "size", TEMPLATE, "--config", member["config"], "--output", f"{where}/sizing.toml",
                     "--folder", where, "--build", f"{where}/ota", "-j", str(jobs), "--quiet", *extra]
        revision = proof.revision()
        print(f"{name}: {shlex.join(arguments)}", flush=True)
        started = time.monotonic()
        with open(target / "size.log", "w") as log:
            code = subprocess.run([sys.executable, "-m", "linsize.cli", *arguments[1:]], cwd=ROOT, env=environment,
                                  stdout=log, stderr=subprocess.STDOUT).returncode
        seconds = time.monotonic() - started
        (target / "run.json").write_text(json.dumps(
            {"name": name, "config": member["config"], "command": shlex.join(arguments), "exit": code,
             "seconds": seconds, "revision": revision}, indent=1) + "\n")
        try:
            status = outcome(folder, name)[0]
        except FamilyError as error:
            crashed.append(str(error))
            status = "crashed"
        print(f"{name}: exit {code}, {status}, {seconds:.0f} s", flush=True)
    if crashed:
        raise FamilyError("crashed runs:\n  " + "\n  ".join(crashed))


# CROSS
def cross(jobs, folder=FOLDER, axes=None):
    axes = axes or load_axes()
    members = members_of(axes)
    for axis, stricter, looser in pairs_of(axes):
        found = {name: outcome(folder, name) for name in (stricter, looser)}
        if any(entry is None or entry[0] != "sized" for entry in found.values()):
            states = ", ".join(f"{name} {'not run' if entry is None else entry[0]}" for name, entry in found.items())
            print(f"{axis}: {stricter} under {looser} not run ({states})")
            continue
        params = found[stricter][2]["binding_only"]["params"]
        config = members[looser]["config"]
        started = time.monotonic()
        judged = problem.Problem(ROOT / TEMPLATE, ROOT / config, ROOT / "designs/ota/area_model.json",
                                 folder / "cross" / axis / f"{stricter}_{looser}", jobs,
                                 table_folder=ROOT / "build/tables")
        try:
            points = judged.all_points()
            result = judged.evaluate([params], points)[0]
        finally:
            judged.close()
        worst = problem.worst_figures(judged.rows, result.figures, points) if result.figures else {}
        record = {"axis": axis, "stricter": stricter, "looser": looser, "config": config, "params": params,
                  "feasible": result.feasible, "area_um2": finite(result.area),
                  "constraints": {name: finite(value) for name, value in result.constraints.items()},
                  "worst": {name: [str(point), finite(value)] for name, (point, value) in worst.items()},
                  "reasons": [str(reason) for reason in result.reasons], "points": len(points),
                  "evaluations": judged.evaluations, "seconds": time.monotonic() - started,
                  "revision": proof.revision()}
        path = cross_path(folder, axis, stricter, looser)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(record, indent=1) + "\n")
        print(f"{axis}: {stricter} under {looser}: {'feasible' if result.feasible else 'infeasible'}, "
              f"{result.area:.1f} um2; {shown(path)}")


# REPORT
def member_entry(member, found, folder):
    status, run, record = found
    entry = dict(member, status=status, exit=run["exit"], run_command=run.get("command"))
    source = folder / member["name"] / ("report.json" if status == "sized" else "infeasible.json")
    try:
        if status == "sized":
            binding = record["binding_only"]
            entry.update(
                area_um2={"binding_only": float(binding["area_um2"]), "chosen": float(record["chosen"]["area_um2"])},
                params=binding["params"],
                worst={name: {"point": point, "value": value} for name, (point, value) in binding["worst"].items()},
                stretch_met=record["chosen"]["stretch_met"], seconds=record["seconds"],
                candidates=record["candidates"], evaluations=record["evaluations"], command=record["command"],
                commit=record["commit"])
        else:
            entry.update(least_violation=record["least_violation"], message=record["message"],
                         seconds=run["seconds"], candidates=record["candidates"], evaluations=record["evaluations"],
                         command=record["command"], commit=run["revision"])
    except (KeyError, TypeError, ValueError) as error:
        raise FamilyError(f"{shown(source)}: lacks or garbles {error}") from None
    return entry


def judge(axis, names, stricter, looser, crossed):
    """A pair's entry from its members' entries, None where never run. The rule breaks where the stricter member's
    binding-only sizing meets the looser specification with less model area than the looser run's own
    binding-only sizing."""
    areas = {name: entry["area_um2"]["binding_only"] if entry and entry["status"] == "sized" else None
             for name, entry in (("stricter", stricter), ("looser", looser))}
    entry = {"axis": axis, "stricter": names[0], "looser": names[1], "area_um2": areas,
             "feasible_under_looser": None, "area_under_looser": None, "judged": False, "breaks": False, "note": None}
    if stricter is None or looser is None:
        entry["note"] = "not run: " + ", ".join(name for name, found in zip(names, (stricter, looser))
                                                 if found is None)
    elif stricter["status"] != "sized":
        entry["note"] = "the stricter member is infeasible, so there is no design to carry over"
    elif looser["status"] != "sized":
        entry["note"] = "the looser member is infeasible although the stricter one was sized"
    else:
        try:
            feasible, area_there = crossed["feasible"], crossed["area_um2"]
            if not isinstance(feasible, bool) or (feasible and not isinstance(area_there, (int, float))):
                raise ValueError("'feasible' or 'area_um2'")
            carried = crossed["params"]
        except (KeyError, TypeError, ValueError) as error:
            raise FamilyError(f"the cross run of {names[0]} under {names[1]} lacks or garbles "
                              f"{error}") from None
        if carried != stricter["params"]:
            raise FamilyError(f"the cross run of {names[0]} under {names[1]} carried other params than "
                              f"{names[0]}'s last run: run python3 doc/families.py cross again")
        entry.update(feasible_under_looser=feasible, area_under_looser=area_there, judged=True,
                     breaks=feasible and area_there < areas["looser"])
    return entry


def collect(folder=FOLDER, axes=None, partial=False):
    """The report's data from the raw files under folder."""
    axes = axes or load_axes()
    found = {name: outcome(folder, name) for name in members_of(axes)}
    missing = [name for name, entry in found.items() if entry is None]
    if missing and not partial:
        raise FamilyError(f"never run: {', '.join(missing)}; run python3 doc/families.py size {' '.join(missing)}, "
                          "or give --partial")
    entries = {name: member_entry(member, found[name], folder) for name, member in members_of(axes).items()
               if found[name] is not None}
    pairs = []
    for axis, stricter, looser in pairs_of(axes):
        both = [entries.get(stricter), entries.get(looser)]
        crossed = None
        if all(entry and entry["status"] == "sized" for entry in both):
            crossed = read_json(cross_path(folder, axis, stricter, looser),
                                "both members were sized: run python3 doc/families.py cross")
        pairs.append(judge(axis, (stricter, looser), *both, crossed))
    return {"members": list(entries.values()), "pairs": pairs, "not_run": missing}


def write_report(data, path=REPORT):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1) + "\n")
    return path


# FIGURE
def ticks(high, count=5):
    """Round tick values from zero to at least high."""
    span = high if high > 0 else 1.0
    scale = 10 ** math.floor(math.log10(span / count))
    step = next(factor * scale for factor in (1, 2, 2.5, 5, 10) if factor * scale * count >= span)
    return [round(index * step, 10) for index in range(math.ceil(span / step - 1e-9) + 1)]


def gbw_points(data):
    """(name, GBW limit, binding-only area) of every sized member on the gbw axis, by limit."""
    return sorted(((member["name"], member["limit"]["gbw"], member["area_um2"]["binding_only"])
                   for member in data["members"] if "gbw" in member["axes"] and member["status"] == "sized"),
                  key=lambda point: point[1])


def area_gbw_svg(data, source="doc/ota_families.json"):
    points = gbw_points(data)
    width, height, left, right, top, bottom = 520, 340, 70, 70, 40, 70
    along = ticks(max((point[1] for point in points), default=10))
    up = ticks(1.1 * max((point[2] for point in points), default=1000))

    def x(value):
        return left + (width - left - right) * value / along[-1]

    def y(value):
        return height - bottom - (height - top - bottom) * value / up[-1]

    out = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" '
           f'viewBox="0 0 {width} {height}" font-family="sans-serif" font-size="11">',
           f'<rect width="{width}" height="{height}" fill="white"/>',
           f'<line x1="{left}" y1="{y(0):.1f}" x2="{x(along[-1]):.1f}" y2="{y(0):.1f}" stroke="black"/>',
           f'<line x1="{left}" y1="{y(0):.1f}" x2="{left}" y2="{y(up[-1]):.1f}" stroke="black"/>']
    for value in along:
        out += [f'<line x1="{x(value):.1f}" y1="{y(0):.1f}" x2="{x(value):.1f}" y2="{y(0) + 5:.1f}" stroke="black"/>',
                f'<text x="{x(value):.1f}" y="{y(0) + 18:.1f}" text-anchor="middle">{value:g}</text>']
    for value in up:
        out += [f'<line x1="{left - 5}" y1="{y(value):.1f}" x2="{left}" y2="{y(value):.1f}" stroke="black"/>',
                f'<text x="{left - 8}" y="{y(value) + 4:.1f}" text-anchor="end">{value:,.0f}</text>']
    out += [f'<text x="{(x(0) + x(along[-1])) / 2:.1f}" y="{y(0) + 36:.1f}" text-anchor="middle">'
            'GBW limit (MHz)</text>',
            f'<text x="{left - 8}" y="{top - 16}">binding-only model area (um2)</text>']
    for name, limit, area_um2 in points:
        out += [f'<circle cx="{x(limit):.1f}" cy="{y(area_um2):.1f}" r="4" fill="black"/>',
                f'<text x="{x(limit) + 7:.1f}" y="{y(area_um2) - 7:.1f}">{name}</text>']
    out += [f'<text x="10" y="{height - 10}">Binding-only model area of each sized gbw member, from {source}</text>',
            "</svg>", ""]
    return "\n".join(out)


def write_svg(data, path=FIGURE):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(area_gbw_svg(data))
    return path


# MARKDOWN
def figure(worst, name, unit, digits):
    if name not in worst or worst[name]["value"] is None:
        return "no figure"
    return f"{worst[name]['value']:.{digits}f} {unit} at {worst[name]['point']}"


def area(value):
    return "" if value is None else f"{value:,.1f}"


def violations(found):
    """The constraints that a least violation misses, largest first, or every one where none is above zero."""
    above = {name: value for name, value in found.items() if value is not None and value > 0}
    shown_values = above or found
    return ", ".join(f"{name} {value:+.3f}" for name, value in sorted(shown_values.items(), key=lambda item: -item[1]))


def rule(pair):
    if not pair["judged"]:
        return f"not judged: {pair['note']}"
    if pair["breaks"]:
        return "broken"
    return "held" if pair["feasible_under_looser"] else "held (the stricter sizing misses the looser table)"


def markdown(data):
    members = data["members"]
    infeasible = [member for member in members if member["status"] == "infeasible"]
    out = ["## Own specifications", "",
           "We sized the OTA for each member of the families in tests/cases/families.toml with "
           "`python3 doc/families.py size`. Every member changes one row of the locked table (signoff/ota.toml), "
           "or the load at every corner, and the members of an axis run from the strictest to the loosest. Areas "
           "are model areas. The worst figures are those of the sizing that meets the binding rows alone, at every "
           "point of the member's own table.", "",
           "| member | change | binding-only area (um2) | chosen area (um2) | "
           + " | ".join(f"worst {heading}" for _, heading, _, _ in BINDING) + " | command |",
           "|---" * (5 + len(BINDING)) + "|"]
    for member in members:
        if member["status"] == "sized":
            cells = [area(member["area_um2"]["binding_only"]), area(member["area_um2"]["chosen"])]
            cells += [figure(member["worst"], name, unit, digits) for name, _, unit, digits in BINDING]
        else:
            cells = ["no candidate met it"] * 2 + [""] * len(BINDING)
        out.append(f"| {member['name']} | {member['change']} | " + " | ".join(cells) + f" | `{member['command']}` |")
    out.append("")
    for member in infeasible:
        called = "the locked table" if member["name"] == "locked" else member["change"]
        out.append(f"- No candidate of {member['candidates']} met {member['name']} ({called}). Its least "
                   "violations, in the search's units against the guarded limits (zero or less is met), are "
                   f"{violations(member['least_violation'])}.")
    if infeasible:
        out.append("")
    if data.get("not_run"):
        out += [f"Not run yet: {', '.join(data['not_run'])}.", ""]

    out += ["A looser table admits every sizing that meets a stricter one, so its least area should never be "
            "larger. For each adjacent pair of an axis, the stricter member's binding-only sizing is run in ngspice "
            "under the looser member's table at every point, with the search's guard bands. The rule is broken "
            "where that sizing meets the looser table with less area than the looser run found, and every broken "
            "axis is listed in signoff/pending as sizer:monotone:AXIS.", "",
            "| axis | stricter | looser | stricter's area (um2) | looser's area (um2) | stricter sizing under the "
            "looser table | rule |", "|---|---|---|---|---|---|---|"]
    for pair in data["pairs"]:
        if pair["feasible_under_looser"] is None:
            there = ""
        elif pair["feasible_under_looser"]:
            there = f"meets it, {area(pair['area_under_looser'])} um2"
        else:
            there = "misses it"
        out.append(f"| {pair['axis']} | {pair['stricter']} | {pair['looser']} | {area(pair['area_um2']['stricter'])} "
                   f"| {area(pair['area_um2']['looser'])} | {there} | {rule(pair)} |")

    out += ["", "Area against the GBW limit (doc/ota_families/area_gbw.svg):", "",
            "| GBW limit (MHz) | member | binding-only area (um2) | chosen area (um2) |", "|---|---|---|---|"]
    for member in sorted((member for member in members if "gbw" in member["axes"]),
                         key=lambda member: member["limit"]["gbw"]):
        if member["status"] == "sized":
            cells = f"{area(member['area_um2']['binding_only'])} | {area(member['area_um2']['chosen'])}"
        else:
            cells = "no candidate met it | no candidate met it"
        out.append(f"| {member['limit']['gbw']:g} | {member['name']} | {cells} |")
    return "\n".join(out) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    extra = argv[argv.index("--") + 1:] if "--" in argv else []
    argv = argv[:argv.index("--")] if "--" in argv else argv
    parser = argparse.ArgumentParser(prog="doc/families.py")
    steps = parser.add_subparsers(dest="step", required=True)
    step = steps.add_parser("size", help="size each member, or those named")
    step.add_argument("names", nargs="*", metavar="NAME")
    step.add_argument("-j", "--jobs", type=int, default=2)
    step = steps.add_parser("cross", help="each stricter binding-only sizing under the next looser table")
    step.add_argument("-j", "--jobs", type=int, default=2)
    step = steps.add_parser("report", help=f"write {shown(REPORT)} and {shown(FIGURE)}")
    step.add_argument("--partial", action="store_true", help="leave out the members never run")
    steps.add_parser("markdown", help="print the section for a document")
    arguments = parser.parse_args(argv)
    if extra and arguments.step != "size":
        parser.error("options after -- go to linsize size alone")
    os.environ.setdefault("PDK_ROOT", "/opt/pdk")
    try:
        if arguments.step == "size":
            size(arguments.names, arguments.jobs, extra)
        elif arguments.step == "cross":
            cross(arguments.jobs)
        elif arguments.step == "report":
            data = collect(partial=arguments.partial)
            print(f"{shown(write_report(data))}: {len(data['members'])} members, {len(data['pairs'])} pairs, "
                  f"{sum(pair['breaks'] for pair in data['pairs'])} broken")
            print(shown(write_svg(data)))
        else:
            print(markdown(read_json(REPORT, "run python3 doc/families.py report")), end="")
    except FamilyError as error:
        sys.exit(f"families.py: {error}")


if __name__ == "__main__":
    main()
