import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from linsize import kit, tables

ROOT = Path(__file__).resolve().parents[1]
FOLDER = ROOT / "build/tables"

# Fingers between the grid's nodes, in the batch deck's instance form: the old tables' two cases at the reference
# stress class with source and body together, two more with the NMOS source 0.15 V above its body, and an NMOS
# halfway along the stress line. Each entry is kind, W, L, place on the stress line, and the gate, drain and source voltages.
CASES = {"x1": ("nfet_01v8_lvt", 2.0, 0.8, 0.0, (0.55, 0.45, 0.0)),
         "x2": ("pfet_01v8_lvt", 3.0, 1.5, 0.0, (-0.6, -0.55, 0.0)),
         "x3": ("nfet_01v8_lvt", 2.0, 0.8, 0.0, (0.55, 0.6, 0.15)),
         "x4": ("pfet_01v8_lvt", 3.5, 1.3, 0.0, (-0.6, -0.55, 0.0)),
         "x5": ("nfet_01v8_lvt", 2.0, 0.8, 0.5, (0.55, 0.6, 0.15))}
FIELDS = ("id", "gm", "gds", "vdsat", "cgs")
TOLERANCE = {"id": 0.03, "gm": 0.03, "vdsat": 0.03, "cgs": 0.03, "gds": 0.10}


def stress_sa(length, fraction):
    """The sa (= sb) of a finger at a given place on the line between the two stress classes."""
    low, high = (tables.rho(value, value, length) for value in tables.class_sa(length))
    return 2 / (low + fraction * (high - low)) - length / 2


