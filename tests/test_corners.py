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
