import json
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from linsize import cli, kit, tables

ROOT = Path(__file__).resolve().parents[1]
# The cut of the grid that make tables-ci builds; tests/cases/table_cells.py runs the suite on the whole grid.
FOLDER = Path(os.environ.get("LINSIZE_TABLES", ROOT / "build/tables_ci"))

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


# CUTS
SMALL = {"nfet_01v8_lvt": [(1.0, 0.5), (1.0, 0.7), (1.7, 0.5), (1.7, 0.7)],
         "pfet_01v8_lvt": [(1.0, 0.35), (1.0, 0.42), (1.7, 0.35), (1.7, 0.42)]}


def test_a_lookup_in_a_cell_that_the_cut_holds_reads_it(tmp_path, plain_tables):
    table = tables.Table(plain_tables(tmp_path, SMALL), "tt", "nfet_01v8_lvt", 27)
    found = table.lookup(1.69, 0.69, 0.5, 0.5, 0.1)
    assert found["id"] == pytest.approx(1e-6, rel=1e-5) and found["vdsat"] == pytest.approx(1e-6, rel=1e-5)


@pytest.mark.parametrize("wf, l, cell", [(1.7, 0.6, "W = 2.99 um, L = 0.5 um"), (1.2, 0.7, "W = 1 um, L = 0.99 um"),
                                         (1.71, 0.5, "W = 2.99 um, L = 0.5 um")])
def test_a_lookup_just_past_the_cut_names_the_cell(tmp_path, plain_tables, wf, l, cell):
    # A finger on a node reads the next node as well, with no weight.
    table = tables.Table(plain_tables(tmp_path, SMALL), "tt", "nfet_01v8_lvt", 27)
    with pytest.raises(tables.TableError, match=re.escape(f"nfet_01v8_lvt {cell} at tt, 27 C is not in the cut of "
                                                          f"the grid in {tmp_path};")):
        table.lookup(wf, l, 0.5, 0.5)


def test_a_cell_missing_at_one_setting_is_named_with_it(tmp_path, plain_tables):
    cells = {**SMALL, ("ss", "nfet_01v8_lvt", -40.0): SMALL["nfet_01v8_lvt"][:3]}
    folder = plain_tables(tmp_path, cells, settings=(("tt", 27.0), ("ss", -40.0)))
    grid = tables.Grid(folder, "nfet_01v8_lvt", [("tt", 27.0), ("ss", -40.0)])
    size = grid.place([1.2, 1.2], [0.6, 0.6], [0.0, 0.0])
    assert np.isfinite(grid.lookup([0, 0], size, [0.5, 0.5], [0.5, 0.5])).all()
    with pytest.raises(tables.TableError, match=re.escape("nfet_01v8_lvt W = 1.7 um, L = 0.7 um at ss, -40 C")):
        grid.lookup([0, 1], size, [0.5, 0.5], [0.5, 0.5])


def test_in_a_cut_nan_means_a_bias_off_the_grid_alone(tmp_path, plain_tables):
    grid = tables.Grid(plain_tables(tmp_path, SMALL), "nfet_01v8_lvt", [("tt", 27.0)])
    size = grid.place([1.2, 1.2, 1.2], [0.6, 0.6, 0.6], [0.0, 0.0, 0.0])
    found = grid.lookup([0, 0, 0], size, [0.5, 1.11, 0.5], [0.5, 0.5, -0.5])
    assert np.isfinite(found[0]).all() and np.isnan(found[1]).all() and np.isnan(found[2]).all()
    with pytest.raises(tables.TableError, match="W = 2.99 um, L = 0.5 um at tt, 27 C is not in the cut"):
        grid.lookup([0], grid.place([2.0], [0.6], [0.0]), [1.11], [0.5])


def cut_index(folder):
    return json.loads((folder / tables.CUT_INDEX).read_text())


def garbled_index(change):
    def garble(folder):
        index = cut_index(folder)
        change(index)
        (folder / tables.CUT_INDEX).write_text(json.dumps(index))
    return garble


