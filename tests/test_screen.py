import dataclasses
import json
import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from linsize import batch, kit, screen, sizing, space, spec, tables

ROOT = Path(__file__).resolve().parents[1]
# The cut of the grid that make tables-ci builds; tests/cases/table_cells.py runs the suite on the whole grid.
TABLES = Path(os.environ.get("LINSIZE_TABLES", ROOT / "build/tables_ci"))
OTA = sizing.load(ROOT / "designs/ota/sizing.toml")
ROWS, CORNERS = spec.load(ROOT / "signoff/ota.toml")
POINTS = screen.binding_points(ROWS, CORNERS)
TT = spec.Point("tt", 27.0, 1.2)
HOT = spec.Point("fs", 85.0, 1.08)
BINDING = [spec.Point("sf", -40.0, 1.08), spec.Point("fs", -40.0, 1.08)]
# The cores that the run may use, which taskset can hold below the machine's count.
JOBS = min(8, len(os.sched_getaffinity(0)))
# Sizings of the agreement run whose count of points outside a tolerance is not zero, each a row of signoff/pending.
MISSES = {}


@pytest.fixture(scope="module")
def model():
    return screen.Model(POINTS, CORNERS, TABLES)


# PICKS OF THE WORST ERROR
def fake(values):
    return {"gain_db": np.array(values, dtype=float)}


def evaluated(values, points):
    return [{"gain_db": {point: [value] for point, value in zip(points, row)}} for row in values]


@pytest.mark.parametrize("errors, where", [([[0.5, 2.0]], (0, 1)), ([[2.0, 0.5]], (0, 0)),
                                           ([[0.5], [2.0]], (1, 0)), ([[2.0], [0.5]], (0, 0))])
def test_the_worst_error_is_the_largest_in_either_order(errors, where):
    points = [TT, HOT][:len(errors[0])]
    worst, outside = screen.agreement(fake(np.array(errors) + 60), evaluated([[60] * len(row) for row in errors],
                                                                              points), points, ("gain_db",))
    value, sizing_index, point, _, _ = worst["gain_db"]
    assert value == pytest.approx(2.0) and (sizing_index, points.index(point)) == where
    assert sum(outside) == 1


@pytest.mark.parametrize("errors", [[[math.nan, 2.0]], [[2.0, math.nan]]])
def test_a_missing_figure_is_the_worst_error_of_all(errors):
    worst, outside = screen.agreement(fake(np.array(errors) + 60), evaluated([[60, 60]], [TT, HOT]), [TT, HOT],
                                      ("gain_db",))
    assert math.isnan(worst["gain_db"][0]) and outside == [2]


@pytest.mark.parametrize("name, model_value, evaluator_value, counted", [
    ("gain_db", 61.01, 60.0, True), ("gain_db", 60.99, 60.0, False), ("gain_db", 58.99, 60.0, True),
    ("gbw_mhz", 5.26, 5.0, True), ("gbw_mhz", 5.24, 5.0, False), ("gbw_mhz", 4.74, 5.0, True),
    ("pm_deg", 63.01, 60.0, True), ("pm_deg", 62.99, 60.0, False),
    ("idd_ua", 25.76, 25.0, True), ("idd_ua", 25.74, 25.0, False),
    ("headroom_m5", 0.0301, 0.02, True), ("headroom_m5", 0.0299, 0.02, False),
    ("swing_vpp", 0.8701, 0.85, True), ("swing_vpp", 0.8301, 0.85, False)])
def test_a_point_just_past_a_tolerance_is_counted(name, model_value, evaluator_value, counted):
    _, outside = screen.agreement({name: np.array([[model_value]])}, [{name: {TT: [evaluator_value]}}], [TT], (name,))
    assert outside == [int(counted)]


@pytest.mark.parametrize("figures, message", [([{}], "gave no gain_db"), ([{"gain_db": {}}], "no gain_db at tt 27 C")])
def test_a_missing_evaluator_figure_fails(figures, message):
    with pytest.raises(screen.ScreenError, match=message):
        screen.agreement(fake([[60.0]]), figures, [TT], ("gain_db",))


# PARTS OF THE MODEL
def test_the_charge_matrix_sums_to_zero_by_row_and_column():
    caps = dict(zip(tables.INTRINSIC, (5.0, -1.0, -3.0, -2.0, 1.5, 1.0, -0.5, -0.2, -0.7)))
    matrix = screen.charge_matrix(caps)
    for terminal in "gdsb":
        assert sum(matrix[terminal, other] for other in "gdsb") == pytest.approx(0)
        assert sum(matrix[other, terminal] for other in "gdsb") == pytest.approx(0)
    assert matrix["d", "g"] == -2.0 and matrix["g", "d"] == -1.0


