"""Area model of the OTA layout: a sum of finger, diffusion, MiM and resistor terms fitted to drawn layouts."""

import concurrent.futures
import dataclasses
import json
import math
import subprocess
from pathlib import Path

import klayout.db as db
import numpy as np
from scipy.optimize import nnls

from . import arrangement, kit, sizing, space
from .layout import ota

FEATURES = ("gate", "strips", "mim", "resistor", "fixed")
RUN_SECONDS = 600


class AreaError(ValueError):
    pass


def features(design):
    """Gate area of every finger with the dummies, strip area beside them, MiM area, resistor length and 1, in um2
    or um. The strips count one 0.29 um strip a finger, because neighbours share theirs."""
    gate = strips = 0.0
    for row in design.rows:
        first = design.device(row.devices[0])
        count = len(arrangement.fingers(row, design))
        gate += count * first.wf * first.l
        strips += count * first.wf * arrangement.STRIP_UM
    mim = sum(part.cells * part.w * part.l for part in design.capacitors)
    resistor = sum(part.l for part in design.resistors)
    return np.array([gate, strips, mim, resistor, 1.0])


def plan_box(design):
    """Bounding box in um2 of what the layout writer plans for the design's arrangement."""
    return ota.planned_box(design)


@dataclasses.dataclass(frozen=True)
class Model:
    coefficients: tuple

    def predict(self, design):
        """a times the planned box plus b, where Magic's generators and contacts add to the plan."""
        scale, offset = self.coefficients
        return scale * plan_box(design) + offset

    def save(self, path, header):
        Path(path).write_text(json.dumps({"written_by": header, "coefficients": list(self.coefficients)}, indent=1) + "\n")

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise AreaError(f"{path}: no area model")
        try:
            table = json.loads(path.read_text())
            coefficients = tuple(float(value) for value in table["coefficients"])
        except (ValueError, KeyError, TypeError) as error:
            raise AreaError(f"{path}: unreadable ({error})") from None
        if len(coefficients) != 2 or not all(math.isfinite(value) for value in coefficients):
            raise AreaError(f"{path}: the features or coefficients are not this model's")
        return cls(coefficients)


def fit(designs, boxes):
    """The plan's box against Magic's by least squares, a line through every layout."""
    if len(designs) < 6:
        raise AreaError(f"{len(designs)} layouts are too few for the fit, which takes six or more")
    planned = np.array([plan_box(design) for design in designs])
    matrix = np.column_stack([planned, np.ones_like(planned)])
    (scale, offset), *_ = np.linalg.lstsq(matrix, np.array(boxes, dtype=float), rcond=None)
    return Model((float(scale), float(offset)))


def summed(designs, boxes):
    """The summed form fitted the same way: finger, strip, MiM, resistor and fixed terms, each zero or above.

    Its errors are reported beside the model's, because a box set by the longest row and the MiM is no sum."""
    matrix = np.array([features(design) for design in designs])
    coefficients, _ = nnls(matrix, np.array(boxes, dtype=float))
    return [float(np.dot(coefficients, features(design))) for design in designs], coefficients


def bounding_box(gds):
    gds = Path(gds)
    if not gds.is_file():
        raise AreaError(f"{gds}: no layout")
    layout = db.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise AreaError(f"{gds}: {len(tops)} top cells")
    box = tops[0].dbbox()
    return box.width() * box.height()


def draw_layout(design, folder):
    """Writes the design's Magic script and runs Magic; the GDS's bounding box in um2."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sizing.toml").write_text(sizing.dumps(design, ["drawn for the area model's fit"]))
    (folder / "ota.tcl").write_text(ota.tcl(ota.plan(design), design.block))
    rc = kit.pdk_root() / "sky130A/libs.tech/magic/sky130A.magicrc"
    try:
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "ota.tcl"], cwd=folder,
                              capture_output=True, text=True, timeout=RUN_SECONDS, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise AreaError("magic is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise AreaError(f"{folder}: Magic ran past {RUN_SECONDS} s") from None
    (folder / "magic.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise AreaError(f"{folder}: Magic exit {done.returncode}")
    return bounding_box(folder / "ota.gds")


def draws(count, seed, template):
    """Sizings of the template's topology drawn from its space, each in the least-box arrangement of the writer's
    list, until count of them can be laid out, and the writer's reasons for those it refused."""
    template = sizing.load(template)
    drawn = space.of_template(template)
    generator = np.random.default_rng(seed)
    designs, refused = [], []
    while len(designs) < count:
        if len(designs) + len(refused) >= 10 * count:
            raise AreaError(f"only {len(designs)} of {len(designs) + len(refused)} draws could be laid out")
        try:
            design, _ = ota.arrange(drawn.draw(template, generator))
        except ota.LayoutError as error:
            refused.append(str(error))
            continue
        designs.append(design)
    return designs, refused