def direct(folder):
    run = folder / "direct"
    run.mkdir(exist_ok=True)
    lines = ["* fingers at the lookups' points", *kit.section_lines("tt"), ".temp 27"]
    for name, (kind, width, length, fraction, (gate, drain, source)) in CASES.items():
        lines += [f"Vg{name} g{name} 0 {gate:g}", f"Vd{name} d{name} 0 {drain:g}", f"Vs{name} s{name} 0 {source:g}"]
        finger = tables.instance(kind, width, length, stress_sa(length, fraction), f"d{name}", f"g{name}", "0")
        lines.append(f"X{name[1:]} " + finger.replace(" 0 0 ", f" s{name} 0 ", 1))
    lines += [".control", "op"] + [f"print @m.x{name[1:]}.m{kit.model_name(kind)}[{field}]"
                                   for name, (kind, *_) in CASES.items() for field in FIELDS] + [".endc", ".end"]
    (run / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset numdgt=10\n")
    (run / "op.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "op.sp"], cwd=run, capture_output=True, text=True, timeout=300,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(run)))
    found = {(name, field): abs(float(value)) for name, field, value in
             re.findall(r"(?m)^@m\.(x\d)\.\S+\[(\w+)\] = (\S+)", done.stdout)}
    assert len(found) == len(CASES) * len(FIELDS), done.stdout[-2000:]
    return found


@pytest.fixture(scope="module")
def compared(tmp_path_factory):
    found = direct(tmp_path_factory.mktemp("direct"))
    looked = {}
    for name, (kind, width, length, fraction, (gate, drain, source)) in CASES.items():
        grid = tables.Grid(FOLDER, kind, [("tt", 27.0)])
        size = grid.place([width], [length], [fraction])
        bias = ([abs(gate - source)], [abs(drain - source)], [abs(source)])
        caps = dict(zip(tables.CAPACITANCES, grid.lookup([0], size, *bias, capacitances=True)[0]))
        looked[name] = {**dict(zip(tables.DC, grid.lookup([0], size, *bias)[0])), "cgs": abs(caps["cgs"])}
    return found, looked


@pytest.mark.parametrize("name, field", [(name, field) for name in CASES for field in FIELDS])
def test_lookup_between_the_nodes_against_a_direct_op(compared, name, field):
    found, looked = compared
    assert looked[name][field] == pytest.approx(found[name, field], rel=TOLERANCE[field])


@pytest.mark.parametrize("arguments, message", [
    ((0.99, 1.0, 0.5, 0.5), "wf = 0.99 um is outside the tables' 1 to 8 um"),
    ((1.0, 8.1, 0.5, 0.5), "l = 8.1 um is outside the tables' 0.5 to 8 um"),
    ((1.0, 0.45, 0.5, 0.5), "l = 0.45 um is outside the tables' 0.5 to 8 um"),
    ((1.0, 1.0, 0.5, 1.33), "vds = 1.33 is outside the table's 0.02 to 1.32"),
    ((1.0, 1.0, 1.11, 0.5), "vgs = 1.11 is outside the table's 0 to 1.1"),
    ((1.0, 1.0, 0.5, 0.5, 0.31), "vsb = 0.31 is outside the table's 0 to 0.3"),
    ((float("nan"), 1.0, 0.5, 0.5), "wf = nan is no number"),
])
def test_size_or_bias_outside_the_grid_fails(arguments, message):
    table = tables.Table(FOLDER, "tt", "nfet_01v8_lvt", 27)
    with pytest.raises(tables.TableError, match=re.escape(message)):
        table.lookup(*arguments)


def test_edges_of_the_grid_are_inside():
    table = tables.Table(FOLDER, "tt", "nfet_01v8_lvt", 27)
    assert table.lookup(1.0, 0.5, 0.0, 0.02)["id"] > 0
    assert table.lookup(8.0, 8.0, 1.1, 1.32, 0.3)["id"] > 0


def test_every_bin_edge_inside_the_space_is_a_node_with_one_just_below():
    for edge in (3.0, 5.0, 7.0):
        assert edge in tables.WIDTHS and round(edge - 0.01, 6) in tables.WIDTHS
    for kind, edges in (("nfet_01v8_lvt", (1.0, 2.0, 4.0, 8.0)), ("pfet_01v8_lvt", (0.5, 1.0, 1.5, 2.0))):
        for edge in edges:
            assert edge in tables.LENGTHS[kind] and round(edge - 0.01, 6) in tables.LENGTHS[kind]


def test_missing_table_or_temperature_fails(tmp_path):
    with pytest.raises(tables.TableError, match="no tables, run make tables"):
        tables.Table(tmp_path, "tt", "nfet_01v8_lvt", 27)
    with pytest.raises(tables.TableError, match="no nfet_01v8_lvt at 50 C"):
        tables.Table(FOLDER, "tt", "nfet_01v8_lvt", 50)


def test_a_raw_file_that_is_cut_short_fails(tmp_path):
    path = tmp_path / "cut.raw"
    path.write_bytes(b"Title: x\nPlotname: DC\nFlags: real\nNo. Variables: 2\nNo. Points: 3\nVariables:\n"
                     b"\t0\tv(v-sweep)\tvoltage\n\t1\t@m.x1.m[id]\tcurrent\nBinary:\n" + bytes(8 * 5))
    with pytest.raises(tables.TableError, match="5 values, not 3 points of 2 variables"):
        tables.read_raw(path)


def test_a_reversed_bias_reads_nan():
    grid = tables.Grid(FOLDER, "nfet_01v8_lvt", [("tt", 27.0)])
    size = grid.place([2.0, 2.0, 2.0], [1.0, 1.0, 1.0], [0.0, 0.0, 0.0])
    found = grid.lookup([0, 0, 0], size, [0.5, -0.5, 0.5], [0.5, 0.5, -0.5])
    assert found[0, 0] > 0 and np.isnan(found[1]).all() and np.isnan(found[2]).all()


PASSIVE_TEXT = "".join(f"TEMPERATURE {temperature:g}\n@c.xc1.c1[capacitance] = {2e-15 * 10.15 ** 2:.6e}\n"
                       f"@c.xc2.c1[capacitance] = {2e-15 * 20.15 ** 2:.6e}\ni(vs) = {-1 / 6000:.9e}\n"
                       f"i(vl) = {-1 / 21000:.9e}\n" for temperature in tables.TEMPERATURES)


def test_the_passive_coefficients_come_back_from_their_own_figures():
    found = tables.passive_coefficients(PASSIVE_TEXT)["27"]
    assert found["ca"] == pytest.approx(2e-15, rel=1e-5) and found["dw"] == pytest.approx(0.15, abs=1e-4)
    assert found["r_per_um"] == pytest.approx(1000.0, rel=1e-6) and found["r0"] == pytest.approx(1000.0, rel=1e-5)


@pytest.mark.parametrize("text, message", [
    (PASSIVE_TEXT.split("TEMPERATURE 85")[0], "missed a temperature"),
    (PASSIVE_TEXT.replace("i(vl) = ", "i(vl) = garbled", 1), "no capacitance or resistance at -40 C"),
    (PASSIVE_TEXT.replace("@c.xc2.c1[capacitance]", "@c.xc9.c1[capacitance]"), "no capacitance or resistance")])
def test_a_passive_run_that_misses_or_garbles_a_figure_fails(text, message):
    with pytest.raises(tables.TableError, match=re.escape(message)):
        tables.passive_coefficients(text)
