import argparse
import inspect
import math
import sys
from pathlib import Path

import numpy as np
import optuna
import pytest

from linsize import cli, search, spec
from linsize.problem import Result, met_rows

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests/cases"))
import closed_form  # noqa: E402

ROWS, CORNERS = spec.load(ROOT / "signoff/ota.toml")
TOLERANCE = 0.03   # of the least area, after 150 trials


def quiet(*_):
    pass


# CLOSED FORM
def test_the_optimiser_finds_the_closed_form_least_area():
    problem = closed_form.ClosedForm()
    result = search.size(problem, 150, None, "closed", 1, 8, True, progress=False, log=quiet).result
    assert result.feasible
    assert closed_form.distance(result.area) <= TOLERANCE, (result.area, result.params)
    assert result.params["x"] * result.params["y"] >= closed_form.LIMIT


def test_an_infeasible_study_ends_with_its_best_figures():
    problem = closed_form.ClosedForm(limit=1000.0)   # 10 x 10 is the most the space holds
    with pytest.raises(search.Infeasible) as caught:
        search.size(problem, 40, None, "never", 1, 8, True, rounds=1, progress=False, log=quiet)
    assert "no trial of 40 meets every constraint" in str(caught.value)
    assert caught.value.best["product"] == pytest.approx((1000.0 - 100.0) / 1000.0, abs=0.02)


def test_an_infeasible_sizing_writes_no_sizing_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr("linsize.problem.Problem", lambda *arguments: closed_form.ClosedForm(limit=1000.0))
    target = tmp_path / "sizing.toml"
    code = cli.main(["size", str(ROOT / "designs/ota/sizing.toml"), "--trials", "16", "--folder", str(tmp_path),
                     "--output", str(target), "--quiet"])
    assert code == 1 and not target.exists()
    error = capsys.readouterr().err
    assert "no sizing file is written" in error and "product: +0.9" in error


def size_arguments(**changes):
    found = dict(sizing="designs/ota/sizing.toml", trials=0, seed=1, global_population=40, global_generations=30,
                 keep=3, race_steps=3, steps=20, generations=12, population=24, guess=True, start=None,
                 storage=None, folder="build/size", study="ota", space=None, config="signoff/ota.toml")
    found.update(changes)
    return argparse.Namespace(**found)


def test_the_header_says_the_run_started_from_the_guess_alone():
    header = cli.size_header(size_arguments(), "commit abc1234, clean tree, 2026-12-26", 1438.2, 1438.2)
    assert header[0].startswith("Written by `linsize size designs/ota/sizing.toml --seed 1 --global-population 40 "
                                "--global-generations 30 --keep 3 --race-steps 3 --steps 20 --generations 12 "
                                "--population 24` at commit abc1234, clean tree")
    assert header[0].endswith("started from the engine's first guess alone.")
    assert "--start" not in header[0] and "--trials" not in header[0]
    assert header[1].startswith("Model area 1438.2 um2; binding rows alone 1438.2 um2.")


def test_the_header_and_the_command_name_a_start_sizing_and_another_specification():
    arguments = size_arguments(start="tests/cases/sizing_smallest.toml", config="tests/cases/ota_gbw10.toml")
    header = cli.size_header(arguments, "commit abc1234, clean tree, 2026-12-26", 1500.0, 1400.0)
    assert "--start tests/cases/sizing_smallest.toml --config tests/cases/ota_gbw10.toml`" in header[0]
    assert "started from the engine's first guess and the sizing tests/cases/sizing_smallest.toml." in header[0]
    assert "Model area 1500.0 um2; binding rows alone 1400.0 um2" in header[1]
    assert "started from seeded random draws alone" in cli.size_header(size_arguments(guess=False), "", 1.0, 1.0)[0]


# STUDY STORAGE
def test_a_stopped_study_resumes_with_no_trial_lost(tmp_path):
    storage = f"sqlite:///{tmp_path / 'study.db'}"
    problem = closed_form.ClosedForm()
    problem.stop_after = 3                     # three batches of eight are told, the fourth is asked and lost
    with pytest.raises(KeyboardInterrupt):
        search.run_study(problem, 64, ["only"], storage, "resume", 1, 8, None, progress=False)
    stored = optuna.load_study(study_name="resume", storage=storage)
    states = [trial.state for trial in stored.get_trials(deepcopy=False)]
    assert states.count(optuna.trial.TrialState.COMPLETE) == 24
    assert states.count(optuna.trial.TrialState.RUNNING) == 8
    asked = [trial.params for trial in stored.get_trials(deepcopy=False)
             if trial.state == optuna.trial.TrialState.RUNNING]

    problem.stop_after = None
    study = search.run_study(problem, 64, ["only"], storage, "resume", 1, 8, None, progress=False)
    complete = [trial for trial in study.get_trials(deepcopy=False) if trial.state == optuna.trial.TrialState.COMPLETE]
    assert len(complete) == 64
    assert problem.evaluations == 24 + 40
    told = [trial.params for trial in complete]
    assert all(params in told for params in asked)


