import math
from pathlib import Path

import pytest

from linsize import arrangement, area, problem, sizing, space, spec
from linsize.layout import ota

ROOT = Path(__file__).resolve().parents[1]
ROWS, CORNERS = spec.load(ROOT / "signoff/ota.toml")
P1, P2 = spec.Point("tt", 27.0, 1.2), spec.Point("fs", -40.0, 1.08)
SPACE = space.load(ROOT / "designs/ota/space.toml")


def test_a_start_sizing_joins_the_guess_among_the_starts():
    ota = problem.Problem(ROOT / "designs/ota/sizing.toml", ROOT / "signoff/ota.toml",
                               ROOT / "designs/ota/area_model.json")
    guess = {"units_M1": 2}
    assert ota.starts(guess) == [guess]
    start = ROOT / "designs/ota/sizing.toml"
    seeded = problem.Problem(ROOT / "designs/ota/sizing.toml", ROOT / "signoff/ota.toml",
                              ROOT / "designs/ota/area_model.json", start=start)
    assert seeded.starts(guess) == [guess, SPACE.params_of(sizing.load(start))]
    # A missing start, and one that is not the OTA's topology, stop the run before it begins.
    with pytest.raises(sizing.SizingError):
        problem.Problem(ROOT / "designs/ota/sizing.toml", ROOT / "signoff/ota.toml",
                         ROOT / "designs/ota/area_model.json", start=ROOT / "tests/cases/missing.toml")
    with pytest.raises(problem.ProblemError, match="not one of the template's space"):
        problem.Problem(ROOT / "designs/ota/sizing.toml", ROOT / "signoff/ota.toml",
                         ROOT / "designs/ota/area_model.json", start=ROOT / "tests/cases/sizing_smallest.toml")


# GUARD BANDS
def figures(**changes):
    base = {"gain_db": 70.0, "gbw_mhz": 8.0, "pm_deg": 70.0, "idd_ua": 40.0, "swing_vpp": 0.9, "tail_ratio": 1.0,
            "zero_ratio": 2.0, "headroom_m1": 0.1}
    base.update(changes)
    return {name: {P1: [value]} for name, value in base.items()}


@pytest.mark.parametrize("name, figure, limit, sense", [
    ("phase_margin", "pm_deg", 58.0, +1), ("gbw", "gbw_mhz", 5.5, +1), ("dc_gain", "gain_db", 61.0, +1),
    ("supply_current", "idd_ua", 80.0, -1), ("output_swing", "swing_vpp", 0.65, +1),
    ("headroom", "headroom_m1", problem.HEADROOM_MARGIN + problem.HEADROOM_GUARD, +1), ("zero", "zero_ratio", 1.0, +1)])
def test_a_constraint_just_past_its_guard_band_is_infeasible(name, figure, limit, sense):
    step = 1e-3 * max(1.0, abs(limit))
    inside = problem.violations(ROWS, figures(**{figure: limit + sense * step}), [P1])
    outside = problem.violations(ROWS, figures(**{figure: limit - sense * step}), [P1])
    assert inside[name] <= 0 < outside[name]


def test_area_just_past_its_guard_is_infeasible():
    limit = 5000 * (1 - problem.AREA_GUARD)
    assert problem.area_violation(ROWS, limit - 1) < 0 < problem.area_violation(ROWS, limit + 1)
    assert problem.area_violation(ROWS, math.inf) == problem.NAN_VIOLATION
    with pytest.raises(problem.ProblemError):
        problem.area_violation([row for row in ROWS if row.name != "area"], 100.0)


@pytest.mark.parametrize("low, high, excess", [(0.95, 1.0, 0.0), (0.949, 1.0, 0.001), (1.0, 1.051, 0.001),
                                                (0.9, 1.06, 0.05), (1.06, 0.9, 0.05)])
def test_the_tail_goal_takes_the_worst_point_in_both_orders(low, high, excess):
    found = {"tail_ratio": {P1: [low], P2: [high]}}
    assert problem.tail_excess(found, [P1, P2]) == pytest.approx(excess, abs=1e-9)


