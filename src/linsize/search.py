"""The search: least model area under the binding rows at the dominant points, then the stretch rows by NSGA-II.

Optuna's ask and tell hands out trials in batches; the batch evaluator runs each batch in one go, one ngspice process
a finger structure and model section.
"""

import dataclasses
import math
import os
import socket
import sys
from pathlib import Path

import numpy as np
import optuna

from . import batch
from .layout import ota
from .problem import NAN_VIOLATION, STRETCH_ROWS, Result, met_rows, stretch_shortfall, tail_excess, violation

# BUDGET
# The one budget of a sizing run: `linsize size` takes it as its defaults, and `make size` passes none of its own.
TRIALS = 32         # TPE trials of the first round
STEPS = 60          # trust-region steps
GENERATIONS = 8     # NSGA-II generations for the stretch rows
POPULATION = 16
BATCH = 16          # trials asked for and evaluated together


class SearchError(RuntimeError):
    pass


# STUDY
def progress_bar(done, total, best, stream=sys.stderr):
    width = 30
    filled = int(width * done / max(total, 1))
    best_text = f"least area {best:.0f} um2" if math.isfinite(best) else "no feasible trial yet"
    stream.write(f"\r[{'#' * filled}{'.' * (width - filled)}] {done}/{total} trials, {best_text}")
    stream.flush()
    if done >= total:
        stream.write("\n")


def open_study(storage, name, seed, startup):
    sampler = optuna.samplers.TPESampler(seed=seed, n_startup_trials=startup, multivariate=True, constant_liar=True)
    if storage is None:
        return optuna.create_study(direction="minimize", sampler=sampler, study_name=name)
    return optuna.create_study(storage=storage, direction="minimize", sampler=sampler, study_name=name,
                               load_if_exists=True)


def default_storage(folder):
    Path(folder).mkdir(parents=True, exist_ok=True)
    return f"sqlite:///{Path(folder).resolve() / 'study.db'}"


def tell(study, trial, result):
    for name, value in result.constraints.items():
        trial.set_constraint(name, value)
    trial.set_user_attr("constraints", [float(value) for value in result.constraints.values()])
    trial.set_user_attr("constraint_names", list(result.constraints))
    trial.set_user_attr("reasons", result.reasons)
    study.tell(trial, result.area if math.isfinite(result.area) else 1e9)


