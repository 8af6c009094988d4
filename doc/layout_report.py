"""Writes doc/ota_layout.md from the built OTA, its own checks and the kit deck's front-end run.

    make feol                  (build/ota/ota.gds and build/feol/report.xml)
    python3 doc/render_layout.py build/ota/ota.gds doc/ota_layout_after.png
    python3 doc/layout_report.py COMMIT

The figures of the floorplan before come from commit e5477f7: `make ota` there, then this script's own checks, the
render script and the kit deck's front-end run on that GDS. The row lengths before are drawn again from that
commit's sizing file with the row drawer, which did not change.
"""

import importlib.util
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from linsize import area, sizing  # noqa: E402
from linsize.checks import layout as checks  # noqa: E402
from linsize.layout import row  # noqa: E402

GDS = ROOT / "build/ota/ota.gds"
FEOL = ROOT / "build/feol/report.xml"
BEFORE = "e5477f7"
BEFORE_BOX = (80.28, 18.18)     # um, Magic's bounding box of the OTA built at e5477f7
BEFORE_MODEL = 1438.2           # um2, the model area in that sizing file's header
BEFORE_CAPM = "fails: 151 edges of nwell, diff, tap, poly, li1 and met1 under the plate"
BEFORE_FEOL = {"licon.7": 2, "capm.2b": 2, "capm.8": 1, "capm.10": 154, "capm.11": 1, "m4.5ab": 1}
ROWS = ("sink", "pair", "load", "driver")


def row_lengths(design):
    lengths = {}
    for name in ROWS:
        drawn = row.Row(design.row(name), design)
        lengths[name] = (drawn.right - drawn.left) / 1000
    return lengths


def sizing_at(commit):
    text = subprocess.run(["git", "show", f"{commit}:designs/ota/sizing.toml"], cwd=ROOT, capture_output=True,
                          text=True, check=True).stdout
    with tempfile.NamedTemporaryFile("w", suffix=".toml", delete=False) as handle:
        handle.write(text)
    try:
        return sizing.load(handle.name)
    finally:
        Path(handle.name).unlink()


def feol_counts():
    spec = importlib.util.spec_from_file_location("feol_counts", ROOT / "doc/feol_counts.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.counts(FEOL)


def main():
    if len(sys.argv) != 2:
        sys.exit(__doc__.strip())
    commit = sys.argv[1]
    design = sizing.load(ROOT / "designs/ota/sizing.toml")
    model = area.Model.load(ROOT / "designs/ota/area_model.json")
    layout, top = checks.load(GDS)
    box = top.dbbox()
    problems = checks.check_capm(GDS)
    capm = "passes" if not problems else f"fails: {len(problems)} layers under the plate"
    after_feol = feol_counts()
    before_rows, after_rows = row_lengths(sizing_at(BEFORE)), row_lengths(design)

    out = ["# OTA layout", "",
           f"Written by `python3 doc/layout_report.py {commit}` from the runs in its docstring. The pictures are "
           "rendered by `doc/render_layout.py` from the built GDS in the kit's KLayout layer colours.", "",
           "The NMOS rows stand in one P+ tap ring: the sink row (M7, M5, M6, M7) at the bottom and the input pair "
           "above it, with RZ as one straight strip beyond the pair's end. The ring steps in or out between the two "
           "bands, so that each part is as long as its own row. The PMOS rows (the mirror load and M8) stand side "
           "by side in an n-well with its N+ ring above. The MiM stands over field beside the bands that leave room "
           "at their right ends and above the rest, wherever the box comes out least, so that no edge of nwell, "
           "diff, tap, poly, li1 or met1 runs under its plate (SkyWater's capm.10). Its bottom plate (out) is "
           "strapped in metal 3 up its left edge to the tracks of M7 and M8, and its top plate (nz) is fed in "
           "metal 4 from the far head of RZ.", "",
           f"## Before (commit {BEFORE})", "",
           "![OTA layout before](ota_layout_before.png)", "",
           f"## After (commit {commit})", "",
           "![OTA layout after](ota_layout_after.png)", "",
           "## Figures", "",
           f"| figure | before ({BEFORE}) | after ({commit}) |", "|---|---|---|",
           f"| bounding box | {BEFORE_BOX[0]:.2f} x {BEFORE_BOX[1]:.2f} um, {BEFORE_BOX[0] * BEFORE_BOX[1]:,.0f} um2 | "
           f"{box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():,.0f} um2 |",
           f"| area model | {BEFORE_MODEL:,.1f} um2 (the model of that commit) | {model.predict(design):,.1f} um2 |"]
    for name in ROWS:
        out.append(f"| {name} row length | {before_rows[name]:.2f} um | {after_rows[name]:.2f} um |")
    capacitor = design.capacitors[0]
    old_capacitor = sizing_at(BEFORE).capacitors[0]
    out += [f"| MiM (w x l) | {old_capacitor.w:g} x {old_capacitor.l:g} um | {capacitor.w:g} x {capacitor.l:g} um |",
            f"| checks:capm (capm.10) | {BEFORE_CAPM} | {capm} |"]
    for rule in BEFORE_FEOL:
        out.append(f"| kit deck with front-end rules, {rule} | {BEFORE_FEOL[rule]} | {after_feol.get(rule, 0)} |")
    others = {rule: count for rule, count in after_feol.items() if count and rule not in BEFORE_FEOL}
    out += ["", "The kit deck is `libs.tech/klayout/drc/sky130A.lydrc` with its front-end switch on (`make feol`). "
            "Its flags that remain are readings of its own coding, given in doc/design_review.rst (R19)."
            + (f" It also flagged {', '.join(f'{rule} ({count})' for rule, count in others.items())}." if others
               else " It flagged no other rule."), ""]
    (ROOT / "doc/ota_layout.md").write_text("\n".join(out))


if __name__ == "__main__":
    main()
