"""Writes doc/ota_layout.md, the OTA's layout before and after the arranged floorplan, for three sizings.

    python3 doc/layout_report.py COMMIT

COMMIT names the tree's commit that the figures after come from. The script builds everything itself under
build/layout_report. The layouts before are written by the writer of commit 43eb8e4, checked out into a temporary
git worktree, and those after by this tree's. The committed sizing after is the file as it stands, and the other
two are arranged with `linsize arrange --output`. Magic builds each of the six, and each is measured, checked for
capm.10 and run through the kit's KLayout deck with its front-end rules. The committed sizing's two layouts are
rendered to doc/ota_layout_before.png and doc/ota_layout_after.png. A step that fails stops the script.
"""

import concurrent.futures
import importlib.util
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from linsize import sizing  # noqa: E402
from linsize.checks import layout as checks  # noqa: E402

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MAGICRC = PDK_ROOT / "sky130A/libs.tech/magic/sky130A.magicrc"
DECK = PDK_ROOT / "sky130A/libs.tech/klayout/drc/sky130A.lydrc"
FOLDER = ROOT / "build/layout_report"
WRITER_BEFORE = "43eb8e4"
JOBS = 3                        # Magic builds and deck runs at once, one core each
SIZINGS = (
    ("committed", "committed (designs/ota/sizing.toml)"),
    ("e5477f7", "commit e5477f7"),
    ("fresh_make", "fresh make at 36092fd (tests/cases/sizing_fresh_make.toml)"),
)
BESIDE = {"nwell": "the n-well", "pair": "the n-well and pair bands", "all": "every band"}
REVIEWED = ("licon.7", "capm.2b", "capm.8", "capm.10", "capm.11", "m3.3ab", "m4.5ab")    # read in R19


class ReportError(Exception):
    pass


def module(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / f"doc/{name}.py")
    loaded = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(loaded)
    return loaded


utilisation = module("utilisation")
feol_counts = module("feol_counts")
render_layout = module("render_layout")


def run(command, log, what, cwd=ROOT, env=None):
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=cwd, env=env, stdin=subprocess.DEVNULL, stdout=handle,
                                stderr=subprocess.STDOUT)
    if result.returncode:
        tail = "\n".join(Path(log).read_text(errors="replace").splitlines()[-20:])
        raise ReportError(f"{what} failed with status {result.returncode}, see {log}\n{tail}")


def git(*arguments):
    result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    if result.returncode:
        raise ReportError(f"git {' '.join(arguments)} failed: {result.stderr.strip()}")
    return result.stdout


# SIZINGS
def write_sizings():
    """Each sizing's folder with before/sizing.toml and after/sizing.toml."""
    sources = {
        "committed": (git("show", f"{WRITER_BEFORE}:designs/ota/sizing.toml"), ROOT / "designs/ota/sizing.toml"),
        "e5477f7": (git("show", "e5477f7:designs/ota/sizing.toml"), None),
        "fresh_make": ((ROOT / "tests/cases/sizing_fresh_make.toml").read_text(), None),
    }
    for key, (before, arranged) in sources.items():
        for side in ("before", "after"):
            (FOLDER / key / side).mkdir(parents=True)
        (FOLDER / key / "before/sizing.toml").write_text(before)
        after = FOLDER / key / "after/sizing.toml"
        if arranged:
            shutil.copyfile(arranged, after)
            continue
        source = (FOLDER / key / "before/sizing.toml").relative_to(ROOT)
        run([sys.executable, "-m", "linsize.cli", "arrange", str(source), "--output", str(after.relative_to(ROOT))],
            FOLDER / key / "after/arrange.log", f"linsize arrange of {key}")
        if not after.is_file():
            raise ReportError(f"linsize arrange wrote no {after}")
    committed = [sizing.load(FOLDER / "committed" / side / "sizing.toml").devices for side in ("before", "after")]
    if committed[0] != committed[1]:
        raise ReportError(f"the committed sizing's devices differ from those of commit {WRITER_BEFORE}")


# LAYOUT SCRIPTS
def write_scripts():
    """Magic scripts after from this tree's writer, and before from the writer of WRITER_BEFORE in a worktree."""
    for key, _ in SIZINGS:
        folder = FOLDER / key / "after"
        run([sys.executable, "-m", "linsize.cli", "layout", str(folder / "sizing.toml"), str(folder / "ota.tcl")],
            folder / "layout.log", f"the layout writer after on {key}")

    scratch = Path(tempfile.mkdtemp(prefix="layout_report_"))
    tree = scratch / WRITER_BEFORE
    git("worktree", "add", "--detach", str(tree), WRITER_BEFORE)
    try:
        env = dict(os.environ, PYTHONPATH=str(tree / "src"))
        found = subprocess.run([sys.executable, "-c", "import linsize.layout.ota as ota; print(ota.__file__)"],
                               cwd=tree, env=env, capture_output=True, text=True)
        if found.returncode or not Path(found.stdout.strip()).is_relative_to(tree):
            raise ReportError(f"the writer before does not load from {tree}: {found.stdout.strip() or found.stderr}")
        for key, _ in SIZINGS:
            folder = FOLDER / key / "before"
            run([sys.executable, "-m", "linsize.cli", "layout", str(folder / "sizing.toml"), str(folder / "ota.tcl")],
                folder / "layout.log", f"the layout writer of {WRITER_BEFORE} on {key}", cwd=tree, env=env)
    finally:
        git("worktree", "remove", "--force", str(tree))
        shutil.rmtree(scratch, ignore_errors=True)


