import math
from pathlib import Path

import pytest

from linsize import corners, spec

ROOT = Path(__file__).resolve().parents[1]
MARGIN = spec.Row("phase_margin", "loop.pm_deg", minimum=55)
CURRENT = spec.Row("supply_current", "op.idd_ua", maximum=80)
A, B, C = spec.Point("tt", 27.0, 1.2), spec.Point("sf", -40.0, 1.08), spec.Point("ff_rc_low", 85.0, 1.08)


# WORST OF A ROW
def test_least_for_a_min_row_in_both_orders():
    assert corners.worst(MARGIN, {A: 66.4, B: 70.1}) == (A, 66.4)
    assert corners.worst(MARGIN, {B: 70.1, A: 66.4}) == (A, 66.4)


def test_greatest_for_a_max_row_in_both_orders():
    assert corners.worst(CURRENT, {A: 40.2, B: 40.8}) == (B, 40.8)
    assert corners.worst(CURRENT, {B: 40.8, A: 40.2}) == (B, 40.8)


def test_nan_is_worse_than_any_number():
    assert corners.worst(MARGIN, {A: -1e9, B: math.nan}) == (B, pytest.approx(math.nan, nan_ok=True))
    assert corners.worst(CURRENT, {A: 1e9, B: None})[0] == B


def test_tie_takes_the_first_point_in_sorted_order():
    assert corners.worst(MARGIN, {A: 60.0, C: 60.0}) == (C, 60.0)
    assert corners.worst(MARGIN, {C: 60.0, A: 60.0}) == (C, 60.0)


def test_missing_row_and_empty_row_fail():
    with pytest.raises(corners.ReducerError, match="no values for the row supply_current"):
        corners.reduce([MARGIN, CURRENT], {"phase_margin": {A: 60.0}})
    with pytest.raises(corners.ReducerError, match="phase_margin: no values"):
        corners.reduce([MARGIN], {"phase_margin": {}})


def test_row_without_a_limit_is_left_out_and_one_with_two_fails():
    measured = spec.Row("cmrr", "cmrr.cmrr_db", stretch=True)
    assert corners.reduce([MARGIN, measured], {"phase_margin": {A: 60.0}}) == {"phase_margin": (A, 60.0)}
    with pytest.raises(corners.ReducerError, match="both a min and a max"):
        corners.worst(spec.Row("x", "b.x", minimum=1, maximum=2), {A: 1.5})


def test_meets_at_and_just_past_the_limit():
    assert corners.meets(MARGIN, 55.0) and not corners.meets(MARGIN, 54.999)
    assert corners.meets(CURRENT, 80.0) and not corners.meets(CURRENT, 80.001)


# DOMINANT POINTS
def test_dominant_points_keep_the_window_ends_and_the_passive_corners():
    rows, corner_list = spec.load(ROOT / "signoff/ota.toml")
    results = {"phase_margin": {A: 70.0, C: 66.4, spec.Point("ss_rc_low", -40.0, 1.32): 68.0,
                                spec.Point("ss_rc_low", 85.0, 1.08): 69.0}}
    found = corners.dominant([row for row in rows if row.name == "phase_margin"], corner_list, results)
    assert spec.Point("sf", -40.0, 1.08) in found and spec.Point("fs", -40.0, 1.08) in found
    assert C in found and spec.Point("ss_rc_low", -40.0, 1.32) in found
    assert A not in found and spec.Point("ss_rc_low", 85.0, 1.08) not in found


# SPECIFICATION
def test_the_locked_table_gives_81_points_a_binding_row():
    rows, corner_list = spec.load(ROOT / "signoff/ota.toml")
    binding = [row for row in rows if row.binding]
    assert {row.name for row in binding} == {"dc_gain", "gbw", "phase_margin", "supply_current", "output_swing", "area"}
    margin = next(row for row in rows if row.name == "phase_margin")
    assert len(corner_list) == 9 and len(spec.points(margin, corner_list)) == 81
    slew = next(row for row in rows if row.name == "slew")
    assert len(spec.points(slew, corner_list)) == 9


