import argparse
import math
import sys
from pathlib import Path

import numpy as np
import optuna
import pytest

from linsize import cli, optimise, spec

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests/cases"))
import closed_form  # noqa: E402

ROWS, CORNERS = spec.load(ROOT / "signoff/ota.toml")
P1, P2 = spec.Point("tt", 27.0, 1.2), spec.Point("fs", -40.0, 1.08)
TOLERANCE = 0.03   # of the least area, after 150 trials


def quiet(*_):
    pass


# CLOSED FORM
def test_the_optimiser_finds_the_closed_form_least_area():
    problem = closed_form.ClosedForm()
    result = optimise.size(problem, 150, None, "closed", 1, 8, True, progress=False, log=quiet).result
    assert result.feasible
    assert closed_form.distance(result.area) <= TOLERANCE, (result.area, result.params)
    assert result.params["x"] * result.params["y"] >= closed_form.LIMIT


def test_an_infeasible_study_ends_with_its_best_figures():
    problem = closed_form.ClosedForm(limit=1000.0)   # 10 x 10 is the most the space holds
    with pytest.raises(optimise.Infeasible) as caught:
        optimise.size(problem, 40, None, "never", 1, 8, True, rounds=1, progress=False, log=quiet)
    assert "no trial of 40 meets every constraint" in str(caught.value)
    assert caught.value.best["product"] == pytest.approx((1000.0 - 100.0) / 1000.0, abs=0.02)


def test_an_infeasible_sizing_writes_no_sizing_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(optimise, "Problem", lambda *arguments: closed_form.ClosedForm(limit=1000.0))
    target = tmp_path / "sizing.toml"
    code = cli.main(["size", str(ROOT / "designs/ota/sizing.toml"), "--trials", "16", "--folder", str(tmp_path),
                     "--output", str(target), "--quiet"])
    assert code == 1 and not target.exists()
    error = capsys.readouterr().err
    assert "no sizing file is written" in error and "product: +0.9" in error


def size_arguments(**changes):
    found = dict(sizing="designs/ota/sizing.toml", trials=32, seed=1, steps=60, generations=8, population=16,
                 guess=True, start=None, storage=None, folder="build/size", study="ota")
    found.update(changes)
    return argparse.Namespace(**found)


def test_the_header_says_the_run_started_from_the_guess_alone():
    header = cli.size_header(size_arguments(), "commit abc1234, clean tree, 2026-12-26", 32, 1438.2, 1438.2)
    assert header[0].startswith("Written by `linsize size designs/ota/sizing.toml --trials 32 --seed 1 --steps 60 "
                                "--generations 8 --population 16` at commit abc1234, clean tree")
    assert "study ota in build/size/study.db, 32 trials, started from the engine's first guess alone." in header[0]
    assert "--start" not in header[0]
    assert header[1].startswith("Model area 1438.2 um2; binding rows alone 1438.2 um2.")


def test_the_header_and_the_command_name_a_start_sizing():
    arguments = size_arguments(start="tests/cases/sizing_smallest.toml")
    header = cli.size_header(arguments, "commit abc1234, clean tree, 2026-12-26", 32, 1500.0, 1400.0)
    assert "--start tests/cases/sizing_smallest.toml`" in header[0]
    assert "started from the engine's first guess and the sizing tests/cases/sizing_smallest.toml." in header[0]
    assert "Model area 1500.0 um2; binding rows alone 1400.0 um2" in header[1]