# BUILDS AND DECK RUNS
def deck():
    """The kit deck with its front-end rules on, as `make feol` runs it."""
    text = DECK.read_text()
    text, switched = re.subn(r"^FEOL *= *false", "FEOL = true", text, flags=re.MULTILINE)
    # One thread a run, so that three runs at once keep to three cores; the deck asks for four.
    text, threaded = re.subn(r"^threads\(\d+\)", "threads(1)", text, flags=re.MULTILINE)
    if switched != 1 or threaded != 1:
        raise ReportError(f"{DECK}: expected one FEOL switch and one threads line, found {switched} and {threaded}")
    path = FOLDER / "sky130A_feol.lydrc"
    path.write_text(text)
    return path


def build_and_check(folder, deck_path):
    gds = folder / "ota.gds"
    run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "ota.tcl"], folder / "magic.log",
        f"Magic on {folder}", cwd=folder)
    if not gds.is_file() or gds.stat().st_size == 0:
        raise ReportError(f"Magic wrote no {gds}, see {folder / 'magic.log'}")
    report = folder / "feol.xml"
    run(["klayout", "-b", "-rd", f"input={gds}", "-rd", f"report={report}", "-r", str(deck_path)],
        folder / "klayout.log", f"the kit deck on {gds}")
    if not report.is_file():
        raise ReportError(f"the kit deck wrote no {report}, see {folder / 'klayout.log'}")


def build_all():
    deck_path = deck()
    folders = [FOLDER / key / side for key, _ in SIZINGS for side in ("before", "after")]
    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        jobs = [pool.submit(build_and_check, folder, deck_path) for folder in folders]
        failures = [job.exception() for job in jobs if job.exception()]
    if failures:
        raise ReportError("\n".join(str(failure) for failure in failures))


# MEASURES
def capm(gds):
    # The check passes a layout without capm, so an empty one must be caught here.
    if not checks.plates(*checks.load(gds)):
        raise ReportError(f"{gds}: no capm, so the capm.10 check has no plate to test")
    problems = checks.check_capm(gds)
    if not problems:
        return "passes"
    edges = 0
    for problem in problems:
        found = re.search(r": (\d+) edges? of it run under the plate", problem)
        if not found:
            raise ReportError(f"{gds}: unparsed capm check result: {problem}")
        edges += int(found.group(1))
    return f"{edges} edges"


def flags(report):
    try:
        counts = feol_counts.counts(report)
    except SystemExit as error:
        raise ReportError(str(error)) from None
    if "capm.10" not in counts:
        raise ReportError(f"{report}: no capm.10 rule, so the front-end rules did not run")
    return {rule: count for rule, count in counts.items() if count}


def measure(folder):
    gds = folder / "ota.gds"
    try:
        found = utilisation.measure(gds)
        checked = capm(gds)
    except (utilisation.UtilisationError, checks.CheckError) as error:
        raise ReportError(str(error)) from None
    return {"box": f"{found['width']:.2f} x {found['height']:.2f} um, {found['box']:,.0f} um2",
            "utilisation": f"{100 * found['utilisation']:.0f} %", "capm": checked, "rules": flags(folder / "feol.xml")}


def arrangement(path):
    design = sizing.load(path)
    folds = ", ".join(f"{row.name} {row.folds}" for row in design.rows)
    capacitor, resistor = design.capacitors[0], design.resistors[0]
    cells = f"{capacitor.cells} MiM cell{'s' * (capacitor.cells > 1)} of {capacitor.w:g} x {capacitor.l:g} um"
    return f"sub-rows {folds}; {cells} beside {BESIDE[capacitor.beside]}; {resistor.name} {resistor.orientation}"


# REPORT
def listed(names):
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def flag_text(rules):
    return ", ".join(f"{rule} ({count})" for rule, count in rules.items()) if rules else "none"