@pytest.mark.parametrize("garble, message", [
    (lambda folder: (folder / tables.CUT_INDEX).write_text("{ not json"), "cut.json: not readable, run make tables-ci"),
    (garbled_index(lambda index: index.pop("cells")), "cut.json: not readable"),
    (garbled_index(lambda index: index["axes"].update(gate_step=0.02)), "cut.json: the cut was built on another grid"),
    (garbled_index(lambda index: index["cells"]["tt nfet_01v8_lvt 27"].__setitem__(0, [1.1, 0.5])),
     "W = 1.1 um, L = 0.5 um is not a node of the grid"),
    (garbled_index(lambda index: index["cells"]["tt nfet_01v8_lvt 27"].__setitem__(0, [1.0, 0.7])),
     "W = 1 um, L = 0.7 um is given twice"),
    (garbled_index(lambda index: index["cells"].update({"tt nfet_01v8_lvt 30": [[1.0, 0.5]]})),
     "tt nfet_01v8_lvt 30 is not a setting of the grid"),
    (garbled_index(lambda index: index["cells"].__setitem__("tt nfet_01v8_lvt 27", [])), "the cut holds no cell"),
    (garbled_index(lambda index: index["cells"].pop("tt nfet_01v8_lvt 27")),
     "the cut holds no nfet_01v8_lvt at tt, 27 C, run make tables-ci"),
    (garbled_index(lambda index: index["cells"]["tt nfet_01v8_lvt 27"].pop()),
     "nfet_01v8_lvt_27_dc.npy: shape (4, 2, 4, 18, 111, 5) of float32, not (3, 2, 4, 18, 111, 5)"),
    (lambda folder: (folder / "axes.json").write_text(json.dumps(tables.axes())),
     "both the whole grid's index and a cut's"),
    (lambda folder: (folder / "tt" / "nfet_01v8_lvt_27_caps.npy").unlink(),
     "no table of nfet_01v8_lvt at tt, 27 C, run make tables-ci"),
])
def test_a_missing_or_garbled_cut_fails(tmp_path, plain_tables, garble, message):
    folder = plain_tables(tmp_path, SMALL)
    tables.Grid(folder, "nfet_01v8_lvt", [("tt", 27.0)])
    garble(folder)
    with pytest.raises(tables.TableError, match=re.escape(message)):
        tables.Grid(folder, "nfet_01v8_lvt", [("tt", 27.0)])


def test_a_cut_with_a_value_that_is_not_finite_in_a_cell_it_holds_fails(tmp_path, plain_tables):
    folder = plain_tables(tmp_path, SMALL)
    path = folder / "tt" / "nfet_01v8_lvt_27_dc.npy"
    values = np.load(path)
    values[3, 1, 2, 17, 110, 4] = np.inf
    np.save(path, values)
    with pytest.raises(tables.TableError, match="nfet_01v8_lvt_27_dc.npy: a table of nfet_01v8_lvt holds a value "
                                                "that is not finite, run make tables-ci"):
        tables.Grid(folder, "nfet_01v8_lvt", [("tt", 27.0)])


# BUILDING A CUT
CUT_CELLS = [(1.0, 0.35), (1.7, 0.42)]


def test_a_cut_run_holds_its_cells_in_their_order(tmp_path):
    tables.build_one("tt", "pfet_01v8_lvt", 27.0, "dc", tmp_path, CUT_CELLS)
    values = np.load(tmp_path / "tt" / "pfet_01v8_lvt_27_dc.npy")
    assert values.shape == (2, 2, 1, len(tables.DRAINS), len(tables.gates()), len(tables.DC))
    # The wider finger carries more current at the same bias, in the log.
    assert (values[1, 0, 0, -1, -1, 0] > values[0, 0, 0, -1, -1, 0]) and np.isfinite(values).all()


def garbled_raw(change):
    read = tables.read_raw

    def garbled(path):
        names, values = read(path)
        return change(list(names), values.copy())
    return garbled


def without_column(names, values):
    gone = next(index for index, name in enumerate(names) if name.startswith("@m.xp1_1_1."))
    return names[:gone] + names[gone + 1:], np.delete(values, gone, axis=1)


def with_nan(names, values):
    values[7, -1] = np.nan
    return names, values


@pytest.mark.parametrize("change, message", [
    (without_column, "no @m.xp1_1_1.m"),
    (with_nan, "a quantity is not finite"),
    (lambda names, values: (names, values[:-1]), "110 gate points, not 111"),
])
def test_a_garbled_sweep_of_a_cut_fails(tmp_path, monkeypatch, change, message):
    # xp1_1_1 is the PMOS at W = 1.7 um, L = 0.42 um in the class beside one dummy.
    monkeypatch.setattr(tables, "read_raw", garbled_raw(change))
    with pytest.raises(tables.TableError, match=re.escape(message)):
        tables.build_one("tt", "pfet_01v8_lvt", 27.0, "dc", tmp_path, CUT_CELLS)
    assert not (tmp_path / "tt" / "pfet_01v8_lvt_27_dc.npy").exists()