# STRETCH ROWS
def stretched(area, **values):
    result = Result({}, None, area, {"x": -1.0}, {}, [])
    result.stretch = dict({"offset_sigma": 2.0, "noise": 40.0, "psrr": 55.0, "slew": 3.5}, **values)
    return result


def test_the_least_area_of_those_meeting_most_stretch_rows_comes_first_in_both_orders():
    small_short = stretched(500.0, slew=2.5)
    large_full = stretched(900.0)
    larger_full = stretched(950.0)
    problem = type("P", (), {"rows": ROWS})()
    for order in ([small_short, large_full, larger_full], [larger_full, large_full, small_short]):
        assert search.finalists(problem, order)[0] is large_full
        assert len(met_rows(problem, large_full)) == 4
        cost = search.stretch_cost(problem, order)
        assert cost["slew"] == 900.0 and cost["noise"] == 500.0


def test_only_trials_of_stopped_workers_are_asked_again():
    import socket
    import subprocess
    here = socket.gethostname()
    gone = subprocess.Popen(["true"])
    gone.wait()
    assert search._stopped(None) and search._stopped(search.WORKER)
    assert search._stopped(f"{here}:{gone.pid}")
    assert not search._stopped(f"another-{here}:{gone.pid}")
    assert not search._stopped(f"{here}:1")


# TRUST REGION
@pytest.mark.parametrize("start", [{"x": 1.0, "y": 1.0}, {"x": 9.0, "y": 9.0}, {"x": 1.0, "y": 10.0}])
def test_the_trust_region_reaches_the_closed_form_least_area(start):
    # From (9, 9) a compass search stalled at 9.5 on the curved boundary x y = 16; (1, 1) starts infeasible.
    problem = closed_form.ClosedForm()
    best, seen, taken = search.trust_region(problem, start, 60, False)
    assert best.feasible and closed_form.distance(best.area) <= TOLERANCE, (best.area, best.params)
    assert problem.evaluations < 200


def test_the_trust_region_keeps_its_start_where_no_step_helps():
    # At the least area already, every step either breaks the constraint or adds area.
    problem = closed_form.ClosedForm()
    best, _, _ = search.trust_region(problem, {"x": 4.0, "y": 4.0}, 20, False)
    assert best.params == {"x": 4.0, "y": 4.0}


def test_a_region_that_collapses_before_any_step_stops_without_a_restart():
    # Every move that the table model finds no better halves the region without a run; a restart from the same
    # centre would repeat the same halvings.
    problem = closed_form.ClosedForm()
    best, _, taken = search.trust_region(problem, {"x": 4.0, "y": 4.0}, 30, False)
    assert best.params == {"x": 4.0, "y": 4.0}
    assert taken == 0 and problem.evaluations == 1


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_the_global_stage_finds_the_closed_form_least_area_from_random_starts(seed):
    problem = closed_form.ClosedForm()
    kept, seen = search.global_stage(problem, 16, 40, seed, 3, None, progress=False)
    assert kept[0].feasible and closed_form.distance(kept[0].area) <= TOLERANCE, (kept[0].area, kept[0].params)
    assert len(seen) == 16 * 41 and problem.evaluations == 0
    # Kept candidates lie apart, least area first.
    assert [result.area for result in kept] == sorted(result.area for result in kept)
    axes = search.Axes(problem)
    for index, one in enumerate(kept):
        for other in kept[index + 1:]:
            assert np.abs(axes.vector(one.params) - axes.vector(other.params)).max() >= search.SPACING


def test_the_global_stage_keeps_the_least_violations_where_none_is_feasible():
    problem = closed_form.ClosedForm(limit=1000.0)
    kept, seen = search.global_stage(problem, 8, 10, 1, 2, None, progress=False)
    assert not kept[0].feasible and kept[0] is search.least(seen)
    assert search.violation(kept[0]) < search.violation(kept[1])


@pytest.mark.parametrize("bias", [0.9, 1.1])
def test_the_refinement_reaches_the_least_area_through_a_table_model_that_ngspice_corrects(bias):
    # A model reading the product 10% low or high would end 5% off the least area on its own; the error that the
    # runs find moves it back.
    problem = closed_form.ClosedForm(bias=bias)
    best, regions, _ = search.refine(problem, [{"x": 9.0, "y": 9.0}, {"x": 2.0, "y": 9.5}], 40, 3, progress=False)
    assert best.feasible and closed_form.distance(best.area) <= TOLERANCE, (best.area, best.params)
    assert len(regions) == 2