def write_report(commit, figures):
    out = ["# OTA layout", "",
           f"Written by `python3 doc/layout_report.py {commit}`, which builds and checks every layout below itself "
           "under build/layout_report.", "",
           "## Floorplan", "",
           "Each row can be folded into stacked sub-rows, each with its own end dummies. The NMOS sub-rows stand "
           "in one P+ tap ring, the sink's at the bottom and the input pair's above them. The ring steps in or out "
           "between sub-rows, so that each part is as long as its own sub-row. RZ is drawn horizontal, running on "
           "from the top pair sub-row at the height of its feed track, or vertical beside the NMOS sub-rows with "
           "its first terminal (r0) at the top. The PMOS sub-rows stand in an n-well above with its N+ tap ring, "
           "and the mirror load sits beside the driver's first sub-row.", "",
           "The MiM is a column of equal cells over field. The column stands beside the bands that the sizing "
           "names and above the rest, so no edge of nwell, diff, tap, poly, li1 or met1 runs under a plate "
           "(SkyWater's capm.10). The bottom plates (out) are merged across the gaps between cells and strapped in "
           "metal3 up the column's left edge to the tracks of M7 and M8. The top plates (nz) are joined by a "
           "metal4 spine and fed in metal4 from RZ's far head.", "",
           "The arrangement is the sub-row count of each row, the MiM's cell count, the bands it stands beside and "
           "RZ's orientation. `linsize arrange` draws the sizing in each arrangement of the writer's fixed list, "
           "keeps the one whose planned box is least and writes it into the sizing file.", "",
           "## Figures", "",
           f"We compare the writer of commit {WRITER_BEFORE} (before) with this tree's (after) on three sizings. "
           f"The sizings before carry no arrangement. The committed sizing before is the file of commit "
           f"{WRITER_BEFORE}, which holds the same devices. The other two are arranged by `linsize arrange "
           "--output` for the layouts after. Utilisation is the union of the device cells' boxes over the "
           "bounding box (doc/utilisation.py). The capm.10 columns give the own check `checks:capm`, as a pass or the "
           "count of edges under the plates. The kit deck is `libs.tech/klayout/drc/sky130A.lydrc` with its "
           "front-end rules on, as `make feol` runs it, and we list every rule that it flags with its count.", "",
           "| sizing | box before | box after | utilisation before | utilisation after | capm.10 before "
           "| capm.10 after | kit deck before | kit deck after | arrangement after |",
           "|---|---|---|---|---|---|---|---|---|---|"]
    for key, label in SIZINGS:
        before, after = figures[key]["before"], figures[key]["after"]
        out.append(f"| {label} | {before['box']} | {after['box']} | {before['utilisation']} | "
                   f"{after['utilisation']} | {before['capm']} | {after['capm']} | {flag_text(before['rules'])} | "
                   f"{flag_text(after['rules'])} | {figures[key]['arrangement']} |")
    flagged = sorted({rule for sides in figures.values() for side in ("before", "after")
                      for rule in sides[side]["rules"]})
    read = [rule for rule in flagged if rule in REVIEWED]
    unread = [rule for rule in flagged if rule not in REVIEWED]
    notes = []
    if read:
        notes.append(f"The design review (R19) reads the deck's flags of {listed(read)} against the "
                     "rules' text.")
    if unread:
        notes.append(f"It does not read {listed(unread)}." if read else
                     f"The design review (R19) does not read {listed(unread)}.")
    out += ["", " ".join(notes), ""] if notes else [""]
    out += ["## Pictures", "",
            "The pictures show the committed sizing's two layouts, rendered by doc/render_layout.py in the kit's "
            "KLayout layer colours.", "",
            f"Before (the writer of commit {WRITER_BEFORE}):", "",
            "![OTA layout before](ota_layout_before.png)", "",
            f"After (commit {commit}):", "",
            "![OTA layout after](ota_layout_after.png)", ""]
    (ROOT / "doc/ota_layout.md").write_text("\n".join(out))


def main():
    if len(sys.argv) != 2:
        sys.exit(__doc__.strip())
    commit = sys.argv[1]
    for tool in ("magic", "klayout"):
        if shutil.which(tool) is None:
            sys.exit(f"error: {tool} is not on PATH")
    try:
        shutil.rmtree(FOLDER, ignore_errors=True)
        FOLDER.mkdir(parents=True)
        write_sizings()
        write_scripts()
        build_all()
        figures = {}
        for key, _ in SIZINGS:
            figures[key] = {side: measure(FOLDER / key / side) for side in ("before", "after")}
            figures[key]["arrangement"] = arrangement(FOLDER / key / "after/sizing.toml")
        render_layout.render(FOLDER / "committed/before/ota.gds", ROOT / "doc/ota_layout_before.png")
        render_layout.render(FOLDER / "committed/after/ota.gds", ROOT / "doc/ota_layout_after.png")
        write_report(commit, figures)
    except (ReportError, sizing.SizingError) as error:
        sys.exit(f"error: {error}")
    print(f"{ROOT / 'doc/ota_layout.md'} written")


if __name__ == "__main__":
    main()
