"""gm/ID tables of one LVT finger over width, length, VDS and VGS, from ngspice DC sweeps."""

import concurrent.futures
import math
import os
import subprocess
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from . import kit

WIDTHS = (0.42, 0.6, 0.84, 1.2, 1.7, 2.4, 3.4, 4.8, 6.8)   # um, one finger
LENGTHS = (0.35, 0.5, 0.7, 1.0, 1.4, 2.0, 2.8, 4.0)        # um
DRAINS = (0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0)   # |VDS|, V
GATE_STEP = 0.01
GATE_TOP = 1.32                                              # |VGS| from 0 to the highest supply
TEMPERATURES = (-40.0, 27.0, 85.0)
KINDS = ("nfet_01v8_lvt", "pfet_01v8_lvt")
QUANTITIES = ("id", "gm", "gds", "vdsat", "cgg", "cgd", "cgs", "capbd")
RUN_SECONDS = 600


class TableError(ValueError):
    pass


def _instance(kind, width, length):
    return f"x{kind[0]}_{WIDTHS.index(width)}_{LENGTHS.index(length)}"


def deck(process, models):
    """One deck for one model section: every finger of both kinds on shared gate and drain nodes."""
    lines = [f"* LVT finger tables at {process}", f".include {models}",
             "Vg g 0 0", "Vd d 0 0", "Egn gn 0 g 0 -1", "Edn dn 0 d 0 -1"]
    saves, columns = [], {}
    for kind in KINDS:
        model = kit.model_name(kind)
        gate, drain = ("g", "d") if kind.startswith("n") else ("gn", "dn")
        for width in WIDTHS:
            for length in LENGTHS:
                name = _instance(kind, width, length)
                lines.append(f"X{name[1:]} {drain} {gate} 0 0 {model} w={width:g} l={length:g} nf=1")
                saves.append("save " + " ".join(f"@m.{name}.m{model}[{quantity}]" for quantity in QUANTITIES))
        for quantity in QUANTITIES:
            columns[kind, quantity] = " ".join(f"@m.{_instance(kind, width, length)}.m{model}[{quantity}]"
                                               for width in WIDTHS for length in LENGTHS)
    lines += [".control"] + saves
    drains = " ".join(f"{value:g}" for value in DRAINS)
    for temperature in TEMPERATURES:
        lines += [f"option temp={temperature:g}", f"foreach drain {drains}", "  alter vd dc = $drain",
                  f"  dc vg 0 {GATE_TOP:g} {GATE_STEP:g}"]
        # ngspice reads a letter, digit or dot after $drain as part of its name, so the drain ends each file name.
        lines += [f"  wrdata {quantity}_{kind}_{temperature:g}_$drain {vectors}"
                  for (kind, quantity), vectors in columns.items()]
        lines.append("end")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def build_one(process, folder):
    folder = Path(folder) / process
    folder.mkdir(parents=True, exist_ok=True)
    kit.write_section(process, folder / "models.spice")
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / "tables.sp").write_text(deck(process, (folder / "models.spice").resolve()))
    try:
        done = subprocess.run(["ngspice", "-b", "tables.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=RUN_SECONDS, env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    except FileNotFoundError:
        raise TableError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise TableError(f"{folder}: ngspice ran past {RUN_SECONDS} s") from None
    (folder / "tables.log").write_text(done.stdout + done.stderr)
    bad = [line for line in (done.stdout + done.stderr).splitlines()
           if line.lower().startswith(("error", "fatal")) or "failed" in line.lower() and "gmin" not in line.lower()]
    if done.returncode != 0 or bad:
        raise TableError(f"{folder}: ngspice failed: {(bad or [done.stderr.strip()[-200:]])[0]}")
    gates = int(round(GATE_TOP / GATE_STEP)) + 1
    arrays = {}
    for kind in KINDS:
        for temperature in TEMPERATURES:
            cube = np.empty((len(QUANTITIES), len(WIDTHS), len(LENGTHS), len(DRAINS), gates))
            for index, drain in enumerate(DRAINS):
                for number, quantity in enumerate(QUANTITIES):
                    path = folder / f"{quantity}_{kind}_{temperature:g}_{drain:g}"
                    if not path.is_file():
                        raise TableError(f"{path}: not written")
                    data = np.loadtxt(path)
                    if data.shape != (gates, 2 * len(WIDTHS) * len(LENGTHS)):
                        raise TableError(f"{path}: {data.shape} values, not {gates} rows of every finger")
                    cube[number, :, :, index, :] = data[:, 1::2].T.reshape(len(WIDTHS), len(LENGTHS), gates)
            arrays[f"{kind}_{temperature:g}"] = cube
    np.savez_compressed(Path(folder).parent / f"{process}.npz", **arrays)
    return process


def build(folder="build/tables", jobs=1, processes=kit.PROCESSES):
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        return list(pool.map(lambda process: build_one(process, folder), processes))


class Table:
    """Lookups of one process, kind and temperature, interpolated in log of each quantity.

    The axes are log W, log L, |VDS| and |VGS|; a current or capacitance is close to linear in log W and log L, and
    exponential in VGS in weak inversion, so the log keeps the error of a step small.
    """

    def __init__(self, folder, process, kind, temperature):
        path = Path(folder) / f"{process}.npz"
        if not path.is_file():
            raise TableError(f"{path}: no table, run make tables")
        key = f"{kind}_{float(temperature):g}"
        with np.load(path) as stored:
            if key not in stored:
                raise TableError(f"{path}: no {kind} at {temperature:g} C")
            cube = stored[key]
        gates = np.arange(cube.shape[-1]) * GATE_STEP
        axes = (np.log(WIDTHS), np.log(LENGTHS), np.array(DRAINS), gates)
        self.kind = kind
        self.interpolators = {quantity: RegularGridInterpolator(axes, np.log(np.maximum(np.abs(cube[index]), 1e-30)))
                              for index, quantity in enumerate(QUANTITIES)}

    def lookup(self, wf, l, vgs, vds):
        """Every quantity of one finger at |VGS| and |VDS|, with signs dropped."""
        limits = {"wf": (wf, WIDTHS), "l": (l, LENGTHS), "vds": (abs(vds), DRAINS), "vgs": (abs(vgs), (0.0, GATE_TOP))}
        for name, (value, grid) in limits.items():
            if not (isinstance(value, (int, float)) and math.isfinite(value)) or not grid[0] <= value <= grid[-1]:
                raise TableError(f"{self.kind}: {name} = {value!r} is outside the table's {grid[0]:g} to {grid[-1]:g}")
        point = (math.log(wf), math.log(l), abs(vds), abs(vgs))
        return {quantity: float(np.exp(interpolator(point))) for quantity, interpolator in self.interpolators.items()}