def sample(count, seed, folder, jobs, template):
    """The drawn sizings, each built with Magic, with their boxes."""
    designs, refused = draws(count, seed, template)
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        boxes = list(pool.map(lambda pair: draw_layout(pair[1], Path(folder) / f"draw_{pair[0]:02d}"),
                              enumerate(designs)))
    return designs, boxes, refused


def report(designs, boxes, model, command, revision, target=None):
    sums, coefficients = summed(designs, boxes)
    rows = ["# Area model", "",
            f"Written by `{command}` ({revision}). Edit the generator, `src/linsize/area.py`, not this file.", "",
            "The model takes the bounding box of everything the layout writer plans, with the MiM cell's metal3, "
            "and fits a scale and an offset to the boxes of layouts that Magic built from sizings drawn in the "
            "proof's sizing space with a fixed seed, each in the least-box arrangement of the writer's list. "
            "It needs no Magic run, so the optimiser can call it for every "
            "candidate. Beside it stands the summed form (gate area of every finger with the dummies, one 0.29 um "
            "strip a finger, the MiM's area, the resistor's length and a fixed part, each coefficient zero or "
            "above), fitted to the same boxes.", "",
            f"Model: box = {model.coefficients[0]:.5f} x planned box + {model.coefficients[1]:.2f} um2. Summed form: "
            + ", ".join(f"{name} {value:.4g}" for name, value in zip(FEATURES, coefficients)) + ".", "",
            "| layout | sizing | box (um2) | model (um2) | error | summed form (um2) | error |",
            "|---|---|---|---|---|---|---|"]
    errors, sum_errors = [], []
    for index, (design, box, total) in enumerate(zip(designs, boxes, sums)):
        predicted = model.predict(design)
        errors.append(predicted / box - 1)
        sum_errors.append(total / box - 1)
        rows.append(f"| {index} | {space.describe(design)} | {box:.0f} | {predicted:.0f} | {100 * errors[-1]:+.2f}% | "
                    f"{total:.0f} | {100 * sum_errors[-1]:+.1f}% |")
    largest, largest_sum = max(errors, key=abs), max(sum_errors, key=abs)
    rows += ["", f"Over the {len(designs)} layouts the model's largest error is {100 * largest:+.2f}% and the summed "
             f"form's {100 * largest_sum:+.1f}%."]
    if target:
        name, design, box = target
        verdict = check(model, design, box)
        rows += ["", f"On {name} the model gives {verdict['model']:.0f} um2 against a box of {verdict['box']:.0f} um2 "
                 f"({100 * verdict['error']:+.2f}%, tolerance {100 * TOLERANCE:g}%), and the summed form "
                 f"{float(np.dot(coefficients, features(design))):.0f} um2."]
    return "\n".join(rows) + "\n", largest


def run(template, count=8, seed=3, folder="build/area", jobs=1):
    designs, boxes, refused = sample(count, seed, folder, jobs, template)
    return designs, boxes, fit(designs, boxes), refused


# CHECK
TOLERANCE = 0.03   # of the bounding box: the fit's own errors stay under 1%


def check(model, design, box, tolerance=TOLERANCE):
    if not (isinstance(box, (int, float)) and math.isfinite(box) and box > 0):
        raise AreaError(f"the bounding box must be a positive area, not {box!r}")
    predicted = model.predict(design)
    error = predicted / box - 1
    return {"box": box, "model": predicted, "error": error, "pass": abs(error) <= tolerance}