def test_the_corrections_take_the_nearest_run():
    problem = closed_form.ClosedForm(bias=0.5)
    corrections = search.Corrections(problem)
    assert corrections({"x": 2.0, "y": 2.0}) == {}
    corrections.add(problem.evaluate([{"x": 2.0, "y": 2.0}, {"x": 8.0, "y": 8.0}], ["only"]))
    assert corrections({"x": 2.5, "y": 2.0})[("product", "only")] == pytest.approx(2.0)
    assert corrections({"x": 7.0, "y": 9.0})[("product", "only")] == pytest.approx(32.0)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_least_of_two_unequal_refined_areas_in_both_orders(order):
    small = Result({"x": 4.0, "y": 4.05}, None, 8.05, {"product": -0.01}, {}, [])
    large = Result({"x": 5.0, "y": 5.0}, None, 10.0, {"product": -0.5}, {}, [])
    near = Result({"x": 3.0, "y": 3.0}, None, 6.0, {"product": 0.4}, {}, [])
    pair = [(small, large)[index] for index in order]
    assert search.least(pair) is small
    assert search.least(pair + [near]) is small
    assert search.least([near, Result({}, None, 5.0, {"product": 0.6}, {}, [])]) is near


def test_the_race_goes_on_with_the_best_start_and_the_least_area_of_all_wins():
    problem = closed_form.ClosedForm()
    best, regions, leader = search.refine(problem, [{"x": 1.0, "y": 1.0}, {"x": 4.5, "y": 4.0}], 30, 1,
                                          progress=False)
    assert leader is regions[1] and regions[0].taken == 1
    assert best is leader.standing() and best.feasible


def test_an_infeasible_space_ends_at_its_least_violation():
    problem = closed_form.ClosedForm(limit=1000.0)
    best, _, _ = search.trust_region(problem, {"x": 2.0, "y": 3.0}, 40, False)
    assert not best.feasible and best.params == {"x": 10.0, "y": 10.0}


def test_the_merit_counts_violations_before_area():
    assert search.merit({"a": -1.0}, 200.0, 100.0) == pytest.approx(2.0)
    assert search.merit({"a": 0.5, "b": -3.0}, 100.0, 100.0) == pytest.approx(1.0 + 0.5 * search.MERIT_WEIGHT)
    assert search.merit(None, 100.0, 100.0) == math.inf
    assert search.merit({"a": -1.0}, math.inf, 100.0) == math.inf


def test_the_merit_weighs_the_drawn_area_beside_the_model_area():
    assert search.merit({"a": -1.0}, 100.0, 100.0, 1.0, 200.0) == pytest.approx(1.0 + search.DRAWN_WEIGHT * 2)
    assert search.merit({"a": 0.5}, 100.0, 100.0, 10.0) == pytest.approx(1.0 + 5.0)


def model_of(base, jacobian, slope):
    return {"keys": [("c", str(index)) for index in range(len(base))], "base": np.array(base, dtype=float),
            "jacobian": np.array(jacobian, dtype=float), "slope": np.array(slope, dtype=float)}


def test_the_penalty_weight_grows_until_the_step_removes_what_violation_it_can():
    # One constraint 0.5 units over, cured by a move of 0.25 that removes 2 units of violation a unit of move. At
    # an area slope of 1 a weight over 0.5 pays for the move; at a slope of 3, a weight over 1.5.
    model = model_of([0.5], [[-2.0]], [1.0])
    move, weight = search.linear_step(model, [(-1.0, 1.0)], 1.0, 0.1, 0.0)
    assert weight == pytest.approx(1.0) and move[0] == pytest.approx(0.25)
    move, weight = search.linear_step(model, [(-1.0, 1.0)], 1.0, 1.0, 0.0)
    assert weight == pytest.approx(1.0) and move[0] == pytest.approx(0.25)
    model = model_of([0.5], [[-2.0]], [3.0])
    move, weight = search.linear_step(model, [(-1.0, 1.0)], 1.0, 1.0, 0.0)
    assert weight == pytest.approx(10.0) and move[0] == pytest.approx(0.25)
    # The aim moves the step further inside the constraint.
    move, _ = search.linear_step(model, [(-1.0, 1.0)], 1.0, 10.0, 0.1)
    assert move[0] == pytest.approx(0.3)


def test_a_box_that_cannot_cure_the_violation_takes_what_it_can():
    # The box allows a move of 0.1, which leaves 0.3 units: the weight grows only until the step takes it all.
    model = model_of([0.5], [[-2.0]], [0.1])
    move, weight = search.linear_step(model, [(-0.1, 0.1)], 1.0, 1.0, 0.0)
    assert weight == pytest.approx(1.0) and move[0] == pytest.approx(0.1)
    model = model_of([0.5], [[-2.0]], [3.0])
    move, weight = search.linear_step(model, [(-0.1, 0.1)], 1.0, 1.0, 0.0)
    assert weight == pytest.approx(10.0) and move[0] == pytest.approx(0.1)