def test_a_start_sizing_joins_the_guess_among_the_starts():
    problem = optimise.Problem(ROOT / "designs/ota/sizing.toml", ROOT / "signoff/ota.toml",
                               ROOT / "designs/ota/area_model.json")
    guess = {"units_M1": 2}
    assert problem.starts(guess) == [guess]
    start = ROOT / "designs/ota/sizing.toml"
    seeded = optimise.Problem(ROOT / "designs/ota/sizing.toml", ROOT / "signoff/ota.toml",
                              ROOT / "designs/ota/area_model.json", start=start)
    assert seeded.starts(guess) == [guess, optimise.params_of(optimise.sizing.load(start))]
    # A missing start, and one that is not the OTA's topology, stop the run before it begins.
    with pytest.raises(optimise.sizing.SizingError):
        optimise.Problem(ROOT / "designs/ota/sizing.toml", ROOT / "signoff/ota.toml",
                         ROOT / "designs/ota/area_model.json", start=ROOT / "tests/cases/missing.toml")
    with pytest.raises(optimise.OptimiseError, match="not one of the template's space"):
        optimise.Problem(ROOT / "designs/ota/sizing.toml", ROOT / "signoff/ota.toml",
                         ROOT / "designs/ota/area_model.json", start=ROOT / "tests/cases/sizing_smallest.toml")


# STUDY STORAGE
def test_a_stopped_study_resumes_with_no_trial_lost(tmp_path):
    storage = f"sqlite:///{tmp_path / 'study.db'}"
    problem = closed_form.ClosedForm()
    problem.stop_after = 3                     # three batches of eight are told, the fourth is asked and lost
    with pytest.raises(KeyboardInterrupt):
        optimise.run_study(problem, 64, ["only"], storage, "resume", 1, 8, None, progress=False)
    stored = optuna.load_study(study_name="resume", storage=storage)
    states = [trial.state for trial in stored.get_trials(deepcopy=False)]
    assert states.count(optuna.trial.TrialState.COMPLETE) == 24
    assert states.count(optuna.trial.TrialState.RUNNING) == 8
    asked = [trial.params for trial in stored.get_trials(deepcopy=False)
             if trial.state == optuna.trial.TrialState.RUNNING]

    problem.stop_after = None
    study = optimise.run_study(problem, 64, ["only"], storage, "resume", 1, 8, None, progress=False)
    complete = [trial for trial in study.get_trials(deepcopy=False) if trial.state == optuna.trial.TrialState.COMPLETE]
    assert len(complete) == 64
    assert problem.evaluations == 24 + 40
    told = [trial.params for trial in complete]
    assert all(params in told for params in asked)


# GUARD BANDS
def figures(**changes):
    base = {"gain_db": 70.0, "gbw_mhz": 8.0, "pm_deg": 70.0, "idd_ua": 40.0, "swing_est": 0.9, "tail_ratio": 1.0,
            "zero_ratio": 2.0, "headroom_m1": 0.1}
    base.update(changes)
    return {name: {P1: [value]} for name, value in base.items()}


@pytest.mark.parametrize("name, figure, limit, sense", [
    ("phase_margin", "pm_deg", 58.0, +1), ("gbw", "gbw_mhz", 5.5, +1), ("dc_gain", "gain_db", 61.0, +1),
    ("supply_current", "idd_ua", 80.0, -1), ("output_swing", "swing_est", 0.65, +1),
    ("headroom", "headroom_m1", optimise.HEADROOM_MARGIN, +1), ("zero", "zero_ratio", 1.0, +1)])
def test_a_constraint_just_past_its_guard_band_is_infeasible(name, figure, limit, sense):
    step = 1e-3 * max(1.0, abs(limit))
    inside = optimise.violations(ROWS, figures(**{figure: limit + sense * step}), [P1])
    outside = optimise.violations(ROWS, figures(**{figure: limit - sense * step}), [P1])
    assert inside[name] <= 0 < outside[name]


def test_area_just_past_its_guard_is_infeasible():
    limit = 5000 * (1 - optimise.AREA_GUARD)
    assert optimise.area_violation(ROWS, limit - 1) < 0 < optimise.area_violation(ROWS, limit + 1)
    assert optimise.area_violation(ROWS, math.inf) == optimise.NAN_VIOLATION
    with pytest.raises(optimise.OptimiseError):
        optimise.area_violation([row for row in ROWS if row.name != "area"], 100.0)


