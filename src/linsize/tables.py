"""Tables of one LVT finger in the batch deck's own instance form, from ngspice DC sweeps."""

import concurrent.futures
import json
import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from . import arrangement, kit

# GRID
# Every model-bin edge inside the sizing space has a node on it and one 0.01 um below, so that no cell of the grid
# spans two bins. The widths cover the space's 1 to 8 um, the lengths its 0.5 to 8 um (NMOS) and 0.35 to 3 um (PMOS).
WIDTHS = (1.0, 1.7, 2.99, 3.0, 4.0, 4.99, 5.0, 6.0, 6.99, 7.0, 8.0)
LENGTHS = {
    "nfet_01v8_lvt": (0.5, 0.7, 0.99, 1.0, 1.4, 1.99, 2.0, 2.8, 3.99, 4.0, 5.6, 7.99, 8.0),
    "pfet_01v8_lvt": (0.35, 0.42, 0.49, 0.5, 0.7, 0.99, 1.0, 1.2, 1.49, 1.5, 1.99, 2.0, 2.5, 3.0),
}
BODIES = {"nfet_01v8_lvt": (0.0, 0.1, 0.2, 0.3), "pfet_01v8_lvt": (0.0,)}   # |VSB|, V
DRAINS = (0.02, 0.04, 0.06, 0.08, 0.1, 0.125, 0.15, 0.2, 0.25, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.95, 1.1, 1.32)
GATE_STEP = 0.01
GATE_TOP = 1.1
CAP_EVERY = 5            # the capacitances take every fifth gate node
TEMPERATURES = (-40.0, 27.0, 85.0)
KINDS = ("nfet_01v8_lvt", "pfet_01v8_lvt")

# QUANTITIES
# Currents and conductances are interpolated in their log, the saturation voltage and capacitances as they are.
# The intrinsic capacitances are the model's charge derivatives dQi/dVj of the gate, drain and body rows at the
# gate, drain and source columns, signed and not reciprocal; the rest of the matrix follows because every row and
# every column sums to zero. The overlaps and junctions come apart.
CURRENTS = ("id", "gm", "gds", "gmbs")
DC = CURRENTS + ("vdsat",)
INTRINSIC = ("cgg", "cgd", "cgs", "cdg", "cdd", "cds", "cbg", "cbd", "cbs")
CAPACITANCES = INTRINSIC + ("cgso", "cgdo", "cgbo", "capbd", "capbs")
GROUPS = {"dc": DC, "caps": CAPACITANCES}

# STRESS CLASSES
# The model's length-of-diffusion terms are linear in rho = 1/(sa + l/2) + 1/(sb + l/2). One class sits at the
# kit's reference (sa = sb = 3 um, the same as the stress terms left out), the other at a finger next to one dummy
# on both sides; a device takes the mean rho of its fingers, interpolated or extrapolated on the line between them.
REFERENCE_SA = 3.0
FORMAT = 4
RUN_SECONDS = 3600


class TableError(ValueError):
    pass


def gates(group="dc"):
    step = GATE_STEP * (CAP_EVERY if group == "caps" else 1)
    return np.round(np.arange(int(round(GATE_TOP / step)) + 1) * step, 6)


def rho(sa, sb, length):
    return 1 / (sa + length / 2) + 1 / (sb + length / 2)


def class_sa(length):
    """The sa (= sb) of each stress class at one length."""
    return (REFERENCE_SA, length + 2 * arrangement.STRIP_UM)


def class_of(sa, sb, length):
    """Where a finger lies on the line from the reference class (0) to the class beside one dummy (1)."""
    low, high = (rho(value, value, length) for value in class_sa(length))
    return (rho(sa, sb, length) - low) / (high - low)


# DECKS
def _name(kind, width, length, stress):
    return f"x{kind[0]}{WIDTHS.index(width)}_{LENGTHS[kind].index(length)}_{stress}"