def test_missing_or_garbled_configuration_fails(tmp_path):
    with pytest.raises(spec.SpecError, match="no such file"):
        spec.load(tmp_path / "absent.toml")
    (tmp_path / "bad.toml").write_text("include = [")
    with pytest.raises(spec.SpecError, match="not TOML"):
        spec.load(tmp_path / "bad.toml")


# LOAD OF EACH CORNER
def test_every_corner_carries_its_load_locked_or_not():
    _, light = spec.load(ROOT / "signoff/ota.toml")
    _, heavy = spec.load(ROOT / "tests/cases/ota_load4pf.toml")
    assert [corner.name for corner in light] == [corner.name for corner in heavy]
    assert {corner.name: corner.cload for corner in light} == {corner.name: 2e-12 for corner in light}
    assert {corner.name: corner.cload for corner in heavy} == {corner.name: 4e-12 for corner in heavy}
    assert {"ss_rc_low", "ff_rc_high"} <= {corner.name for corner in heavy}
    assert len(set(light) | set(heavy)) == 18


@pytest.mark.parametrize("value, farads", [(4e-12, 4e-12), (4, 4.0), ("4p", 4e-12), ("4pF", 4e-12), ("4e-12", 4e-12),
                                           ("0.004n", 4e-12), ("4000f", 4e-12), ("4meg", 4e6)])
def test_a_load_in_farads_or_in_spice_units(value, farads):
    corner = spec.Corner("tt", "tt", 1.2, 27.0, params=(("cload", value),))
    assert corner.cload == pytest.approx(farads, rel=1e-12)


@pytest.mark.parametrize("params, message", [
    ((), "corner tt has no cload"),
    ((("vddio", 3.0),), "corner tt has no cload"),
    ((("cload", "four"),), "corner tt: cload = 'four' is not a positive capacitance"),
    ((("cload", "4 p"),), "is not a positive capacitance"),
    ((("cload", 0.0),), "is not a positive capacitance"),
    ((("cload", -4e-12),), "is not a positive capacitance"),
    ((("cload", math.inf),), "is not a positive capacitance"),
    ((("cload", True),), "is not a positive capacitance"),
    ((("cload", (4e-12,)),), "is not a positive capacitance"),
])
def test_a_corner_without_a_load_or_with_a_garbled_one_fails_when_asked(params, message):
    corner = spec.Corner("tt", "tt", 1.2, 27.0, params=params)
    hash(corner)
    with pytest.raises(spec.SpecError, match=message):
        corner.cload


def test_a_configuration_corner_with_a_garbled_load_loads_and_fails_when_asked(tmp_path):
    (tmp_path / "limits.toml").write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n'
                                          'params = {cload = "4p"}\n'
                                          '[[spec]]\nname = "gain"\nfigure = "ac.gain_db"\nmin = 60\n')
    (tmp_path / "own.toml").write_text('include = "limits.toml"\n[[corner]]\nname = "heavy"\nprocess = "tt"\n'
                                       'vdd = 1.2\ntemp = 27\nparams = {cload = [4e-12]}\n'
                                       '[[corner]]\nname = "bare"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n')
    _, found = spec.load(tmp_path / "own.toml")
    assert found[0].cload == pytest.approx(4e-12)
    with pytest.raises(spec.SpecError, match="corner heavy: cload"):
        found[1].cload
    with pytest.raises(spec.SpecError, match="corner bare has no cload"):
        found[2].cload
    (tmp_path / "own.toml").write_text('include = "limits.toml"\n[[corner]]\nname = "heavy"\nprocess = "tt"\n'
                                       'vdd = 1.2\ntemp = 27\nparams = 4e-12\n')
    with pytest.raises(spec.SpecError, match="corner heavy has params that are not a table"):
        spec.load(tmp_path / "own.toml")