@pytest.mark.parametrize("low, high, excess", [(0.95, 1.0, 0.0), (0.949, 1.0, 0.001), (1.0, 1.051, 0.001),
                                                (0.9, 1.06, 0.05), (1.06, 0.9, 0.05)])
def test_the_tail_goal_takes_the_worst_point_in_both_orders(low, high, excess):
    found = {"tail_ratio": {P1: [low], P2: [high]}}
    assert optimise.tail_excess(found, [P1, P2]) == pytest.approx(excess, abs=1e-9)


def test_an_unknown_tail_counts_as_far_out():
    assert optimise.tail_excess({"tail_ratio": {P1: [math.nan]}}, [P1]) == 1.0
    assert optimise.tail_excess({}, [P1]) == 1.0


def test_the_guard_bands_sit_inside_the_limits():
    by_name = {row.name: row for row in ROWS}
    assert optimise.limit_with_guard(by_name["phase_margin"]) == pytest.approx(by_name["phase_margin"].minimum + 3)
    assert optimise.limit_with_guard(by_name["gbw"]) == pytest.approx(by_name["gbw"].minimum * 1.1)
    assert optimise.limit_with_guard(by_name["dc_gain"]) == pytest.approx(by_name["dc_gain"].minimum + 1)


def test_a_voided_figure_is_far_out():
    found = optimise.violations(ROWS, figures(pm_deg=math.nan), [P1])
    assert found["phase_margin"] == optimise.NAN_VIOLATION
    missing = optimise.violations(ROWS, {name: {} for name in figures()}, [P1])
    assert all(value == optimise.NAN_VIOLATION for value in missing.values())


def test_the_worst_point_is_taken_in_both_orders():
    for first, second in ((50.0, 70.0), (70.0, 50.0)):
        found = figures()
        found["pm_deg"] = {P1: [first], P2: [second]}
        for name in found:
            found[name].setdefault(P2, found[name][P1])
        assert optimise.violations(ROWS, found, [P1, P2])["phase_margin"] == pytest.approx((58 - 50) / 3)
        assert optimise.worst_figures(ROWS, found, [P1, P2])["phase_margin"][1] == 50.0


# STRETCH ROWS
def stretched(area, **values):
    result = optimise.Result({}, None, area, {"x": -1.0}, {}, [])
    result.stretch = dict({"offset_sigma": 2.0, "noise": 40.0, "psrr": 55.0, "slew": 3.5}, **values)
    return result


def test_the_least_area_of_those_meeting_most_stretch_rows_comes_first_in_both_orders():
    small_short = stretched(500.0, slew=2.5)
    large_full = stretched(900.0)
    larger_full = stretched(950.0)
    problem = type("P", (), {"rows": ROWS})()
    for order in ([small_short, large_full, larger_full], [larger_full, large_full, small_short]):
        assert optimise.finalists(problem, order)[0] is large_full
        assert len(optimise.met_rows(problem, large_full)) == 4
        cost = optimise.stretch_cost(problem, order)
        assert cost["slew"] == 900.0 and cost["noise"] == 500.0


def test_a_stretch_row_just_past_its_limit_falls_short():
    # Slew carries a guard of 10% for the loss that extraction brings to the bench's figure.
    shortfall = optimise.stretch_shortfall(ROWS, {"offset_sigma": 3.001, "noise": 49.999, "psrr": 49.999,
                                                  "slew": 3.3})
    assert shortfall["offset_sigma"] > 0 and shortfall["noise"] == 0 and shortfall["psrr"] > 0
    assert shortfall["slew"] == 0
    assert optimise.stretch_shortfall(ROWS, {"offset_sigma": 1, "noise": 1, "psrr": 60, "slew": 3.299})["slew"] > 0
    assert optimise.stretch_shortfall(ROWS, {"offset_sigma": math.nan, "noise": 1, "psrr": 60, "slew": 4})[
        "offset_sigma"] == optimise.NAN_VIOLATION