def test_an_unknown_tail_counts_as_far_out():
    assert problem.tail_excess({"tail_ratio": {P1: [math.nan]}}, [P1]) == 1.0
    assert problem.tail_excess({}, [P1]) == 1.0


def test_the_guard_bands_sit_inside_the_limits():
    by_name = {row.name: row for row in ROWS}
    assert problem.limit_with_guard(by_name["phase_margin"]) == pytest.approx(by_name["phase_margin"].minimum + 3)
    assert problem.limit_with_guard(by_name["gbw"]) == pytest.approx(by_name["gbw"].minimum * 1.1)
    assert problem.limit_with_guard(by_name["dc_gain"]) == pytest.approx(by_name["dc_gain"].minimum + 1)


def test_a_voided_figure_is_far_out():
    found = problem.violations(ROWS, figures(pm_deg=math.nan), [P1])
    assert found["phase_margin"] == problem.NAN_VIOLATION
    missing = problem.violations(ROWS, {name: {} for name in figures()}, [P1])
    assert all(value == problem.NAN_VIOLATION for value in missing.values())


def test_the_worst_point_is_taken_in_both_orders():
    for first, second in ((50.0, 70.0), (70.0, 50.0)):
        found = figures()
        found["pm_deg"] = {P1: [first], P2: [second]}
        for name in found:
            found[name].setdefault(P2, found[name][P1])
        assert problem.violations(ROWS, found, [P1, P2])["phase_margin"] == pytest.approx((58 - 50) / 3)
        assert problem.worst_figures(ROWS, found, [P1, P2])["phase_margin"][1] == 50.0


def test_a_stretch_row_just_past_its_limit_falls_short():
    # Slew carries a guard of 10% for the loss that extraction brings to the bench's figure.
    shortfall = problem.stretch_shortfall(ROWS, {"offset_sigma": 3.001, "noise": 49.999, "psrr": 49.999,
                                                  "slew": 3.3})
    assert shortfall["offset_sigma"] > 0 and shortfall["noise"] == 0 and shortfall["psrr"] > 0
    assert shortfall["slew"] == 0
    assert problem.stretch_shortfall(ROWS, {"offset_sigma": 1, "noise": 1, "psrr": 60, "slew": 3.299})["slew"] > 0
    assert problem.stretch_shortfall(ROWS, {"offset_sigma": math.nan, "noise": 1, "psrr": 60, "slew": 4})[
        "offset_sigma"] == problem.NAN_VIOLATION


def test_offset_sigma_by_hand():
    # Pair 6 fingers of 4 x 1 um: 5.456 mV / sqrt(4) / sqrt(6) = 1.1137 mV a side. Mirror 4 fingers of 3 x 1.5 um:
    # 10.89 mV / sqrt(4.5) / sqrt(4) = 2.5668 mV a side, times gm3/gm1 = 0.5. Total sqrt(2 (1.1137^2 + 1.2834^2)).
    template = sizing.load(ROOT / "designs/ota/sizing.toml")
    params = dict(SPACE.params_of(template), units_M1=3, wf_pair=4.0, l_pair=1.0, units_M3=4, wf_load=3.0,
                  l_load=1.5)
    design = SPACE.design_of(template, params)
    coefficients = {"nfet_01v8_lvt": 5.456e-3, "pfet_01v8_lvt": 1.089e-2}
    expected = math.sqrt(2 * (1.1137 ** 2 + 1.2834 ** 2))
    assert problem.offset_sigma(design, 2e-5, 1e-5, coefficients) == pytest.approx(expected, rel=1e-3)
    assert math.isnan(problem.offset_sigma(design, 0.0, 1e-5, coefficients))


def test_the_kit_gives_the_mismatch_coefficients():
    assert problem.mismatch_coefficients() == {"nfet_01v8_lvt": pytest.approx(5.456e-3),
                                                "pfet_01v8_lvt": pytest.approx(1.089e-2)}


def test_point_terms_keep_each_point_apart():
    found = figures(pm_deg=60.0)
    found["pm_deg"][P2] = [50.0]
    for name in found:
        found[name].setdefault(P2, found[name][P1])
    terms = problem.point_terms(ROWS, found, [P1, P2])
    assert terms[("phase_margin", str(P1))] == pytest.approx((58 - 60) / 3)
    assert terms[("phase_margin", str(P2))] == pytest.approx((58 - 50) / 3)
    assert terms[("headroom_m1", str(P1))] == pytest.approx((problem.HEADROOM_MARGIN + problem.HEADROOM_GUARD - 0.1)
                                                          / problem.HEADROOM_MARGIN)