def instance(kind, width, length, sa, drain, gate, body):
    """One finger as the batch deck writes it, with its strips, sa and sb."""
    strip = arrangement.STRIP_UM
    area, perimeter = width * strip, 2 * (width + strip)
    return (f"{drain} {gate} 0 {body} {kit.model_name(kind)} w={width:g} l={length:g} nf=1 ad={area:.6g} "
            f"as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g} nrd={strip / width:.6g} nrs={strip / width:.6g} "
            f"sa={sa:.6g} sb={sa:.6g} sd=0")


def every_cell(kind):
    return [(width, length) for width in WIDTHS for length in LENGTHS[kind]]


def deck(kind, temperature, models, group="dc", cells=None):
    """The fingers of one kind at one temperature on shared nodes, every cell of the grid or the cells given; one
    DC sweep of the gate a body and drain bias.

    A PMOS sees the gate, drain and body nodes through inverting sources, so every sweep runs from 0 upwards. The
    capacitances run apart on a coarser gate step, because each saved vector costs about as much as the model."""
    sign = 1 if kind.startswith("n") else -1
    lines = [f"* LVT finger tables, {kind} at {temperature:g} C, {group}", f".include {models}",
             "Vg g 0 0", "Vd d 0 0", "Vb b 0 0",
             f"Eg gx 0 g 0 {sign}", f"Ed dx 0 d 0 {sign}", f"Eb bx 0 b 0 {sign}"]
    saves = []
    model = kit.model_name(kind)
    for width, length in (every_cell(kind) if cells is None else cells):
        for stress, sa in enumerate(class_sa(length)):
            name = _name(kind, width, length, stress)
            lines.append(f"X{name[1:]} {instance(kind, width, length, sa, 'dx', 'gx', 'bx')}")
            saves.append(" ".join(f"@m.{name}.m{model}[{quantity}]" for quantity in GROUPS[group]))
    lines += [".control", "set filetype=binary", f"option temp={temperature:g}"]
    lines += [f"save {entry}" for entry in saves]
    step = GATE_STEP * (CAP_EVERY if group == "caps" else 1)
    for body_index, body in enumerate(BODIES[kind]):
        lines.append(f"alter vb dc = {-body:g}")
        for drain_index, drain in enumerate(DRAINS):
            lines += [f"alter vd dc = {drain:g}", f"dc vg 0 {GATE_TOP:g} {step:g}",
                      f"write sweep_{body_index}_{drain_index}.raw", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_raw(path):
    """Names and values of an ngspice binary raw file with one real plot."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: not written")
    data = path.read_bytes()
    mark = data.find(b"Binary:\n")
    if mark < 0:
        raise TableError(f"{path}: no binary section")
    header = data[:mark].decode(errors="replace").splitlines()
    fields = {}
    for line in header:
        if ":" in line and not line.startswith("\t"):
            key, _, value = line.partition(":")
            fields[key.strip()] = value.strip()
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise TableError(f"{path}: no variable or point count") from None
    if fields.get("Flags") != "real":
        raise TableError(f"{path}: flags {fields.get('Flags')!r}, not real")
    start = header.index("Variables:") + 1
    names = [_bare(line.split()[1]) for line in header[start:start + count]]
    values = np.frombuffer(data, dtype="<f8", offset=mark + len("Binary:\n"))
    if len(names) != count or values.size != count * points:
        raise TableError(f"{path}: {values.size} values, not {points} points of {count} variables")
    return names, values.reshape(points, count)


def _bare(name):
    """A saved device quantity without the i( ) or v( ) that ngspice puts round a current or voltage."""
    if name[:2] in ("i(", "v(") and name.endswith(")") and name[2:3] == "@":
        return name[2:-1]
    return name


def build_one(process, kind, temperature, group, folder, cells=None):
    """One group of tables of one kind at one process and temperature, as an array beside the run's folder.

    The array's leading axes are W and L, or with cells given one axis of those cells in their order."""
    run = Path(folder) / process / f"{kind}_{temperature:g}_{group}"
    run.mkdir(parents=True, exist_ok=True)
    kit.write_section(process, run / "models.spice")
    (run / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (run / "tables.sp").write_text(deck(kind, temperature, (run / "models.spice").resolve(), group, cells))
    try:
        done = subprocess.run(["ngspice", "-b", "tables.sp"], cwd=run, capture_output=True, text=True,
                              timeout=RUN_SECONDS, env=dict(os.environ, SPICE_USERINIT_DIR=str(run)))
    except FileNotFoundError:
        raise TableError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise TableError(f"{run}: ngspice ran past {RUN_SECONDS} s") from None
    (run / "tables.log").write_text(done.stdout + done.stderr)
    bad = [line for line in (done.stdout + done.stderr).splitlines()
           if line.lower().startswith(("error", "fatal")) or "failed" in line.lower() and "gmin" not in line.lower()]
    if done.returncode != 0 or bad:
        raise TableError(f"{run}: ngspice failed: {(bad or [done.stderr.strip()[-200:]])[0]}")

    model, quantities = kit.model_name(kind), GROUPS[group]
    bodies, count = BODIES[kind], len(gates(group))
    chosen = every_cell(kind) if cells is None else list(cells)
    printed = np.empty((len(chosen), 2, len(bodies), len(DRAINS), count, len(quantities)))
    for body_index in range(len(bodies)):
        for drain_index in range(len(DRAINS)):
            path = run / f"sweep_{body_index}_{drain_index}.raw"
            names, values = read_raw(path)
            if values.shape[0] != count:
                raise TableError(f"{path}: {values.shape[0]} gate points, not {count}")
            column = {name: index for index, name in enumerate(names)}
            for position, (width, length) in enumerate(chosen):
                for stress in range(2):
                    name = _name(kind, width, length, stress)
                    keys = [f"@m.{name}.m{model}[{quantity}]" for quantity in quantities]
                    missing = [key for key in keys if key not in column]
                    if missing:
                        raise TableError(f"{path}: no {missing[0]}")
                    printed[position, stress, body_index, drain_index] = values[:, [column[key] for key in keys]]
            path.unlink()
    if cells is None:
        printed = printed.reshape((len(WIDTHS), len(LENGTHS[kind])) + printed.shape[1:])
    if group == "dc":
        printed = np.abs(printed)
        printed[..., :len(CURRENTS)] = np.log(np.maximum(printed[..., :len(CURRENTS)], 1e-30))
    if not np.isfinite(printed).all():
        raise TableError(f"{run}: a quantity is not finite")
    np.save(Path(folder) / process / f"{kind}_{temperature:g}_{group}.npy", printed.astype(np.float32))
    return process, kind, temperature


# PASSIVES
# The MiM is ca (w + dw)(l + dw) and the poly resistor a head and a body linear in its length, at every process,
# passive corner and temperature; two sizes of each give the coefficients. The resistance is read from the current,
# because the instance's resistance parameter stays at the model's own temperature.
PASSIVE_DECK = """* MiM and poly resistor at {process}, {passives} passives
.include {models}
Va a 0 1
Vs short 0 1
Vl long 0 1
Xc1 a 0 {mim} w=10 l=10
Xc2 a 0 {mim} w=20 l=20
Xr1 short 0 0 {resistor} l=5
Xr2 long 0 0 {resistor} l=20
.control
{runs}.endc
.end
"""


def passive_deck(process, passives, models):
    runs = "".join(f"reset\noption temp={temperature:g}\nop\necho TEMPERATURE {temperature:g}\n"
                   "print @c.xc1.c1[capacitance] @c.xc2.c1[capacitance]\n"
                   "print i(vs) i(vl)\n" for temperature in TEMPERATURES)
    return PASSIVE_DECK.format(process=process, passives=passives, models=models, runs=runs,
                               mim=kit.model_name("cap_mim_m3_1"), resistor=kit.model_name("res_high_po_0p35"))


def passive_coefficients(text):
    """The MiM's ca (F/um2) and dw (um) and the resistor's ohms at zero length and per um, at each temperature."""
    out = {}
    for block in text.split("TEMPERATURE ")[1:]:
        temperature = float(block.split()[0])
        found = dict(re.findall(r"(?m)^@(\S+) = (\S+)$", block))
        currents = dict(re.findall(r"(?m)^i\((\w+)\) = (\S+)$", block))
        try:
            small, large = float(found["c.xc1.c1[capacitance]"]), float(found["c.xc2.c1[capacitance]"])
            short, long = -1 / float(currents["vs"]), -1 / float(currents["vl"])
        except (KeyError, ValueError):
            raise TableError(f"the passive run printed no capacitance or resistance at {temperature:g} C") from None
        root = (math.sqrt(large) - math.sqrt(small)) / 10
        per_um = (long - short) / 15
        out[f"{temperature:g}"] = {"ca": root ** 2, "dw": math.sqrt(small) / root - 10,
                                   "r0": short - 5 * per_um, "r_per_um": per_um}
    if sorted(out) != sorted(f"{temperature:g}" for temperature in TEMPERATURES):
        raise TableError("the passive run missed a temperature")
    return out


def build_passives(process, passives, folder):
    run = Path(folder) / process / f"passives_{passives}"
    run.mkdir(parents=True, exist_ok=True)
    kit.write_section(process, run / "models.spice", passives=passives)
    (run / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset numdgt=10\n")
    (run / "passives.sp").write_text(passive_deck(process, passives, (run / "models.spice").resolve()))
    try:
        done = subprocess.run(["ngspice", "-b", "passives.sp"], cwd=run, capture_output=True, text=True,
                              timeout=RUN_SECONDS, env=dict(os.environ, SPICE_USERINIT_DIR=str(run)))
    except FileNotFoundError:
        raise TableError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise TableError(f"{run}: ngspice ran past {RUN_SECONDS} s") from None
    (run / "passives.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise TableError(f"{run}: ngspice failed: {done.stderr.strip()[-200:]}")
    return (process, passives), passive_coefficients(done.stdout)


def axes():
    """The grid as the loader checks it."""
    return {"format": FORMAT, "widths": WIDTHS, "lengths": LENGTHS, "bodies": BODIES, "drains": DRAINS,
            "gate_step": GATE_STEP, "gate_top": GATE_TOP, "cap_every": CAP_EVERY, "temperatures": TEMPERATURES,
            "dc": DC, "capacitances": CAPACITANCES, "reference_sa": REFERENCE_SA, "strip": arrangement.STRIP_UM}


def build(folder="build/tables", jobs=1, processes=kit.PROCESSES, cut=None):
    """Every process, kind, temperature and group, the NMOS runs first because they take the longest.

    With a cut, {(process, kind, temperature): cells}, only its cells at its settings, with the cut's index in place
    of axes.json."""
    folder = Path(folder)
    if cut is not None:
        cut = in_grid_order(checked_cut(cut))
        if (folder / "axes.json").is_file():
            raise TableError(f"{folder} holds the whole grid; a cut goes in a folder of its own")
        processes = [process for process in processes if any(key[0] == process for key in cut)]
    work = [(process, kind, temperature, group) for kind in KINDS for group in GROUPS for process in processes
            for temperature in TEMPERATURES if cut is None or (process, kind, temperature) in cut]
    folder.mkdir(parents=True, exist_ok=True)
    for index in ("axes.json", CUT_INDEX):
        (folder / index).unlink(missing_ok=True)
    corners = [(process, passives) for process in processes for passives in kit.PASSIVES]
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        done = list(pool.map(lambda job: build_one(*job, folder, None if cut is None else cut[job[:3]]), work))
        found = dict(pool.map(lambda job: build_passives(*job, folder), corners))
    (folder / "passives.json").write_text(json.dumps({f"{process} {passives}": values for
                                                      (process, passives), values in found.items()}, indent=1) + "\n")
    if cut is None:
        (folder / "axes.json").write_text(json.dumps(axes(), indent=1) + "\n")
    else:
        cells = {_key(*setting): [list(cell) for cell in held] for setting, held in cut.items()}
        (folder / CUT_INDEX).write_text(json.dumps({"axes": axes(), "cells": cells}, indent=1) + "\n")
    return sorted({process for process, _, _ in done}, key=list(processes).index)


# CUTS
# A cut holds some cells of the grid, each the nodes W and L of one kind at one process and temperature, with every
# stress class, VSB, VDS and VGS. Its index lists them, and its arrays hold those cells alone in the index's order.
# A lookup that reads a cell the cut does not hold raises, so NaN still means only a bias off the grid.
CUT_INDEX = "cut.json"


def _key(process, kind, temperature):
    return f"{process} {kind} {float(temperature):g}"


def _starts(kind, wf, l):
    """The lower node in W and in L of each finger's cell and its fraction past it; a size off the grid raises."""
    lengths = LENGTHS[kind]
    wf, l = (np.asarray(value, dtype=float) for value in (wf, l))
    for name, value, grid in (("wf", wf, WIDTHS), ("l", l, lengths)):
        bad = ~np.isfinite(value) | (value < grid[0] * (1 - 1e-9)) | (value > grid[-1] * (1 + 1e-9))
        if bad.any():
            raise TableError(f"{kind}: {name} = {float(value[bad].flat[0]):g} um is outside the tables' "
                             f"{grid[0]:g} to {grid[-1]:g} um")
    return (_cell(np.log(WIDTHS), np.log(np.clip(wf, WIDTHS[0], WIDTHS[-1]))),
            _cell(np.log(lengths), np.log(np.clip(l, lengths[0], lengths[-1]))))


def nodes(kind, wf, l):
    """The grid's nodes that a lookup of one finger reads: the nearest on both sides in W and in L."""
    (width, _), (length, _) = _starts(kind, [wf], [l])
    return {(WIDTHS[int(width[0]) + step], LENGTHS[kind][int(length[0]) + other])
            for step in (0, 1) for other in (0, 1)}


def checked_cut(cut):
    """A cut with every setting and cell checked against the grid, each setting's cells in the order given."""
    out = {}
    for setting, cells in cut.items():
        try:
            process, kind, temperature = setting
            temperature = float(temperature)
        except (TypeError, ValueError):
            raise TableError(f"{setting!r} is not a process, kind and temperature") from None
        if process not in kit.PROCESSES or kind not in KINDS or temperature not in TEMPERATURES:
            raise TableError(f"{_key(process, kind, temperature)} is not a setting of the grid")
        if (process, kind, temperature) in out:
            raise TableError(f"{_key(process, kind, temperature)} is given twice")
        held = []
        for cell in cells:
            try:
                width, length = (float(value) for value in cell)
            except (TypeError, ValueError):
                raise TableError(f"{_key(*setting)}: {cell!r} is not a W and an L") from None
            if width not in WIDTHS or length not in LENGTHS[kind]:
                raise TableError(f"{_key(*setting)}: W = {width:g} um, L = {length:g} um is not a node of the grid")
            if (width, length) in held:
                raise TableError(f"{_key(*setting)}: W = {width:g} um, L = {length:g} um is given twice")
            held.append((width, length))
        if not held:
            raise TableError(f"{_key(*setting)}: the cut holds no cell")
        out[process, kind, temperature] = held
    if not out:
        raise TableError("the cut holds no setting")
    return out


def in_grid_order(cut):
    return {(process, kind, temperature): sorted(set(cells), key=lambda cell: (WIDTHS.index(cell[0]),
                                                                                LENGTHS[kind].index(cell[1])))
            for (process, kind, temperature), cells in cut.items()}


def read_cells(path):
    """A cut from a text file of lines of process, kind, temperature, W and L; a line that starts with # is a note."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no list of cells")
    cut = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        try:
            process, kind, temperature, width, length = fields
            setting, cell = (process, kind, float(temperature)), (float(width), float(length))
        except ValueError:
            raise TableError(f"{path}:{number}: {line!r} is not a process, kind, temperature, W and L") from None
        cut.setdefault(setting, set()).add(cell)
    try:
        return in_grid_order(checked_cut(cut))
    except TableError as error:
        raise TableError(f"{path}: {error}") from None


def write_cells(path, cut, note):
    """The text file that read_cells reads, with a note on its first line."""
    ordered = sorted(in_grid_order(checked_cut(cut)).items(),
                     key=lambda item: (kit.PROCESSES.index(item[0][0]), KINDS.index(item[0][1]),
                                       TEMPERATURES.index(item[0][2])))
    lines = [f"# {note}"] + [f"{process} {kind} {temperature:g} {width:g} {length:g}"
                             for (process, kind, temperature), cells in ordered for width, length in cells]
    Path(path).write_text("\n".join(lines) + "\n")


def index(folder):
    """What a folder's tables hold: None for the whole grid, or the cut's {(process, kind, temperature): cells}."""
    folder = Path(folder)
    whole, cut = folder / "axes.json", folder / CUT_INDEX
    if whole.is_file() and cut.is_file():
        raise TableError(f"{folder}: both the whole grid's index and a cut's, run make tables")
    if not cut.is_file():
        if not whole.is_file():
            raise TableError(f"{whole}: no tables, run make tables")
        try:
            stored = json.loads(whole.read_text())
        except ValueError:
            raise TableError(f"{whole}: not readable, run make tables") from None
        if not _same(stored, axes()):
            raise TableError(f"{whole}: the tables were built on another grid, run make tables")
        return None
    try:
        stored = json.loads(cut.read_text())
        found = {tuple(key.split(" ")): [tuple(cell) for cell in cells] for key, cells in stored["cells"].items()}
    except (ValueError, KeyError, TypeError, AttributeError):
        raise TableError(f"{cut}: not readable, run make tables-ci") from None
    if not _same(stored.get("axes"), axes()):
        raise TableError(f"{cut}: the cut was built on another grid, run make tables-ci")
    try:
        return checked_cut(found)
    except TableError as error:
        raise TableError(f"{cut}: {error}, run make tables-ci") from None


def require_whole(folder, command):
    """Refuses a folder of tables that is not the whole grid, for a command that may read any cell."""
    if index(folder) is not None:
        raise TableError(f"{folder} holds a cut of the device tables, which the tests read; {command} needs the "
                         f"whole grid, run make tables")


# LOOKUPS
def _same(stored, expected):
    return json.loads(json.dumps(expected)) == stored


class Grid:
    """The tables of one kind at every process and temperature that a caller names, stacked for vectorised lookups.

    Lookups are multilinear on the axes log W, log L, stress class, |VSB|, |VDS| and |VGS|. A size off the grid
    raises, and so does a lookup in a cell that a cut does not hold; a bias off the grid gives NaN, which the
    caller counts as a failed point."""

    def __init__(self, folder, kind, settings):
        folder = Path(folder)
        if kind not in KINDS:
            raise TableError(f"{kind!r} has no tables")
        cut = index(folder)
        remedy = "run make tables" if cut is None else "run make tables-ci"
        self.folder, self.kind, self.settings = folder, kind, list(settings)
        self.lengths, self.bodies = np.array(LENGTHS[kind]), np.array(BODIES[kind])
        self.gate_axis = gates()
        self.cap_axis = self.gate_axis[::CAP_EVERY]
        shape = (len(WIDTHS), len(self.lengths), 2, len(self.bodies), len(DRAINS))
        self.held = None if cut is None else np.zeros((len(self.settings), len(WIDTHS), len(self.lengths)), bool)
        # Cells outside a cut hold NaN, but lookups check the cut before they read.
        blank = np.empty if cut is None else lambda size, dtype: np.full(size, np.nan, dtype)
        self.direct = blank((len(self.settings),) + shape + (len(self.gate_axis), len(DC)), np.float32)
        self.capacitance = blank((len(self.settings),) + shape + (len(self.cap_axis), len(CAPACITANCES)), np.float32)
        for position, (process, temperature) in enumerate(self.settings):
            cells = None
            if cut is not None:
                cells = cut.get((process, kind, float(temperature)))
                if cells is None:
                    raise TableError(f"{folder}: the cut holds no {kind} at {process}, {temperature:g} C, {remedy}")
                for width, length in cells:
                    self.held[position, WIDTHS.index(width), LENGTHS[kind].index(length)] = True
            for group, store in (("dc", self.direct), ("caps", self.capacitance)):
                path = folder / process / f"{kind}_{float(temperature):g}_{group}.npy"
                if not path.is_file():
                    raise TableError(f"{path}: no table of {kind} at {process}, {temperature:g} C, {remedy}")
                try:
                    array = np.load(path, mmap_mode="r")
                except ValueError as error:
                    raise TableError(f"{path}: not readable ({error})") from None
                expected = (shape if cells is None else (len(cells),) + shape[2:]) + store.shape[-2:]
                if array.shape != expected or array.dtype != np.float32:
                    raise TableError(f"{path}: shape {array.shape} of {array.dtype}, not {expected}")
                array = np.asarray(array)
                if not np.isfinite(array).all():
                    raise TableError(f"{path}: a table of {kind} holds a value that is not finite, {remedy}")
                if cells is None:
                    store[position] = array
                else:
                    for cell, (cell_width, cell_length) in enumerate(cells):
                        store[position, WIDTHS.index(cell_width), LENGTHS[kind].index(cell_length)] = array[cell]

    def place(self, wf, l, stress):
        """Corner indices and weights of each device's size and stress class; a size off the grid raises."""
        stress = np.asarray(stress, dtype=float)
        width, length = _starts(self.kind, wf, l)
        if not np.isfinite(stress).all():
            raise TableError(f"{self.kind}: a stress class is not finite")
        return width, length, (np.zeros_like(stress, dtype=int), stress)

    def check_held(self, setting, width, length):
        """Raises on the first query whose cell, the nodes on both sides in W and L, a cut does not hold."""
        setting, width, length = np.broadcast_arrays(np.asarray(setting, dtype=np.int64), width, length)
        for step in (0, 1):
            for other in (0, 1):
                missing = ~self.held[setting, width + step, length + other]
                if missing.any():
                    first = np.flatnonzero(missing)[0]
                    process, temperature = self.settings[int(setting.flat[first])]
                    raise TableError(f"{self.kind} W = {WIDTHS[int(width.flat[first]) + step]:g} um, "
                                     f"L = {LENGTHS[self.kind][int(length.flat[first]) + other]:g} um at {process}, "
                                     f"{float(temperature):g} C is not in the cut of the grid in {self.folder}; "
                                     f"tests/cases/table_cells.py lists the cells that the tests read")

    def lookup(self, setting, size, vgs, vds, vsb=0.0, capacitances=False):
        """Quantities of one finger at each query, last axis in the order of DC (or CAPACITANCES); NaN off the grid.

        VGS, VDS and VSB are magnitudes, positive for a PMOS as for an NMOS. setting indexes the settings given at
        load; size is what place gave for the same queries."""
        (w0, wt), (l0, lt), (c0, ct) = size
        vgs, vds, vsb, setting = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (vgs, vds, vsb)),
                                                     np.asarray(setting))
        if self.held is not None:
            self.check_held(setting, w0, l0)
        axis, table = (self.cap_axis, self.capacitance) if capacitances else (self.gate_axis, self.direct)
        # A reversed device (a negative magnitude) is off the grid as well.
        inside = ((vgs >= axis[0]) & (vgs <= axis[-1] + 1e-12) & (vds >= DRAINS[0] - 1e-12)
                  & (vds <= DRAINS[-1] + 1e-12) & (vsb >= -1e-12) & (vsb <= self.bodies[-1] + 1e-12))
        g0, gt = _cell(axis, np.clip(vgs, axis[0], axis[-1]))
        d0, dt = _cell(np.array(DRAINS), np.clip(vds, DRAINS[0], DRAINS[-1]))
        steps = [(w0, wt), (l0, lt), (c0, ct)]
        if len(self.bodies) > 1:
            steps.append(_cell(self.bodies, np.clip(vsb, self.bodies[0], self.bodies[-1])))
        else:
            steps.append((np.zeros(vsb.shape, dtype=int), None))
        steps += [(d0, dt), (g0, gt)]
        strides = np.array(table.strides[:-1]) // table.strides[-2]
        rows = table.reshape(-1, table.shape[-1])
        base = setting.astype(np.int64) * strides[0]
        offsets, weights = np.zeros(1, dtype=np.int64), np.ones(vgs.shape + (1,))
        for stride, (start, fraction) in zip(strides[1:], steps):
            base = base + np.asarray(start, dtype=np.int64) * stride
            if fraction is None:
                continue
            fraction = np.broadcast_to(fraction, vgs.shape)[..., None]
            offsets = np.concatenate([offsets, offsets + stride])
            weights = np.concatenate([weights * (1 - fraction), weights * fraction], axis=-1)
        # take is faster than fancy indexing here; the sum runs in float64, which Newton's last steps need
        gathered = np.take(rows, base[..., None] + offsets, axis=0)
        total = np.matmul(weights[..., None, :], gathered)[..., 0, :]
        if not capacitances:
            total[..., :len(CURRENTS)] = np.exp(total[..., :len(CURRENTS)])
        return np.where(inside[..., None], total, np.nan)


def _cell(grid, value):
    """The lower node and the fraction past it of each value on a sorted grid."""
    grid = np.asarray(grid, dtype=float)
    start = np.clip(np.searchsorted(grid, value, side="right") - 1, 0, len(grid) - 2)
    return start, (value - grid[start]) / (grid[start + 1] - grid[start])


class Table:
    """Lookups of one finger at one process and temperature, at the reference stress class and zero VSB."""

    def __init__(self, folder, process, kind, temperature):
        if float(temperature) not in TEMPERATURES:
            raise TableError(f"no {kind} at {temperature:g} C")
        self.kind = kind
        self.grid = Grid(folder, kind, [(process, float(temperature))])

    def lookup(self, wf, l, vgs, vds, vsb=0.0):
        """Every quantity of one finger at |VGS|, |VDS| and |VSB|, with signs dropped."""
        values = {"wf": wf, "l": l, "vgs": vgs, "vds": vds, "vsb": vsb}
        for name, value in values.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise TableError(f"{self.kind}: {name} = {value!r} is no number")
        size = self.grid.place([wf], [l], [0.0])
        limits = {"vgs": (0.0, GATE_TOP), "vds": (DRAINS[0], DRAINS[-1]),
                  "vsb": (BODIES[self.kind][0], BODIES[self.kind][-1])}
        for name, (low, high) in limits.items():
            if not low <= abs(values[name]) <= high:
                raise TableError(f"{self.kind}: {name} = {values[name]!r} is outside the table's {low:g} to {high:g}")
        vgs, vds, vsb = abs(vgs), abs(vds), abs(vsb)
        direct = self.grid.lookup(0, size, [vgs], [vds], [vsb])[0]
        found = dict(zip(CAPACITANCES, map(float, self.grid.lookup(0, size, [vgs], [vds], [vsb],
                                                                   capacitances=True)[0])))
        return {**dict(zip(DC, map(float, direct))), **terminal_capacitances(found)}


def terminal_capacitances(found):
    """Gate to source, drain and body with the overlaps, and the two junctions, from one finger's quantities."""
    gate_body = -(found["cgg"] + found["cgd"] + found["cgs"])
    return {"cgs": max(-found["cgs"], 0.0) + found["cgso"], "cgd": max(-found["cgd"], 0.0) + found["cgdo"],
            "cgb": max(-gate_body, 0.0) + found["cgbo"], "cdb": found["capbd"], "csb": found["capbs"]}