def test_offset_sigma_by_hand():
    # Pair 6 fingers of 4 x 1 um: 5.456 mV / sqrt(4) / sqrt(6) = 1.1137 mV a side. Mirror 4 fingers of 3 x 1.5 um:
    # 10.89 mV / sqrt(4.5) / sqrt(4) = 2.5668 mV a side, times gm3/gm1 = 0.5. Total sqrt(2 (1.1137^2 + 1.2834^2)).
    template = optimise.sizing.load(ROOT / "designs/ota/sizing.toml")
    params = dict(optimise.params_of(template), units_M1=3, wf_pair=4.0, l_pair=1.0, units_M3=4, wf_load=3.0,
                  l_load=1.5)
    design = optimise.design_of(template, params)
    coefficients = {"nfet_01v8_lvt": 5.456e-3, "pfet_01v8_lvt": 1.089e-2}
    expected = math.sqrt(2 * (1.1137 ** 2 + 1.2834 ** 2))
    assert optimise.offset_sigma(design, 2e-5, 1e-5, coefficients) == pytest.approx(expected, rel=1e-3)
    assert math.isnan(optimise.offset_sigma(design, 0.0, 1e-5, coefficients))


def test_the_kit_gives_the_mismatch_coefficients():
    assert optimise.mismatch_coefficients() == {"nfet_01v8_lvt": pytest.approx(5.456e-3),
                                                "pfet_01v8_lvt": pytest.approx(1.089e-2)}


# SIZING SPACE
def test_parameters_give_back_the_committed_sizing():
    design = optimise.sizing.load(ROOT / "designs/ota/sizing.toml")
    again = optimise.design_of(design, optimise.params_of(design))
    assert again.devices == design.devices and again.capacitors == design.capacitors
    assert again.resistors == design.resistors


def test_snap_keeps_the_grid_and_the_bounds():
    params = optimise.snap({name: (high + 5 if kind == "int" else low + 0.0312)
                            for name, (kind, low, high) in optimise.SPACE.items()})
    assert params["units_M8"] == optimise.SPACE["units_M8"][2]
    assert params["wf_pair"] == pytest.approx(1.05) and params["cm_w"] == pytest.approx(6.0) == params["cm_l"]


def test_only_trials_of_stopped_workers_are_asked_again():
    import socket
    import subprocess
    here = socket.gethostname()
    gone = subprocess.Popen(["true"])
    gone.wait()
    assert optimise._stopped(None) and optimise._stopped(optimise.WORKER)
    assert optimise._stopped(f"{here}:{gone.pid}")
    assert not optimise._stopped(f"another-{here}:{gone.pid}")
    assert not optimise._stopped(f"{here}:1")


# TRUST REGION
@pytest.mark.parametrize("start", [{"x": 1.0, "y": 1.0}, {"x": 9.0, "y": 9.0}, {"x": 1.0, "y": 10.0}])
def test_the_trust_region_reaches_the_closed_form_least_area(start):
    # From (9, 9) a compass search stalled at 9.5 on the curved boundary x y = 16; (1, 1) starts infeasible.
    problem = closed_form.ClosedForm()
    best, seen, taken = optimise.trust_region(problem, start, ["only"], 60, False)
    assert best.feasible and closed_form.distance(best.area) <= TOLERANCE, (best.area, best.params)
    assert problem.evaluations < 200


def test_the_trust_region_keeps_its_start_where_no_step_helps():
    # At the least area already, every step either breaks the constraint or adds area.
    problem = closed_form.ClosedForm()
    best, _, _ = optimise.trust_region(problem, {"x": 4.0, "y": 4.0}, ["only"], 20, False)
    assert best.params == {"x": 4.0, "y": 4.0}