def test_the_step_search_reads_the_area_model_and_arranges_each_sizing():
    ota = problem.Problem(ROOT / "designs/ota/sizing.toml", ROOT / "signoff/ota.toml",
                               ROOT / "designs/ota/area_model.json")
    params = SPACE.params_of(ota.template)
    model_area, drawn = ota.areas(params)
    gate, strips, mim, _, _ = area.features(ota.template)
    assert model_area == pytest.approx(ota.area_of(ota.template))
    assert drawn == pytest.approx(gate + strips + mim)
    # A wider MiM widens the box. Counts whose unfolded rows would end islands on gates are drawn in an
    # arrangement that ends every island on dummies, and a pair too narrow for its tracks is refused.
    assert ota.areas(dict(params, cm_w=params["cm_w"] + 2))[0] > model_area
    odd = dict(params, units_M5=1, units_M6=1, units_M7=1)
    design, reason = ota.drawn(odd)
    assert reason is None and not any(arrangement.open_ends(row, design) for row in design.rows)
    narrow = dict(params, wf_pair=1.0)
    assert ota.areas(narrow) == (math.inf, math.inf) and ota.drawn(narrow)[0] is None


@pytest.mark.parametrize("first, second", [(0.010, 0.030), (0.030, 0.010)])
def test_the_least_headroom_in_both_orders(first, second):
    found = figures()
    found["headroom_m5"] = {P1: [first], P2: [second]}
    for name in found:
        found[name].setdefault(P2, found[name][P1])
    where, value = problem.worst_figures(ROWS, found, [P1, P2])["headroom"]
    assert value == 0.010 and where == f"M5 at {P1 if first < second else P2}"


def test_a_problem_from_a_path_and_from_a_loaded_sizing():
    path = ROOT / "designs/ota/sizing.toml"
    loaded = sizing.load(path)
    for template in (path, str(path), loaded):
        ota = problem.Problem(template, ROOT / "signoff/ota.toml", ROOT / "designs/ota/area_model.json")
        assert isinstance(ota.template, sizing.Sizing)
        assert ota.template.devices == loaded.devices and ota.template.capacitors == loaded.capacitors
        assert SPACE.params_of(ota.template) == SPACE.params_of(loaded)


def test_a_problem_takes_the_space_beside_its_sizing_or_the_one_given(tmp_path):
    paths = (ROOT / "designs/ota/sizing.toml", ROOT / "signoff/ota.toml", ROOT / "designs/ota/area_model.json")
    assert problem.Problem(*paths).space == SPACE
    assert problem.Problem(*paths, space=ROOT / "designs/ota/space.toml").space == SPACE
    assert problem.Problem(*paths, space=SPACE).distributions() == SPACE.distributions()
    renamed = tmp_path / "space.toml"
    renamed.write_text((ROOT / "designs/ota/space.toml").read_text().replace("rz_l = ", "rz_w = "))
    with pytest.raises(space.SpaceError, match="rz_w sets nothing of ota"):
        problem.Problem(*paths, space=renamed)


def test_the_area_of_a_held_arrangement_is_the_writers_own():
    ota_problem = problem.Problem(ROOT / "designs/ota/sizing.toml", ROOT / "signoff/ota.toml",
                                  ROOT / "designs/ota/area_model.json")
    params = SPACE.params_of(ota_problem.template)
    held = ota.entry_of(ota_problem.template)
    assert ota_problem.areas(params, held) == pytest.approx(ota_problem.areas(params))
    # An arrangement of more load sub-rows than the load has fingers can't draw it.
    fingers = sum(ota_problem.template.device(name).fingers for name in ota_problem.template.row("load").devices)
    folded = (tuple((name, fingers + 1 if name == "load" else folds) for name, folds in held[0]),) + held[1:]
    assert ota_problem.areas(params, folded) == (math.inf, math.inf)