def test_the_crossing_of_one_pole_is_gain_times_pole_with_90_degrees():
    # A/(1 + j f/fp) crosses 1 at fp sqrt(A^2 - 1), where its phase is -atan(sqrt(A^2 - 1)).
    gain, pole = np.array([1000.0, 300.0]), np.array([5e3, 2e4])

    def transfer(frequency):
        return gain[:, None] / (1 + 1j * frequency / pole[:, None])

    frequency, phase = screen._crossing(transfer, 2)
    expected = pole * np.sqrt(gain ** 2 - 1)
    assert frequency == pytest.approx(expected, rel=1e-4)
    assert phase == pytest.approx(-np.degrees(np.arctan(np.sqrt(gain ** 2 - 1))), abs=1e-3)


def test_a_transfer_that_never_crosses_gives_nan():
    frequency, phase = screen._crossing(lambda f: np.full(f.shape, 2.0 + 0j), 1)
    assert math.isnan(frequency[0]) and math.isnan(phase[0])


def test_another_topology_is_refused():
    design = sizing.load(ROOT / "designs/ota/sizing.toml")
    devices = tuple(device if device.name != "M7" else type(device)(**{**device.__dict__, "nets": {**device.nets,
                                                                                                    "d": "n1"}})
                    for device in design.devices)
    with pytest.raises(screen.ScreenError, match="M7 has nets n1 ibias vss vss"):
        screen.topology(type(design)(**{**design.__dict__, "devices": devices}))


# TABLES
ONE_CELL = {"nfet_01v8_lvt": [(1.0, 0.5)], "pfet_01v8_lvt": [(1.0, 0.35)]}


def test_missing_or_garbled_tables_fail_with_a_clear_message(tmp_path, plain_tables):
    with pytest.raises(tables.TableError, match="no tables, run make tables"):
        tables.Grid(tmp_path, "nfet_01v8_lvt", [("tt", 27.0)])
    folder = plain_tables(tmp_path / "whole", kinds=("pfet_01v8_lvt",))
    (folder / "axes.json").write_text("{ not json")
    with pytest.raises(tables.TableError, match="not readable, run make tables"):
        tables.Grid(folder, "pfet_01v8_lvt", [("tt", 27.0)])
    axes = tables.axes()
    axes["drains"] = list(axes["drains"])[:-1]
    (folder / "axes.json").write_text(json.dumps(axes))
    with pytest.raises(tables.TableError, match="built on another grid"):
        tables.Grid(folder, "pfet_01v8_lvt", [("tt", 27.0)])
    (folder / "axes.json").write_text(json.dumps(tables.axes()))
    caps = np.load(folder / "tt" / "pfet_01v8_lvt_27_caps.npy")
    caps[3, 2, 1, 0, 5, 7, 0] = np.nan
    np.save(folder / "tt" / "pfet_01v8_lvt_27_caps.npy", caps)
    with pytest.raises(tables.TableError, match="holds a value that is not finite"):
        tables.Grid(folder, "pfet_01v8_lvt", [("tt", 27.0)])
    (folder / "tt" / "pfet_01v8_lvt_27_dc.npy").unlink()
    with pytest.raises(tables.TableError, match="no table of pfet_01v8_lvt at tt, 27 C"):
        tables.Grid(folder, "pfet_01v8_lvt", [("tt", 27.0)])
    np.save(folder / "tt" / "pfet_01v8_lvt_27_dc.npy", np.zeros((3, 4), dtype=np.float32))
    with pytest.raises(tables.TableError, match=r"shape \(3, 4\)"):
        tables.Grid(folder, "pfet_01v8_lvt", [("tt", 27.0)])


def test_a_missing_or_garbled_passive_table_fails(tmp_path, plain_tables):
    folder = plain_tables(tmp_path / "cut", ONE_CELL)
    screen.Model([TT], CORNERS, folder)
    (folder / "passives.json").unlink()
    with pytest.raises(tables.TableError, match="no passive table, run make tables"):
        screen.Model([TT], CORNERS, folder)
    (folder / "passives.json").write_text(json.dumps({"tt nom": {"27": {"ca": "two"}}}))
    with pytest.raises(tables.TableError, match="no dw at tt, nom passives, 27 C|ca = 'two' is no number"):
        screen.Model([TT], CORNERS, folder)


def test_a_size_in_a_cell_that_the_cut_does_not_hold_raises_and_is_no_failed_point(tmp_path, plain_tables):
    model = screen.Model([TT], CORNERS, plain_tables(tmp_path / "cut", ONE_CELL))
    with pytest.raises(tables.TableError, match=r"nfet_01v8_lvt W = [\d.]+ um, L = [\d.]+ um at tt, 27 C is not in "
                                                r"the cut of the grid"):
        model.evaluate([(OTA, batch.parameters(OTA))], [TT])


def test_a_size_off_the_grid_is_refused(model):
    candidate = dict(batch.parameters(OTA), wf_pair=0.9)
    with pytest.raises(tables.TableError, match="wf = 0.9 um is outside the tables' 1 to 8 um"):
        model.evaluate([(OTA, candidate)], [TT])