def test_an_infeasible_space_ends_at_its_least_violation():
    problem = closed_form.ClosedForm(limit=1000.0)
    best, _, _ = optimise.trust_region(problem, {"x": 2.0, "y": 3.0}, ["only"], 40, False)
    assert not best.feasible and best.params == {"x": 10.0, "y": 10.0}


def test_the_merit_counts_violations_before_area():
    assert optimise.merit({"a": -1.0}, 200.0, 100.0) == pytest.approx(2.0)
    assert optimise.merit({"a": 0.5, "b": -3.0}, 100.0, 100.0) == pytest.approx(1.0 + 0.5 * optimise.MERIT_WEIGHT)
    assert optimise.merit(None, 100.0, 100.0) == math.inf
    assert optimise.merit({"a": -1.0}, math.inf, 100.0) == math.inf


def test_the_merit_weighs_the_drawn_area_beside_the_model_area():
    assert optimise.merit({"a": -1.0}, 100.0, 100.0, 1.0, 200.0) == pytest.approx(1.0 + optimise.DRAWN_WEIGHT * 2)
    assert optimise.merit({"a": 0.5}, 100.0, 100.0, 10.0) == pytest.approx(1.0 + 5.0)


def model_of(base, jacobian, slope):
    return {"keys": [("c", str(index)) for index in range(len(base))], "base": np.array(base, dtype=float),
            "jacobian": np.array(jacobian, dtype=float), "slope": np.array(slope, dtype=float)}


def test_the_penalty_weight_grows_until_the_step_removes_what_violation_it_can():
    # One constraint 0.5 units over, cured by a move of 0.25 that removes 2 units of violation a unit of move. At
    # an area slope of 1 a weight over 0.5 pays for the move; at a slope of 3, a weight over 1.5.
    model = model_of([0.5], [[-2.0]], [1.0])
    move, weight = optimise.linear_step(model, [(-1.0, 1.0)], 1.0, 0.1, 0.0)
    assert weight == pytest.approx(1.0) and move[0] == pytest.approx(0.25)
    move, weight = optimise.linear_step(model, [(-1.0, 1.0)], 1.0, 1.0, 0.0)
    assert weight == pytest.approx(1.0) and move[0] == pytest.approx(0.25)
    model = model_of([0.5], [[-2.0]], [3.0])
    move, weight = optimise.linear_step(model, [(-1.0, 1.0)], 1.0, 1.0, 0.0)
    assert weight == pytest.approx(10.0) and move[0] == pytest.approx(0.25)
    # The aim moves the step further inside the constraint.
    move, _ = optimise.linear_step(model, [(-1.0, 1.0)], 1.0, 10.0, 0.1)
    assert move[0] == pytest.approx(0.3)


def test_a_box_that_cannot_cure_the_violation_takes_what_it_can():
    # The box allows a move of 0.1, which leaves 0.3 units: the weight grows only until the step takes it all.
    model = model_of([0.5], [[-2.0]], [0.1])
    move, weight = optimise.linear_step(model, [(-0.1, 0.1)], 1.0, 1.0, 0.0)
    assert weight == pytest.approx(1.0) and move[0] == pytest.approx(0.1)
    model = model_of([0.5], [[-2.0]], [3.0])
    move, weight = optimise.linear_step(model, [(-0.1, 0.1)], 1.0, 1.0, 0.0)
    assert weight == pytest.approx(10.0) and move[0] == pytest.approx(0.1)


def test_the_weight_stops_at_its_greatest():
    # Area worth more than any violation: the weight stops growing, and the step stays put.
    model = model_of([0.5], [[-2.0]], [1e6])
    move, weight = optimise.linear_step(model, [(0.0, 1.0)], 1.0, 1.0, 0.0)
    assert weight == pytest.approx(optimise.MOST_WEIGHT) and move[0] == pytest.approx(0.0)