def test_a_cut_goes_in_a_folder_of_its_own(tmp_path, plain_tables):
    folder = plain_tables(tmp_path, kinds=("pfet_01v8_lvt",))
    with pytest.raises(tables.TableError, match="holds the whole grid; a cut goes in a folder of its own"):
        tables.build(folder, cut={("tt", "pfet_01v8_lvt", 27.0): CUT_CELLS})
    assert (folder / "axes.json").is_file()


# LISTS OF CELLS
def test_the_committed_list_of_cells_reads_and_names_its_command():
    path = ROOT / "tests/cases/table_cells.txt"
    assert tables.read_cells(path)
    assert path.read_text().startswith("# Written by `python tests/cases/table_cells.py`")


@pytest.mark.parametrize("text, message", [
    ("tt nfet_01v8_lvt 27 1 0.5 extra\n", ":1: 'tt nfet_01v8_lvt 27 1 0.5 extra' is not a process, kind, temperature"),
    ("# note\ntt nfet_01v8_lvt 27 one 0.5\n", ":2: 'tt nfet_01v8_lvt 27 one 0.5' is not a process"),
    ("tt nfet_01v8_lvt 27 1.1 0.5\n", "W = 1.1 um, L = 0.5 um is not a node of the grid"),
    ("xx nfet_01v8_lvt 27 1 0.5\n", "xx nfet_01v8_lvt 27 is not a setting of the grid"),
    ("# only a note\n", "the cut holds no setting"),
])
def test_a_garbled_list_of_cells_fails(tmp_path, text, message):
    path = tmp_path / "cells.txt"
    path.write_text(text)
    with pytest.raises(tables.TableError, match=re.escape(message)):
        tables.read_cells(path)


def test_a_missing_list_of_cells_fails(tmp_path):
    with pytest.raises(tables.TableError, match="no list of cells"):
        tables.read_cells(tmp_path / "absent.txt")


def test_the_cut_adds_the_cells_of_the_sizing_at_every_setting(tmp_path, monkeypatch, capsys):
    path = tmp_path / "cells.txt"
    path.write_text("tt pfet_01v8_lvt 27 1 0.35\nss nfet_01v8_lvt -40 1 0.5\n")
    built = {}

    def build(folder, jobs, cut):
        built.update(cut)
        return []

    monkeypatch.setattr(tables, "build", build)
    monkeypatch.setattr(tables, "index", lambda folder: built)
    assert cli.main(["tables", "--folder", str(tmp_path / "cut"), "--cut", str(path), "--sizing",
                     str(ROOT / "tests/cases/sizing_arranged.toml")]) == 0
    # M1 and M2 are 4.4 by 0.65 um and M3 and M4 4 by 1.35 um.
    assert {(4.0, 0.5), (4.99, 0.7), (1.0, 0.5)} <= set(built["ss", "nfet_01v8_lvt", -40.0])
    assert {(4.0, 1.2), (4.99, 1.49), (1.0, 0.35)} <= set(built["tt", "pfet_01v8_lvt", 27.0])
    assert len(built) == 2


def test_a_sizing_without_a_cut_is_refused(tmp_path, capsys):
    assert cli.main(["tables", "--folder", str(tmp_path), "--sizing", str(ROOT / "designs/ota/sizing.toml")]) == 1
    assert "--sizing adds the cells of a sizing to a cut, and needs --cut" in capsys.readouterr().err


# COMMANDS THAT NEED THE WHOLE GRID
@pytest.mark.parametrize("command", [["size", str(ROOT / "designs/ota/sizing.toml"), "--quiet"], ["bench"], ["agree"]],
                         ids=["size", "bench", "agree"])
def test_size_bench_and_agree_refuse_a_cut(tmp_path, plain_tables, capsys, command):
    folder = plain_tables(tmp_path / "cut", SMALL)
    arguments = command + ["--tables", str(folder), "--folder", str(tmp_path / "run")]
    if command[0] == "size":
        arguments += ["--output", str(tmp_path / "sized.toml")]
    assert cli.main(arguments) == 1
    error = capsys.readouterr().err
    assert (f"{folder} holds a cut of the device tables, which the tests read; linsize {command[0]} needs the "
            f"whole grid, run make tables") in error
    assert not (tmp_path / "sized.toml").exists()


@pytest.mark.parametrize("command", [["size", str(ROOT / "designs/ota/sizing.toml"), "--quiet"], ["bench"], ["agree"]],
                         ids=["size", "bench", "agree"])
def test_size_bench_and_agree_refuse_a_missing_grid(tmp_path, capsys, command):
    assert cli.main(command + ["--tables", str(tmp_path / "none"), "--folder", str(tmp_path / "run")]) == 1
    assert "no tables, run make tables" in capsys.readouterr().err