@pytest.mark.parametrize("conditions", [{"ibias_ua": 5000.0}, {"vcm": 0.95}],
                         ids=["bias diode above the gate grid", "pair above the body grid"])
def test_a_point_whose_operating_point_fails_or_leaves_the_grid_is_nan(model, conditions):
    # 5 mA into the bias diode needs more gate voltage than the tables hold; a common mode of 0.95 V lifts the
    # tail past the 0.3 V of VSB that they hold.
    design = type(OTA)(**{**OTA.__dict__, "conditions": sizing.Frozen({**OTA.conditions, **conditions})})
    found = model.evaluate([(OTA, batch.parameters(OTA)), (design, batch.parameters(design))], [TT])
    assert all(math.isfinite(found[name][0, 0]) for name in screen.FIGURES)
    assert all(math.isnan(found[name][1, 0]) for name in screen.FIGURES)


def test_the_passives_match_the_kits_nominal_formulas(model):
    state = screen.State(model, [(OTA, batch.parameters(OTA))], [TT])
    capacitor, resistor = OTA.capacitors[0], OTA.resistors[0]
    assert state.cm[0] == pytest.approx(kit.mim_farads(capacitor.w, capacitor.l), rel=1e-6)
    # The kit's formula holds at the model's 30 C; the poly body moves 0.05% a degree.
    assert state.rz[0] == pytest.approx(kit.high_po_ohms(resistor.l), rel=3e-3)


def test_the_mim_counts_every_cell(model):
    # The committed sizing before its arrangement: one 17 x 17.5 um MiM cell, unfolded rows and RZ horizontal
    plain = dataclasses.replace(space.plain(OTA), capacitors=(
        dataclasses.replace(OTA.capacitors[0], cells=1, w=17.0, l=17.5),))
    two = dataclasses.replace(plain, capacitors=(dataclasses.replace(plain.capacitors[0], cells=2, w=8.5, l=17.5),))
    state = screen.State(model, [(plain, batch.parameters(plain)), (two, batch.parameters(two))], [TT])
    assert state.cm[0] == pytest.approx(kit.mim_farads(17.0, 17.5), rel=1e-6)
    assert state.cm[1] == pytest.approx(2 * kit.mim_farads(8.5, 17.5), rel=1e-6)
    # Two cells of 17 x 8.675 um hold exactly the single cell's 17.15 x 17.65 um after the edge growth.
    halves = dataclasses.replace(plain, capacitors=(dataclasses.replace(plain.capacitors[0], cells=2, l=8.675),))
    found = model.evaluate([(plain, batch.parameters(plain)), (halves, batch.parameters(halves))], [TT])
    for name in screen.FIGURES:
        assert found[name][1, 0] == pytest.approx(found[name][0, 0], rel=1e-9), name


# HAND CHECK
def test_the_gain_matches_the_lectures_expression_from_the_models_own_values(model):
    found, lecture, values = screen.hand_gain(model, OTA, TT)
    assert found == pytest.approx(lecture, abs=1.0), values


# SWING AGAINST THE BENCH
def test_the_swing_matches_the_swing_bench(model, tmp_path):
    found = screen.swing_against_bench(model, OTA, CORNERS, tmp_path, [TT, HOT])
    for point, value, bench in found:
        assert value == pytest.approx(bench, abs=0.020), f"table model {value:.4f} V, swing bench {bench:.4f} V at {point}"


# AGREEMENT WITH THE BATCH EVALUATOR
@pytest.fixture(scope="module")
def binding(tmp_path_factory):
    return screen.compare(screen.sample(OTA, 10, 1), BINDING, CORNERS, tmp_path_factory.mktemp("binding"), JOBS,
                          TABLES)


@pytest.fixture(scope="module")
def every(tmp_path_factory):
    return screen.compare(screen.sample(OTA, 10, 1), POINTS, CORNERS, tmp_path_factory.mktemp("every"), JOBS,
                          TABLES)


def test_the_committed_sizing_agrees_where_gain_and_headroom_bind(binding):
    assert binding["outside"][0] == 0, binding["worst"]


@pytest.mark.parametrize("index", [
    pytest.param(index, marks=pytest.mark.xfail(strict=True, reason=f"{MISSES[index]} in signoff/pending"))
    if index in MISSES else index for index in range(11)])
def test_each_sizing_agrees_at_every_point(every, index):
    assert every["outside"][index] == 0, every["worst"]


def test_a_singular_system_is_nan_and_the_rest_are_solved():
    regular = np.array([[2.0, 0.0], [0.0, 4.0]], dtype=complex)
    singular = np.array([[1.0, 1.0], [1.0, 1.0]], dtype=complex)
    for order in ((regular, singular), (singular, regular)):
        found = screen._solve(np.stack(order), np.ones((2, 2, 1), dtype=complex))
        for matrix, value in zip(order, found):
            if matrix is regular:
                assert np.allclose(value[:, 0], [0.5, 0.25])
            else:
                assert np.isnan(value).all()