def test_the_rank_one_update_reads_the_found_terms_along_its_move():
    model = model_of([0.2, -1.0], [[1.0, 0.0], [0.0, 1.0]], [0.0, 0.0])
    move = np.array([0.1, 0.0])
    optimise.updated(model, move, {("c", "0"): 0.5, ("c", "1"): -1.0})
    assert model["base"] + model["jacobian"] @ move == pytest.approx([0.5, -1.0])
    # Across the move the model is unchanged.
    assert model["jacobian"] @ np.array([0.0, 1.0]) == pytest.approx([0.0, 1.0])
    before = model["jacobian"].copy()
    optimise.updated(model, move, None)
    optimise.updated(model, np.zeros(2), {("c", "0"): 9.0})
    assert (model["jacobian"] == before).all()


@pytest.mark.parametrize("greedy", [False, True])
@pytest.mark.parametrize("least", [2.0, 8.0])
def test_the_model_search_finds_the_least_score_either_side_of_its_start(least, greedy):
    problem = closed_form.ClosedForm()
    names, grid = ["x", "y"], [0.05, 0.05]

    def score(params):
        return abs(params["x"] - least) + abs(params["y"] - 5.0)

    found, value = optimise.model_search(problem, [{"x": 5.0, "y": 5.0}], score, names, grid, lambda params: True,
                                         greedy)
    assert found == {"x": least, "y": 5.0} and value == pytest.approx(0.0)
    # Outside the box no move is taken.
    found, _ = optimise.model_search(problem, [{"x": 5.0, "y": 5.0}], score, names, grid,
                                     lambda params: abs(params["x"] - 5.0) <= 1.0, greedy)
    assert found == {"x": 5.0 + math.copysign(1.0, least - 5.0), "y": 5.0}


def test_the_model_search_keeps_the_better_of_two_starts_in_both_orders():
    problem = closed_form.ClosedForm()

    def score(params):
        return 0.0 if params["x"] == 9.0 else 1.0 + params["x"]

    for starts in ([{"x": 1.0, "y": 1.0}, {"x": 9.0, "y": 1.0}], [{"x": 9.0, "y": 1.0}, {"x": 1.0, "y": 1.0}]):
        found, value = optimise.model_search(problem, starts, score, ["x", "y"], [0.05, 0.05], lambda params: True)
        assert found["x"] == 9.0 and value == 0.0


def test_point_terms_keep_each_point_apart():
    found = figures(pm_deg=60.0)
    found["pm_deg"][P2] = [50.0]
    for name in found:
        found[name].setdefault(P2, found[name][P1])
    terms = optimise.point_terms(ROWS, found, [P1, P2])
    assert terms[("phase_margin", str(P1))] == pytest.approx((58 - 60) / 3)
    assert terms[("phase_margin", str(P2))] == pytest.approx((58 - 50) / 3)
    assert terms[("headroom_m1", str(P1))] == pytest.approx((optimise.HEADROOM_MARGIN - 0.1) / optimise.HEADROOM_MARGIN)


def test_deb_rule_in_both_orders():
    feasible_small = optimise.Result({}, None, 100.0, {"a": -1.0}, {}, [])
    feasible_large = optimise.Result({}, None, 200.0, {"a": -1.0}, {}, [])
    infeasible_near = optimise.Result({}, None, 50.0, {"a": 0.1, "b": -5.0}, {}, [])
    infeasible_far = optimise.Result({}, None, 10.0, {"a": 0.5, "b": 0.5}, {}, [])
    pairs = [(feasible_small, feasible_large), (feasible_large, infeasible_near), (infeasible_near, infeasible_far)]
    for winner, loser in pairs:
        assert optimise.better(winner, loser) and not optimise.better(loser, winner)


