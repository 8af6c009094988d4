"""Writes the table model's section of doc/ota_sizing.md from the report of one agreement run.

    make tables
    linsize agree designs/ota/sizing.toml --draws 10 --seed 1 -j 8 --report build/agree/report.json
    linsize bench -j 8 > build/agree/bench.txt
    python3 doc/screen_report.py [REPORT] [BENCH]

doc/sizing_report.py keeps this section when it writes the rest of the file.
"""

import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DOC = ROOT / "doc/ota_sizing.md"
HEADING = "## Table model against the batch evaluator"
NAMES = {"gain_db": "gain (dB)", "gbw_mhz": "GBW", "pm_deg": "phase margin (deg)", "idd_ua": "supply current",
         "swing_vpp": "swing (V)"}


def shown(value, kind):
    return f"{100 * value:+.2f}%" if kind == "relative" else f"{value:+.4g}"


def section(report, bench):
    worst = report["worst"]
    out = [HEADING, "",
           f"The table model (`linsize.screen`) solves the follower's operating point from the device tables by "
           f"Newton, then the small-signal network with CM, RZ and the load over frequency, and the swing from the "
           f"inverting stage as the swing bench measures it. It is held to the batch evaluator on the committed "
           f"sizing and {report['sizings'] - 1} sizings drawn from the space, at all {report['points']} points, by "
           f"`{report['command']}` at {report['revision']}.", "",
           "| figure | tolerance | worst error | model | evaluator | where |", "|---|---|---|---|---|---|"]
    for name, entry in worst.items():
        label = NAMES.get(name, name.replace("headroom_m", "headroom of M") + (" (V)" if "headroom" in name else ""))
        tolerance = f"{100 * entry['tolerance']:g}%" if entry["kind"] == "relative" else f"{entry['tolerance']:g}"
        out.append(f"| {label} | {tolerance} | {shown(entry['error'], entry['kind'])} | {entry['model']:.4g} | "
                   f"{entry['evaluator']:.4g} | sizing {entry['sizing']} at {entry['point']} |")
    counts = ", ".join(f"{index}: {count}" for index, count in enumerate(report["outside"]))
    out += ["", f"Points outside a tolerance, by sizing (0 is the committed sizing): {counts}.", ""]
    out += ["| swing point | table model (V) | batch evaluator (V) | swing bench (V) |", "|---|---|---|---|"]
    for entry in report["swing"]:
        out.append(f"| {entry['point']} | {entry['model']:.4f} | {entry['evaluator']:.4f} | {entry['bench']:.4f} |")
    hand = report["hand"]
    out += ["", f"At {hand['point']} the model's gain is {hand['model_db']:.2f} dB, against {hand['lecture_db']:.2f} dB "
            f"from gm2 gm8 / ((gds2 + gds4)(gds7 + gds8)) with its own values (gm2 {hand['gm2']:.4g} S, gm8 "
            f"{hand['gm8']:.4g} S, gds2 {hand['gds2']:.4g} S, gds4 {hand['gds4']:.4g} S, gds7 {hand['gds7']:.4g} S, "
            f"gds8 {hand['gds8']:.4g} S).", ""]
    if bench:
        out += ["`linsize bench` on the same commit:", ""] + [f"- {line}" for line in bench] + [""]
    return out


def main():
    report = json.loads(Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build/agree/report.json").read_text())
    bench_path = Path(sys.argv[2] if len(sys.argv) > 2 else ROOT / "build/agree/bench.txt")
    bench = [line.strip() for line in bench_path.read_text().splitlines() if line.strip()] if bench_path.is_file() else []
    text = DOC.read_text()
    kept = text.split(HEADING)[0].rstrip("\n")
    DOC.write_text(kept + "\n\n" + "\n".join(section(report, bench)))


if __name__ == "__main__":
    main()