def test_the_weight_stops_at_its_greatest():
    # Area worth more than any violation: the weight stops growing, and the step stays put.
    model = model_of([0.5], [[-2.0]], [1e6])
    move, weight = search.linear_step(model, [(0.0, 1.0)], 1.0, 1.0, 0.0)
    assert weight == pytest.approx(search.MOST_WEIGHT) and move[0] == pytest.approx(0.0)


@pytest.mark.parametrize("greedy", [False, True])
@pytest.mark.parametrize("least", [2.0, 8.0])
def test_the_model_search_finds_the_least_score_either_side_of_its_start(least, greedy):
    problem = closed_form.ClosedForm()
    names, grid = ["x", "y"], [0.05, 0.05]

    def score(params):
        return abs(params["x"] - least) + abs(params["y"] - 5.0)

    found, value = search.model_search(problem, [{"x": 5.0, "y": 5.0}], score, names, grid, lambda params: True,
                                         greedy)
    assert found == {"x": least, "y": 5.0} and value == pytest.approx(0.0)
    # Outside the box no move is taken.
    found, _ = search.model_search(problem, [{"x": 5.0, "y": 5.0}], score, names, grid,
                                     lambda params: abs(params["x"] - 5.0) <= 1.0, greedy)
    assert found == {"x": 5.0 + math.copysign(1.0, least - 5.0), "y": 5.0}


def test_the_model_search_keeps_the_better_of_two_starts_in_both_orders():
    problem = closed_form.ClosedForm()

    def score(params):
        return 0.0 if params["x"] == 9.0 else 1.0 + params["x"]

    for starts in ([{"x": 1.0, "y": 1.0}, {"x": 9.0, "y": 1.0}], [{"x": 9.0, "y": 1.0}, {"x": 1.0, "y": 1.0}]):
        found, value = search.model_search(problem, starts, score, ["x", "y"], [0.05, 0.05], lambda params: True)
        assert found["x"] == 9.0 and value == 0.0


def test_deb_rule_in_both_orders():
    feasible_small = Result({}, None, 100.0, {"a": -1.0}, {}, [])
    feasible_large = Result({}, None, 200.0, {"a": -1.0}, {}, [])
    infeasible_near = Result({}, None, 50.0, {"a": 0.1, "b": -5.0}, {}, [])
    infeasible_far = Result({}, None, 10.0, {"a": 0.5, "b": 0.5}, {}, [])
    pairs = [(feasible_small, feasible_large), (feasible_large, infeasible_near), (infeasible_near, infeasible_far)]
    for winner, loser in pairs:
        assert search.better(winner, loser) and not search.better(loser, winner)


def test_candidates_to_the_least_area_in_both_orders():
    assert search.candidates_to_best([(3, 120.0), (9, 100.5), (20, 100.0)], 0.01) == 9
    assert search.candidates_to_best([(3, 100.0), (9, 120.0)], 0.01) == 3
    assert search.candidates_to_best([], 0.01) is None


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
    assert search.best_area(told(values)) == 1400.0
    assert search.trials_to_best(told(values)) == values.index(1400.0) + 1


def test_an_infeasible_trial_is_no_least_area():
    study = told([1500.0])
    trial = study.ask()
    trial.set_user_attr("constraints", [0.2])
    study.tell(trial, 900.0)
    assert search.best_area(study) == 1500.0
    assert search.best_area(told([])) == math.inf


# BUDGET
def test_the_command_and_make_size_run_one_budget():
    arguments = cli.argument_parser().parse_args(["size", "designs/ota/sizing.toml"])
    assert (arguments.global_population, arguments.global_generations, arguments.keep, arguments.race_steps,
            arguments.steps, arguments.generations, arguments.population, arguments.trials) == \
        (search.GLOBAL_POPULATION, search.GLOBAL_GENERATIONS, search.KEEP, search.RACE_STEPS, search.STEPS,
         search.GENERATIONS, search.POPULATION, search.TRIALS)
    defaults = inspect.signature(search.run).parameters
    assert all(defaults[name].default is None for name in ("population", "generations", "keep", "race_steps",
                                                            "refine_steps", "front_generations",
                                                            "front_population", "polish_steps"))
    assert defaults["trials"].default == search.TRIALS == 0
    recipe = (ROOT / "Makefile").read_text().split("\nsize:")[1].split("\n\n")[0]
    assert "linsize.cli size $(OTA_SIZING)" in recipe
    assert not any(option in recipe for option in ("--trials", "--steps", "--generations", "--population",
                                                   "--keep", "--race-steps"))