def run_study(problem, trials, points, storage=None, name="ota", seed=1, batch_size=8, guess=None, progress=True,
              screen=()):
    """TPE over the space until the study holds trials finished trials; a killed run resumes where it stopped.

    Workers on several machines may share one study through its storage: each asks for trials while the study's
    finished and running trials number fewer than trials. A trial that a stopped worker asked for but never told
    (its worker is this process, or a process of this machine that is gone) is asked again with the same
    parameters and told, so no trial is lost; running trials of live workers are left to them."""
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    study = open_study(storage, name, seed, startup=min(20, max(4, trials // 5)))
    states = optuna.trial.TrialState
    every = study.get_trials(deepcopy=False)
    stale = [trial for trial in every if trial.state == states.RUNNING and _stopped(trial.user_attrs.get("worker"))]
    for trial in stale:
        study.enqueue_trial(trial.params, skip_if_exists=False)
        study._storage.set_trial_state_values(trial._trial_id, states.FAIL)
    if guess is not None and not every:
        for params in (guess if isinstance(guess, list) else [guess]):
            study.enqueue_trial(params)
    spaces = problem.distributions()
    while True:
        counts = [trial.state for trial in study.get_trials(deepcopy=False)]
        done = counts.count(states.COMPLETE)
        free = trials - done - counts.count(states.RUNNING)
        if free <= 0:
            break
        asked = []
        for _ in range(min(batch_size, free)):
            trial = study.ask(spaces)
            trial.set_user_attr("worker", WORKER)
            asked.append(trial)
        results = problem.evaluate([trial.params for trial in asked], points, screen=screen)
        for trial, result in zip(asked, results):
            tell(study, trial, result)
        if progress:
            progress_bar(done + len(asked), trials, best_area(study))
    return study


WORKER = f"{socket.gethostname()}:{os.getpid()}"


def _stopped(worker):
    """Whether the worker that asked for a trial can no longer tell it."""
    if not worker or worker == WORKER:
        return True
    host, _, pid = worker.rpartition(":")
    if host != socket.gethostname():
        return False
    try:
        os.kill(int(pid), 0)
    except ProcessLookupError:
        return True
    except (PermissionError, ValueError):
        return False
    return False


def best_area(study):
    areas = [trial.value for trial in feasible_trials(study)]
    return min(areas) if areas else math.inf


def feasible_trials(study):
    return [trial for trial in study.get_trials(deepcopy=False)
            if trial.state == optuna.trial.TrialState.COMPLETE and trial.value < 1e9
            and all(value <= 0 for value in trial.user_attrs.get("constraints", [1]))]


def candidates_to_best(found, within=0.01):
    """The count of candidates evaluated when the first one within a fraction of the least feasible area came."""
    if not found:
        return None
    least = min(area_um2 for _, area_um2 in found)
    return next(count for count, area_um2 in found if area_um2 <= least * (1 + within))


def trials_to_best(study, within=0.0):
    """The number of the first trial whose feasible area lies within a fraction of the study's least area."""
    best = best_area(study)
    if not math.isfinite(best):
        return None
    for trial in sorted(feasible_trials(study), key=lambda trial: trial.number):
        if trial.value <= best * (1 + within):
            return trial.number + 1
    return None


class Infeasible(SearchError):
    """No trial met every constraint; carries the best figures reached."""

    def __init__(self, message, best, params=None):
        super().__init__(message)
        self.best = best
        self.params = params


def least_violation(study):
    complete = [trial for trial in study.get_trials(deepcopy=False)
                if trial.state == optuna.trial.TrialState.COMPLETE and "constraints" in trial.user_attrs]
    if not complete:
        return None
    return min(complete, key=lambda trial: sum(max(0.0, value) for value in trial.user_attrs["constraints"]))


def check_all_points(problem, params, points):
    """The candidate at every binding point; the points where it fails a constraint."""
    result = problem.evaluate([params], points)[0]
    failing = [point for point in points if any(value > 0 for value in problem.violations(result, [point]).values())]
    return result, failing



@dataclasses.dataclass
class Searched:
    study: object
    result: Result          # the least-area trial that met every constraint at every point, or None
    dominant: set
    everywhere: list
    screen: list
    guess: dict
    rejected: set           # trials that met the dominant points but failed at some other point


def size(problem, trials, storage=None, name="ota", seed=1, batch_size=8, use_guess=True, rounds=3,
         progress=True, log=print, required=True):
    """The least-area trial that meets every constraint at every binding point.

    The study runs on the dominant points of the engine's first guess; with use_guess the problem's starts are its
    first trials. The best feasible trials are then run at every point, and points where one fails join the
    dominant points for the next round, which adds half the budget again. With required, a study with no such
    trial raises Infeasible with its least violations."""
    everywhere = problem.all_points()
    guess = problem.guess()
    dominant, screen, _ = problem.dominant_points(guess)
    dominant = set(dominant)
    log(f"dominant points: {', '.join(str(point) for point in sorted(dominant))}")
    log(f"screen points: {', '.join(str(point) for point in screen)}")
    study, total, rejected = None, trials, set()
    for round_number in range(1, rounds + 1):
        study = run_study(problem, total, sorted(dominant), storage, name, seed, batch_size,
                          problem.starts(guess) if use_guess else None, progress, screen)
        ranked = [trial for trial in sorted(feasible_trials(study), key=lambda trial: trial.value)
                  if trial.number not in rejected]
        for trial in ranked[:3]:
            result, failing = check_all_points(problem, trial.params, everywhere)
            if not failing:
                return Searched(study, result, dominant, everywhere, screen, guess, rejected)
            rejected.add(trial.number)
            log(f"round {round_number}: trial {trial.number} ({trial.value:.0f} um2) fails at "
                f"{len(failing)} of {len(everywhere)} points; they join the dominant points")
            dominant.update(failing)
        total += max(1, trials // 2)
    if required:
        worst = least_violation(study)
        raise Infeasible(f"no trial of {len(study.trials)} meets every constraint at every point",
                         worst and dict(zip(worst.user_attrs["constraint_names"], worst.user_attrs["constraints"])))
    return Searched(study, None, dominant, everywhere, screen, guess, rejected)


# LOCAL REFINEMENT
def better(first, second):
    """Deb's rule: a feasible candidate beats an infeasible one, two feasible ones compare by area, two infeasible
    ones by their summed violation."""
    if first.feasible != second.feasible:
        return first.feasible
    if first.feasible:
        return first.area < second.area
    return violation(first) < violation(second)


# TRUST REGION
# Each step fits a linear model of every constraint at every point from one-sided differences, and searches the
# box around the centre for the least merit: the area model itself (no ngspice, a few milliseconds a sizing) plus a
# penalty on the linear model's violations. The area model is a bounding box, a maximum over rows whose one-sided
# differences read zero wherever two rows tie, so the search weighs it whole, with the drawn area (gates, strips
# and MiM) as a small second term that lets a row shrink before it sets the box. Linear models of the constraints
# follow a curved boundary where moves along one axis at a time stall. The penalty's weight is steered: where the
# linear programme at the present weight leaves more violation than the least that the box allows, the weight
# grows tenfold until it does not, so that area never buys violation that a step could remove. Each evaluated
# step corrects the model along its move (Broyden's rank-one update), and the differences run again every third
# step taken. A region whose radius collapses starts again once from its centre with fresh differences. With every
# point given, each new centre is checked at all of them, and a constraint that fails worst outside the model
# brings in its worst point.
MERIT_WEIGHT = 1.0          # first merit of one unit of violation at one point, against the whole area of the start
MOST_WEIGHT = 1e3
DRAWN_WEIGHT = 0.05         # of the drawn area, beside the model area
TARGET_MARGIN = 0.03        # units of violation that each linear step aims inside its constraint
DIFFERENCE_FRACTION = 0.02  # of each float variable's range, at least one grid step
FIRST_RADIUS, LEAST_RADIUS, MOST_RADIUS = 0.15, 0.003, 0.4   # fractions of each variable's range
SEARCH_SWEEPS = 40          # passes over the variables in one step's search of the model
REFRESH_STEPS = 3           # steps taken on a model carried by rank-one updates before differences are run again
SEARCH_MOVES = (1, 2, 4, 8, 16)   # grid steps tried each way


def merit(terms, area_um2, reference, weight=MERIT_WEIGHT, drawn_um2=0.0):
    if terms is None or not math.isfinite(area_um2):
        return math.inf
    return ((area_um2 + DRAWN_WEIGHT * drawn_um2) / reference
            + weight * sum(max(0.0, value) for value in terms.values()))


@dataclasses.dataclass
class Step:
    result: Result
    terms: dict
    drawn: float = 0.0


def linear_model(problem, centre, points, names, difference, high, span, vector, measured):
    """One-sided differences of every term around the centre, one batch of one move a variable. A refused or
    voided neighbour closes that direction to the step."""
    keys = sorted(centre.terms)
    moves = []
    for index, name in enumerate(names):
        value = centre.result.params[name] + difference[index]
        if value > high[index] + 1e-9:
            value = centre.result.params[name] - difference[index]
        moves.append(problem.snap(dict(centre.result.params, **{name: value})))
    neighbours = measured(problem.evaluate(moves, points))
    jacobian = np.zeros((len(keys), len(names)))
    slope = np.zeros(len(names))
    lower = np.maximum(-1.0, -vector(centre.result.params))
    upper = np.minimum(1.0, 1.0 - vector(centre.result.params))
    for index, step in enumerate(neighbours):
        moved = (float(step.result.params[names[index]]) - float(centre.result.params[names[index]])) / span[index]
        if moved == 0:
            continue
        if step.terms is None or not math.isfinite(step.result.area):
            if moved > 0:
                upper[index] = 0.0
            else:
                lower[index] = 0.0
            continue
        slope[index] = (step.result.area - centre.result.area) / moved
        for row, key in enumerate(keys):
            before, after = centre.terms[key], step.terms.get(key, NAN_VIOLATION)
            if before < NAN_VIOLATION and after < NAN_VIOLATION:
                jacobian[row, index] = (after - before) / moved
    return {"keys": keys, "base": np.array([centre.terms[key] for key in keys]), "jacobian": jacobian,
            "slope": slope, "lower": lower, "upper": upper, "seen": [step.result for step in neighbours]}


def linear_step(model, box, reference, weight, aim):
    """The move of least linear merit inside the box, and the weight that it took: the weight grows tenfold while
    the move leaves more linear violation than the least that the box allows. None where the programme fails."""
    from scipy.optimize import linprog

    base, jacobian, slope = model["base"], model["jacobian"], model["slope"]
    count, size = len(base), len(slope)
    rows_ub = np.hstack([jacobian, -np.eye(count)])
    bound_ub = -aim - base
    bounds = list(box) + [(0, None)] * count
    least = linprog(np.concatenate([np.zeros(size), np.ones(count)]), A_ub=rows_ub, b_ub=bound_ub, bounds=bounds,
                    method="highs")
    if least.status != 0:
        return None, weight
    while True:
        solved = linprog(np.concatenate([slope / reference, weight * np.ones(count)]), A_ub=rows_ub, b_ub=bound_ub,
                         bounds=bounds, method="highs")
        if solved.status != 0:
            return None, weight
        if solved.x[size:].sum() <= least.fun + 1e-6 * (1 + least.fun) or weight >= MOST_WEIGHT:
            return solved.x[:size], weight
        weight *= 10


def updated(model, move, terms):
    """Broyden's rank-one update of the constraint model from one evaluated move: the model then reads the found
    terms along that move and is unchanged across it."""
    if terms is None or not np.any(move):
        return
    found = np.array([terms.get(key, NAN_VIOLATION) for key in model["keys"]])
    usable = (found < NAN_VIOLATION) & (model["base"] < NAN_VIOLATION)
    residual = np.where(usable, found - model["base"] - model["jacobian"] @ move, 0.0)
    model["jacobian"] += np.outer(residual, move) / (move @ move)


def model_search(problem, starts, score, names, grid, inside, greedy=False):
    """The least score on the grid from each start, and the best of the starts. Each pass over the variables moves
    each in turn: by one grid step where that lowers the score, or with greedy by the best of its moves of 1 to 16
    grid steps each way; passes go on until one finds no move. The one-step search moves many variables a little,
    like a descent; the greedy one jumps along single variables. Every move stays inside the box."""
    best, best_score = None, math.inf
    moves = SEARCH_MOVES if greedy else SEARCH_MOVES[:1]
    for params in starts:
        current, current_score = params, score(params)
        for _ in range(SEARCH_SWEEPS if greedy else 4 * SEARCH_SWEEPS):
            improved = False
            for index, name in enumerate(names):
                chosen, chosen_score = None, current_score - 1e-12
                for sign in (1, -1):
                    for count in moves:
                        moved = problem.snap(dict(current, **{name: current[name] + sign * count * grid[index]}))
                        if moved == current or not inside(moved):
                            break
                        found = score(moved)
                        if found < chosen_score:
                            chosen, chosen_score = moved, found
                if chosen is not None:
                    current, current_score, improved = chosen, chosen_score, True
            if not improved:
                break
        if current_score < best_score:
            best, best_score = current, current_score
    return best, best_score


def trust_region(problem, start, points, steps=30, progress=True, log=None, everywhere=None):
    """Least area under the constraints at the points from a start, feasible or not.

    With everywhere, every centre is checked at all those points, and where a constraint fails worst at a point
    outside the model, that point joins it (a list of points given grows in place).
    Returns, with everywhere, the least-area centre that met every constraint at all those points, and without it
    the least-area candidate seen that met every constraint at the points; or the last centre where none did;
    then every candidate evaluated, and the count of steps taken."""
    spaces = problem.distributions()
    names = list(spaces)
    low = np.array([spaces[name].low for name in names], dtype=float)
    high = np.array([spaces[name].high for name in names], dtype=float)
    span = high - low
    integer = [isinstance(spaces[name], optuna.distributions.IntDistribution) for name in names]
    grid = np.array([1.0 if integer[index] else spaces[name].step for index, name in enumerate(names)])
    difference = np.array([grid[index] if integer[index] else
                           max(1, round(DIFFERENCE_FRACTION * span[index] / grid[index])) * grid[index]
                           for index in range(len(names))])
    points = points if isinstance(points, list) else list(points)
    areas = {}

    def areas_of(params, held=None):
        key = (tuple(params[name] for name in names), held)
        if key not in areas:
            areas[key] = problem.areas(params) if held is None else problem.areas(params, held)
        return areas[key]

    def held_by(step):
        return ota.entry_of(step.result.design) if step.result.design is not None else None

    def vector(params):
        return (np.array([float(params[name]) for name in names]) - low) / span

    def measured(results):
        return [Step(result, problem.terms(result, points), areas_of(result.params)[1]) for result in results]

    def checked(params):
        """The centre at every point; the points where it fails join the model."""
        if everywhere is None:
            return measured(problem.evaluate([params], points))[0]
        full = problem.evaluate([params], everywhere)[0]
        terms = problem.terms(full, everywhere) or {}
        by_name = {str(point): point for point in everywhere}
        held = {str(point) for point in points}
        # A constraint whose worst point lies outside the model and fails there brings that point in.
        worst = {}
        for (name, where), value in terms.items():
            if where in by_name and (name not in worst or value > worst[name][0]):
                worst[name] = (value, where)
        failing = sorted({by_name[where] for value, where in worst.values() if value > 0 and where not in held})
        points.extend(failing)
        if failing and log is not None:
            log(f"{len(failing)} points join the model: {', '.join(str(point) for point in failing)}")
        return Step(full, problem.terms(full, points), areas_of(params)[1])

    centre = checked(start)
    reference = centre.result.area if math.isfinite(centre.result.area) else 1000.0
    seen, radius, taken, model, weight, carried = [centre.result], FIRST_RADIUS, 0, None, MERIT_WEIGHT, 0

    def area_slope(params, held=None):
        slope = np.zeros(len(names))
        here_area = areas_of(params, held)[0]
        for index, name in enumerate(names):
            value = params[name] + difference[index]
            if value > high[index] + 1e-9:
                value = params[name] - difference[index]
            moved = problem.snap(dict(params, **{name: value}))
            step = (float(moved[name]) - float(params[name])) / span[index]
            found = areas_of(moved, held)[0]
            if step and math.isfinite(found) and math.isfinite(here_area):
                slope[index] = (found - here_area) / step
        return slope
    best = centre.result if centre.result.feasible else None

    def value(step):
        return merit(step.terms, step.result.area, reference, weight, step.drawn)

    moved_since = False     # whether a step was taken since the last restart
    while taken < steps and centre.terms is not None:
        if radius < LEAST_RADIUS:
            # A collapsed region starts again from its centre with a fresh model, once a step was taken since the
            # last start.
            if not moved_since:
                break
            radius, model, weight, carried, moved_since = FIRST_RADIUS, None, MERIT_WEIGHT, 0, False
        taken += 1
        if model is None:
            model = linear_model(problem, centre, points, names, difference, high, span, vector, measured)
            seen.extend(model["seen"])
        base, jacobian = model["base"], model["jacobian"]
        here = vector(centre.result.params)
        # The aim inside each constraint narrows with the radius, so that the last steps reach the boundary.
        aim = TARGET_MARGIN * min(1.0, radius / FIRST_RADIUS)
        tried = []
        for scale in (1.0, 0.5, 0.25):
            box = [(max(model["lower"][index], -radius * scale), min(model["upper"][index], radius * scale))
                   for index in range(len(names))]
            move, weight = linear_step(model, box, reference, weight, aim)
            low_edge = np.array([edge[0] for edge in box]) - 1e-9
            high_edge = np.array([edge[1] for edge in box]) + 1e-9

            def inside(params):
                moved = vector(params) - here
                return bool(np.all(moved >= low_edge) and np.all(moved <= high_edge))

            def score(params):
                model_area, drawn = areas_of(params, held_by(centre))
                if not math.isfinite(model_area):
                    return math.inf
                linear = base + jacobian @ (vector(params) - here) + aim
                return (model_area + DRAWN_WEIGHT * drawn) / reference + weight * np.maximum(0.0, linear).sum()

            starts = [centre.result.params]
            if move is not None:
                lp = problem.snap(dict(zip(names, low + (here + move) * span)))
                if inside(lp):
                    starts.insert(0, lp)
            for greedy in (False, True):
                params, _ = model_search(problem, starts, score, names, grid, inside, greedy)
                if params is not None and params != centre.result.params and all(params != other
                                                                                  for other, _ in tried):
                    tried.append((params, scale))
        if not tried:
            radius /= 2
            continue
        candidates = measured(problem.evaluate([params for params, _ in tried], points))
        seen.extend(step.result for step in candidates)
        for (params, _), step in zip(tried, candidates):
            updated(model, vector(params) - here, step.terms)
        if log is not None:
            for (params, scale), step in zip(tried, candidates):
                moved = ", ".join(f"{name} {centre.result.params[name]:g} to {params[name]:g}" for name in names
                                  if params[name] != centre.result.params[name])
                modelled = base + jacobian @ (vector(params) - here)
                nearest = sorted(zip(modelled, model["keys"]), reverse=True)[:3]
                log(f"step {taken} scale {scale} radius {radius:.3f}: area {step.result.area:.0f}, merit "
                    f"{value(step):.4f} against {value(centre):.4f}, violation {violation(step.result):.3f}: "
                    + ", ".join(f"{key[0]} at {key[1]} {term:+.3f}" for key, term in (step.terms or {}).items()
                                if term > 0)
                    + f"; moved {moved}; the model's nearest terms "
                    + ", ".join(f"{key[0]} at {key[1]} {term:+.3f} (found {(step.terms or {}).get(key, math.nan):+.3f})"
                                for term, key in nearest))
        chosen = min(range(len(candidates)), key=lambda index: value(candidates[index]))
        gain = value(centre) - value(candidates[chosen])
        if gain > 1e-9:
            params, scale = tried[chosen]
            actual = vector(params) - here
            model_area, drawn = areas_of(params)
            predicted = value(centre) - ((model_area + DRAWN_WEIGHT * drawn) / reference
                                         + weight * np.maximum(0.0, base + jacobian @ actual).sum())
            ratio = gain / predicted if predicted > 0 else 0.0
            radius = min(MOST_RADIUS, radius * scale * (2.0 if ratio > 0.75 else 1.0 if ratio > 0.25 else 0.5))
            centre = checked(params) if everywhere is not None else candidates[chosen]
            carried += 1
            moved_since = True
            if carried >= REFRESH_STEPS or sorted(centre.terms or {}) != model["keys"]:
                model, carried = None, 0
            else:
                # The model moves to the new centre: its terms are found ones, its slopes carry the updates, the
                # area's slope is the area model's own, and the box closes only at the space's bounds.
                model["base"] = np.array([centre.terms[key] for key in model["keys"]])
                model["lower"] = np.maximum(-1.0, -vector(params))
                model["upper"] = np.minimum(1.0, 1.0 - vector(params))
                model["slope"] = area_slope(params, held_by(centre))
                model["seen"] = []
            if everywhere is not None:
                seen.append(centre.result)
            if centre.result.feasible and (best is None or centre.result.area < best.area):
                best = centre.result
        else:
            radius /= 2
        if progress:
            state = (f"{centre.result.area:.0f} um2" if centre.result.feasible
                     else f"violation {violation(centre.result):.3f}, {centre.result.area:.0f} um2")
            sys.stderr.write(f"\rtrust region step {taken}/{steps}: {state}, radius {radius:.3f}, weight {weight:g}, "
                             f"{len(points)} points   ")
            sys.stderr.flush()
    if progress:
        sys.stderr.write("\n")
    if everywhere is None:
        feasible = [result for result in seen if result.feasible]
        best = min(feasible, key=lambda result: result.area) if feasible else None
    return best or centre.result, seen, taken


# STRETCH ROWS
def stretch_front(problem, seeds, points, generations=6, population=16, seed=1, progress=True, screen=()):
    """NSGA-II on model area and the summed shortfall of the stretch rows, under the binding constraints.

    The population starts from the given parameter sets (the study's best trials) and fills up with draws of a
    fixed seed. A candidate that meets every constraint at the screen points runs at the points and at the stretch
    points. Infeasible candidates rank by their summed violation, so the search also looks for feasibility.
    Returns every candidate evaluated."""
    from pymoo.algorithms.moo.nsga2 import NSGA2
    from pymoo.core.evaluator import Evaluator
    from pymoo.core.population import Population
    from pymoo.core.problem import Problem as PymooProblem
    from pymoo.problems.static import StaticProblem

    spaces = problem.distributions()
    names = list(spaces)
    lower = np.array([spaces[name].low for name in names], dtype=float)
    upper = np.array([spaces[name].high for name in names], dtype=float)
    constraint_names = problem.constraint_names()
    shape = PymooProblem(n_var=len(names), n_obj=2, n_ieq_constr=len(constraint_names), xl=lower, xu=upper)
    start = np.array([[float(params[name]) for name in names] for params in seeds][:population])
    generator = np.random.default_rng(seed)
    if len(start) < population:
        drawn = lower + generator.random((population - len(start), len(names))) * (upper - lower)
        start = np.vstack([start, drawn]) if len(start) else drawn
    algorithm = NSGA2(pop_size=population, sampling=Population.new("X", start), eliminate_duplicates=True)
    algorithm.setup(shape, termination=("n_gen", generations), seed=seed, verbose=False)
    kept = []
    for generation in range(generations):
        offspring = algorithm.ask()
        params_list = [problem.snap(dict(zip(names, row))) for row in offspring.get("X")]
        results = problem.evaluate(params_list, points, stretch=True, screen=screen)
        objectives, constraints = [], []
        for result in results:
            shortfall = (sum(stretch_shortfall(problem.rows, result.stretch).values())
                         + tail_excess(result.figures, points) if result.stretch
                         else NAN_VIOLATION * len(STRETCH_ROWS))
            area_value = result.area if math.isfinite(result.area) else 1e9
            objectives.append([area_value, shortfall])
            constraints.append([result.constraints.get(name, NAN_VIOLATION) for name in constraint_names])
            kept.append(result)
        Evaluator().eval(StaticProblem(shape, F=np.array(objectives), G=np.array(constraints)), offspring)
        algorithm.tell(infills=offspring)
        if progress:
            feasible = sum(result.feasible for result in kept)
            sys.stderr.write(f"\rNSGA-II generation {generation + 1}/{generations}, {feasible} feasible candidates")
            sys.stderr.flush()
    if progress:
        sys.stderr.write("\n")
    return kept


def finalists(problem, pool):
    """Candidates in the order they are offered: most stretch rows met first, then least area."""
    return sorted(pool, key=lambda result: (-len(met_rows(problem, result)), result.area))


def stretch_cost(problem, pool):
    """Each stretch row's least area of a candidate that meets it, or None where none does."""
    cost = {}
    for row in STRETCH_ROWS:
        meeting = [result.area for result in pool if row in met_rows(problem, result)]
        cost[row] = min(meeting) if meeting else None
    return cost


# THE WHOLE RUN
@dataclasses.dataclass
class Sized:
    study: object
    binding: Result         # the least-area candidate that meets the binding constraints alone
    chosen: Result          # the least-area candidate of those that meet the most stretch rows
    met: list               # the stretch rows that the chosen candidate meets
    cost: dict              # each stretch row: the least area of a candidate that meets it, or None
    candidates: list        # every candidate of NSGA-II
    dominant: list
    everywhere: list
    log: list


def run(problem, trials=TRIALS, storage=None, name="ota", seed=1, batch_size=BATCH, use_guess=True,
        generations=GENERATIONS, population=POPULATION, progress=True, log=print, refine_steps=STEPS):
    """TPE on area under the binding constraints from the engine's first guess, a trust region from the best of
    its trials, then NSGA-II on area and the stretch rows, seeded with the trust region's candidate and the study's
    best trials; the binding-only and the chosen candidates each pass a full check.

    Raises Infeasible with the least violations found when no candidate meets every constraint."""
    notes = []

    def say(text):
        notes.append(text)
        log(text)

    searched = size(problem, trials, storage, name, seed, batch_size, use_guess, 1, progress, say, required=False)
    study, dominant, everywhere = searched.study, searched.dominant, searched.everywhere
    screen, guess, rejected = searched.screen, searched.guess, searched.rejected
    complete = [trial for trial in study.get_trials(deepcopy=False)
                if trial.state == optuna.trial.TrialState.COMPLETE and "constraints" in trial.user_attrs]
    ranked = sorted(complete, key=lambda trial: (trial.number in rejected,
                                                 sum(max(0.0, value) for value in trial.user_attrs["constraints"]),
                                                 trial.value))
    if not ranked:
        raise Infeasible("the study holds no finished trial", None)
    # The local search starts from the engine's first guess, or from the better by Deb's rule at every dominant
    # point of the guess and a re-sizing's start; with no guess, from the best of the study's three least-violation
    # trials (the study's violations of screened trials are only floors).
    starts = problem.starts(guess) if use_guess else [trial.params for trial in ranked[:3]]
    start = starts[0]
    if len(starts) > 1:
        tried = problem.evaluate(starts, sorted(dominant))
        best = tried[0]
        for result in tried[1:]:
            if better(result, best):
                best = result
        start = best.params
    # The trust region checks each of its centres at every point, and the points where one fails worst join its
    # model; they are the points of NSGA-II too.
    points = sorted(dominant)
    refined, _, taken = trust_region(problem, start, points, refine_steps, progress, everywhere=everywhere)
    dominant.update(points)
    say(f"trust region, {taken} steps at {len(points)} points: "
        + (f"{refined.area:.0f} um2, every constraint met at all {len(everywhere)} points" if refined.feasible
           else f"least violation {violation(refined):.4f} at {refined.area:.0f} um2"))
    seeds = [refined.params] + [trial.params for trial in ranked[:population - 1]]
    candidates = stretch_front(problem, seeds, sorted(dominant), generations, population, seed, progress)
    pool = [result for result in candidates if result.feasible and result.stretch]
    if not pool:
        worst = least_violation(study)
        best = min(candidates, key=lambda result: sum(max(0.0, value) for value in result.constraints.values()),
                   default=None)
        found = best.constraints if best is not None else (
            worst and dict(zip(worst.user_attrs["constraint_names"], worst.user_attrs["constraints"])))
        raise Infeasible(f"no candidate of {len(study.trials)} trials and {len(candidates)} NSGA-II candidates meets "
                         "every constraint at the dominant points", found, best.params if best is not None else None)

    def first_passing(ordered, label):
        for result in ordered:
            full, failing = check_all_points(problem, result.params, everywhere)
            if not failing:
                full.stretch = result.stretch
                full.figures = {**full.figures, **{key: values for key, values in result.figures.items()
                                                   if key in batch.STRETCH_FIGURES}}
                return full
            say(f"{label} of {result.area:.0f} um2 fails at {len(failing)} of {len(everywhere)} points; the next "
                "is tried")
        raise Infeasible(f"no {label} meets every constraint at every point", None)

    binding = first_passing(sorted(pool, key=lambda result: result.area)[:5], "binding-only candidate")
    measured = measure_finalists(problem, pool)
    say(f"slew bench on {len(measured)} finalists at the stretch points: "
        + ", ".join(f"{result.area:.0f} um2 {result.stretch['slew']:.2f} V/us" for result in measured))
    chosen = first_passing(finalists(problem, measured)[:5], "finalist")
    return Sized(study, binding, chosen, met_rows(problem, chosen), stretch_cost(problem, measured), candidates,
                 sorted(dominant), everywhere, notes)


FINALISTS = 12


def measure_finalists(problem, pool, count=FINALISTS):
    """The slew bench's transient on the finalists at the stretch points, in place of the slew estimate.

    The finalists climb the area order: the least-area candidate, then each larger one whose slew estimate beats
    every smaller finalist's, so that the run finds the least area whose measured slew holds if any does."""
    ladder, best = [], -math.inf
    for result in sorted(pool, key=lambda result: result.area):
        if not ladder or result.stretch["slew"] > best:
            ladder.append(result)
            best = max(best, result.stretch["slew"])
        if len(ladder) == count:
            break
    pairs = [(result.design, batch.parameters(result.design)) for result in ladder]
    slews = batch.bench_figures(pairs, problem.stretch_points(), problem.corners, "slew_vus",
                                problem.folder / "finalists", problem.jobs)
    for result, slew in zip(ladder, slews):
        result.stretch = dict(result.stretch, slew=slew, slew_estimate=result.stretch["slew"])
    return ladder