def test_candidates_to_the_least_area_in_both_orders():
    assert optimise.candidates_to_best([(3, 120.0), (9, 100.5), (20, 100.0)], 0.01) == 9
    assert optimise.candidates_to_best([(3, 100.0), (9, 120.0)], 0.01) == 3
    assert optimise.candidates_to_best([], 0.01) is None


def test_a_sizing_whose_islands_end_on_gates_is_refused_before_ngspice():
    # Odd finger counts in the sink row's CABC pattern break its diffusion between units, and the islands then end
    # on gates, where checks:dummies wants dummies (seen on a layout of such a sizing).
    template = optimise.sizing.load(ROOT / "designs/ota/sizing.toml")
    params = dict(optimise.params_of(template), units_M5=1, units_M6=2, units_M7=13)
    design = optimise.design_of(template, params)
    assert any(optimise.arrangement.open_ends(row, design) for row in design.rows)
    even = optimise.design_of(template, dict(params, units_M5=2, units_M6=2, units_M7=12))
    assert not any(optimise.arrangement.open_ends(row, even) for row in even.rows)


def test_the_step_search_reads_the_area_model_and_refuses_islands_that_end_on_gates():
    problem = optimise.Problem(ROOT / "designs/ota/sizing.toml", ROOT / "signoff/ota.toml",
                               ROOT / "designs/ota/area_model.json")
    params = optimise.params_of(problem.template)
    model_area, drawn = problem.areas(params)
    gate, strips, mim, _, _ = optimise.area.features(problem.template)
    assert model_area == pytest.approx(problem.area_of(problem.template))
    assert drawn == pytest.approx(gate + strips + mim)
    # A wider MiM widens the box, and islands that end on gates are refused here as in the evaluator. The sizing
    # reader's own checks are left to the evaluator, for speed, and are not tested here.
    assert problem.areas(dict(params, cm_w=params["cm_w"] + 2))[0] > model_area
    odd = dict(params, units_M5=1, units_M6=2, units_M7=13)
    assert problem.areas(odd) == (math.inf, math.inf) and problem.drawn(odd)[0] is None


# PICKS OF THE LEAST AND THE WORST
def told(values):
    study = optuna.create_study(direction="minimize")
    for value in values:
        trial = study.ask()
        trial.set_user_attr("constraints", [-1.0])
        study.tell(trial, value)
    return study


@pytest.mark.parametrize("values", [(1500.0, 1400.0), (1400.0, 1500.0)])
def test_the_least_feasible_area_in_both_orders(values):
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    assert optimise.best_area(told(values)) == 1400.0
    assert optimise.trials_to_best(told(values)) == values.index(1400.0) + 1


def test_an_infeasible_trial_is_no_least_area():
    study = told([1500.0])
    trial = study.ask()
    trial.set_user_attr("constraints", [0.2])
    study.tell(trial, 900.0)
    assert optimise.best_area(study) == 1500.0
    assert optimise.best_area(told([])) == math.inf


@pytest.mark.parametrize("first, second", [(0.010, 0.030), (0.030, 0.010)])
def test_the_least_headroom_in_both_orders(first, second):
    found = figures()
    found["headroom_m5"] = {P1: [first], P2: [second]}
    for name in found:
        found[name].setdefault(P2, found[name][P1])
    where, value = optimise.worst_figures(ROWS, found, [P1, P2])["headroom"]
    assert value == 0.010 and where == f"M5 at {P1 if first < second else P2}"


def test_a_problem_from_a_path_and_from_a_loaded_sizing():
    path = ROOT / "designs/ota/sizing.toml"
    loaded = optimise.sizing.load(path)
    for template in (path, str(path), loaded):
        problem = optimise.Problem(template, ROOT / "signoff/ota.toml", ROOT / "designs/ota/area_model.json")
        assert isinstance(problem.template, optimise.sizing.Sizing)
        assert problem.template.devices == loaded.devices and problem.template.capacitors == loaded.capacitors
        assert optimise.params_of(problem.template) == optimise.params_of(loaded)
