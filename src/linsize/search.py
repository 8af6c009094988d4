"""The search: a global stage on the table model, trust regions in ngspice from several starts, then the stretch
rows by NSGA-II on the table model with ngspice for its finalists."""

import dataclasses
import math
import multiprocessing
import os
import socket
import sys
import time
from pathlib import Path

import numpy as np
import optuna

from . import batch
from .layout import ota
from .problem import (MODELLED_STRETCH, NAN_VIOLATION, STRETCH_ROWS, Result, met_rows, stretch_shortfall, tail_excess,
                      violation)

# BUDGET
# The one budget of a sizing run: `linsize size` takes it as its defaults, and `make size` passes none of its own.
GLOBAL_POPULATION = 40     # differential evolution on the table model
GLOBAL_GENERATIONS = 80
KEEP = 7                   # its distinct candidates, each polished by a trust region on the table model
POLISH_STEPS = 8           # steps of each of those trust regions, and of one from the guess
RACE_STARTS = 3            # polished candidates, the guess's among them, that start trust regions in ngspice
NEAR_VIOLATION = 0.1       # units of violation on the table model that a race start may carry
RACE_STEPS = 3             # steps that every region takes before the best goes on alone
STEPS = 20                 # trust-region steps of the region that goes on, the race's among them
GENERATIONS = 12           # NSGA-II generations on the table model for the stretch rows
POPULATION = 24
TRIALS = 0                 # TPE trials on ngspice before the trust regions; none by default
BATCH = 16                 # TPE trials asked for and evaluated together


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
# Each step takes a linear model of every constraint at every point: the terms that ngspice found at the centre,
# and the table model's one-sided differences around it. It then searches the box around the centre for the least
# merit, which is the area model itself (no ngspice, a few milliseconds a sizing) plus a penalty on the linear
# model's violations. The area model is a bounding box, a maximum over rows whose one-sided differences read zero
# wherever two rows tie, so the search weighs it whole, with the drawn area (gates, strips and MiM) as a small
# second term that lets a row shrink before it sets the box. The penalty's weight is steered: where the linear
# programme at the present weight leaves more violation than the least that the box allows, the weight grows
# tenfold until it does not, so that area never buys violation that a step could remove. The table model, with the
# error that ngspice found nearest, picks the best of the step's moves, and only that one runs in ngspice at every
# point; a move that the table model already finds no better shrinks the region at no ngspice cost. A region whose
# radius collapses starts again once from its centre.
MERIT_WEIGHT = 1.0          # first merit of one unit of violation at one point, against the whole area of the start
MOST_WEIGHT = 1e3
DRAWN_WEIGHT = 0.05         # of the drawn area, beside the model area
TARGET_MARGIN = 0.03        # units of violation that each linear step aims inside its constraint
DIFFERENCE_FRACTION = 0.02  # of each float variable's range, at least one grid step
FIRST_RADIUS, LEAST_RADIUS, MOST_RADIUS = 0.15, 0.003, 0.4   # fractions of each variable's range
SEARCH_SWEEPS = 40          # passes over the variables in one step's search of the model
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


class Axes:
    """The space's variables as a unit box: names, bounds, grid and the differences of the linear models."""

    def __init__(self, problem):
        spaces = problem.distributions()
        self.names = list(spaces)
        self.low = np.array([spaces[name].low for name in self.names], dtype=float)
        self.high = np.array([spaces[name].high for name in self.names], dtype=float)
        self.span = self.high - self.low
        integer = [isinstance(spaces[name], optuna.distributions.IntDistribution) for name in self.names]
        self.grid = np.array([1.0 if integer[index] else spaces[name].step for index, name in enumerate(self.names)])
        self.difference = np.array([self.grid[index] if integer[index] else
                                    max(1, round(DIFFERENCE_FRACTION * self.span[index] / self.grid[index]))
                                    * self.grid[index] for index in range(len(self.names))])

    def vector(self, params):
        return (np.array([float(params[name]) for name in self.names]) - self.low) / self.span

    def params(self, vector):
        return dict(zip(self.names, self.low + np.asarray(vector) * self.span))


class Corrections:
    """The table model's error at every candidate that ngspice ran: each figure at each point, ngspice less model.
    A parameter set takes the errors of the nearest such candidate, for the rest of the run."""

    def __init__(self, problem):
        self.problem, self.axes, self.known = problem, Axes(problem), []

    def add(self, results):
        ran = [result for result in results if result.figures]
        for result, modelled in zip(ran, self.problem.modelled([result.params for result in ran])):
            errors = {}
            for name, values in modelled.figures.items():
                for point, found in values.items():
                    measured = result.figures.get(name, {}).get(point, [math.nan])[-1]
                    if math.isfinite(measured) and math.isfinite(found[0]):
                        errors[(name, point)] = measured - found[0]
            self.known.append((self.axes.vector(result.params), errors))

    def __call__(self, params):
        if not self.known:
            return {}
        here = self.axes.vector(params)
        return min(self.known, key=lambda item: float(np.abs(item[0] - here).sum()))[1]


def linear_model(problem, centre, axes, areas_of, held):
    """The centre's terms from ngspice, with the table model's one-sided differences, one move a variable. A
    refused or voided neighbour closes that direction to the step."""
    keys = sorted(centre.terms)
    moves = []
    for index, name in enumerate(axes.names):
        value = centre.result.params[name] + axes.difference[index]
        if value > axes.high[index] + 1e-9:
            value = centre.result.params[name] - axes.difference[index]
        moves.append(problem.snap(dict(centre.result.params, **{name: value})))
    found = problem.modelled([centre.result.params] + moves)
    here = problem.terms(found[0], problem.all_points())
    jacobian = np.zeros((len(keys), len(axes.names)))
    slope = np.zeros(len(axes.names))
    lower = np.maximum(-1.0, -axes.vector(centre.result.params))
    upper = np.minimum(1.0, 1.0 - axes.vector(centre.result.params))
    here_area = areas_of(centre.result.params, held)[0]
    for index, neighbour in enumerate(found[1:]):
        moved = (float(neighbour.params[axes.names[index]]) - float(centre.result.params[axes.names[index]])) \
            / axes.span[index]
        if moved == 0:
            continue
        terms = problem.terms(neighbour, problem.all_points())
        if terms is None or here is None or not math.isfinite(neighbour.area):
            if moved > 0:
                upper[index] = 0.0
            else:
                lower[index] = 0.0
            continue
        area_um2 = areas_of(neighbour.params, held)[0]
        if math.isfinite(area_um2) and math.isfinite(here_area):
            slope[index] = (area_um2 - here_area) / moved
        for row, key in enumerate(keys):
            before, after = here.get(key, NAN_VIOLATION), terms.get(key, NAN_VIOLATION)
            if before < NAN_VIOLATION and after < NAN_VIOLATION:
                jacobian[row, index] = (after - before) / moved
    return {"keys": keys, "base": np.array([centre.terms[key] for key in keys]), "jacobian": jacobian,
            "slope": slope, "lower": lower, "upper": upper}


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


class Region:
    """One trust region whose centres ngspice runs at every point. propose() gives the next candidate, or None once
    the region has ended, and tell() takes ngspice's result for it."""

    def __init__(self, problem, start, steps, corrections, label="", log=None):
        self.problem, self.steps, self.corrections, self.label, self.log = problem, steps, corrections, label, log
        self.axes = Axes(problem)
        self.points = problem.all_points()
        self.areas = {}
        self.centre = self.step_of(start)
        self.reference = start.area if math.isfinite(start.area) else 1000.0
        self.radius, self.weight, self.taken, self.moved_since = FIRST_RADIUS, MERIT_WEIGHT, 0, False
        self.best = start if start.feasible else None
        self.seen = [start]
        self.model, self.pending, self.ended = None, None, False

    def areas_of(self, params, held=None):
        key = (tuple(params[name] for name in self.axes.names), held)
        if key not in self.areas:
            self.areas[key] = self.problem.areas(params) if held is None else self.problem.areas(params, held)
        return self.areas[key]

    def step_of(self, result):
        return Step(result, self.problem.terms(result, self.points), self.areas_of(result.params)[1])

    def value(self, step):
        return merit(step.terms, step.result.area, self.reference, self.weight, step.drawn)

    def held(self):
        return ota.entry_of(self.centre.result.design) if self.centre.result.design is not None else None

    def standing(self):
        """The region's best feasible centre, or its centre where none was feasible."""
        return self.best or self.centre.result

    def propose(self):
        while not self.ended:
            if self.taken >= self.steps or self.centre.terms is None:
                self.ended = True
                break
            if self.radius < LEAST_RADIUS:
                # A region that collapses on a centre that still misses a constraint weighs violation tenfold and
                # starts again, since area bought that violation.
                if not self.centre.result.feasible and self.weight < MOST_WEIGHT:
                    self.radius, self.weight, self.moved_since = FIRST_RADIUS, self.weight * 10, False
                    continue
                if not self.moved_since:
                    self.ended = True
                    break
                self.radius, self.moved_since = FIRST_RADIUS, False
            tried = self.moves()
            if not tried:
                self.radius /= 2
                continue
            modelled = self.problem.modelled([params for params, _ in tried], self.corrections)
            steps = [self.step_of(result) for result in modelled]
            chosen = min(range(len(steps)), key=lambda index: self.value(steps[index]))
            predicted = self.value(self.centre) - self.value(steps[chosen])
            if not predicted > 1e-9:
                self.radius /= 2
                continue
            self.taken += 1
            self.pending = (tried[chosen][0], tried[chosen][1], predicted, steps[chosen])
            return self.pending[0]
        return None

    def moves(self):
        """The moves of the step's searches of the linear model, at three scales of the region."""
        centre, axes = self.centre, self.axes
        if self.model is None:
            self.model = linear_model(self.problem, centre, axes, self.areas_of, self.held())
        model = self.model
        base, jacobian = model["base"], model["jacobian"]
        here = axes.vector(centre.result.params)
        # The aim inside each constraint narrows with the radius, so that the last steps reach the boundary.
        aim = TARGET_MARGIN * min(1.0, self.radius / FIRST_RADIUS)
        tried = []
        for scale in (1.0, 0.5, 0.25):
            box = [(max(model["lower"][index], -self.radius * scale), min(model["upper"][index], self.radius * scale))
                   for index in range(len(axes.names))]
            move, self.weight = linear_step(model, box, self.reference, self.weight, aim)
            # A move rounded to the grid may pass the box's edge by up to one grid step.
            low_edge = np.array([edge[0] for edge in box]) - axes.grid / axes.span - 1e-9
            high_edge = np.array([edge[1] for edge in box]) + axes.grid / axes.span + 1e-9

            def inside(params):
                moved = axes.vector(params) - here
                return bool(np.all(moved >= low_edge) and np.all(moved <= high_edge))

            def score(params):
                model_area, drawn = self.areas_of(params, self.held())
                if not math.isfinite(model_area):
                    return math.inf
                linear = base + jacobian @ (axes.vector(params) - here) + aim
                return ((model_area + DRAWN_WEIGHT * drawn) / self.reference
                        + self.weight * np.maximum(0.0, linear).sum())

            starts = [centre.result.params]
            if move is not None:
                lp = self.problem.snap(axes.params(here + move))
                if inside(lp):
                    starts.insert(0, lp)
            found = [starts[0]] if move is not None else []
            # The search of the area model costs far more than the linear programme, so it runs at the full box only.
            if scale == 1.0:
                found.append(model_search(self.problem, starts, score, axes.names, axes.grid, inside, True)[0])
            for params in found:
                if params is not None and params != centre.result.params and all(params != other
                                                                                  for other, _ in tried):
                    tried.append((params, scale))
        return tried

    def tell(self, result):
        params, scale, predicted, modelled = self.pending
        self.pending = None
        self.seen.append(result)
        step = self.step_of(result)
        gain = self.value(self.centre) - self.value(step)
        if self.log is not None:
            self.log(f"{self.label}step {self.taken} scale {scale} radius {self.radius:.3f}: area "
                     f"{result.area:.0f}, merit {self.value(step):.4f} against {self.value(self.centre):.4f} "
                     f"(table model {self.value(modelled):.4f}), violation {violation(result):.3f}")
        if gain > 1e-9:
            ratio = gain / predicted
            self.radius = min(MOST_RADIUS, self.radius * scale * (2.0 if ratio > 0.75 else 1.0 if ratio > 0.25
                                                                   else 0.5))
            self.centre, self.model, self.moved_since = step, None, True
            if result.feasible and (self.best is None or result.area < self.best.area):
                self.best = result
        else:
            self.radius /= 2


def least(results):
    """The best of results by Deb's rule: the least area of the feasible ones, or the least violation."""
    found = None
    for result in results:
        if found is None or better(result, found):
            found = result
    return found


def refine(problem, starts, steps=None, race_steps=None, corrections=None, progress=True, log=None):
    """Trust regions from every start, run at every point in ngspice: they race for race_steps steps, each step's
    candidates in one batch, and the one whose standing is best by Deb's rule goes on alone to steps. Returns the
    best result of all the regions by Deb's rule, the regions, and the one that went on."""
    steps = STEPS if steps is None else steps
    race_steps = RACE_STEPS if race_steps is None else race_steps
    everywhere = problem.all_points()
    corrections = corrections if corrections is not None else Corrections(problem)

    def evaluate(params_list):
        results = problem.evaluate(params_list, everywhere)
        corrections.add(results)
        return results

    found = evaluate(starts)
    regions = [Region(problem, result, steps, corrections, f"start {index + 1}: ", log)
               for index, result in enumerate(found) if math.isfinite(result.area)]
    if not regions:
        raise Infeasible("the layout writer refuses every start", least(found).constraints if found else None)

    def advance(live):
        asked = [(region, region.propose()) for region in live]
        asked = [(region, params) for region, params in asked if params is not None]
        if not asked:
            return False
        for (region, _), result in zip(asked, evaluate([params for _, params in asked])):
            region.tell(result)
        if progress:
            leader = least(region.standing() for region in live)
            state = (f"{leader.area:.0f} um2" if leader.feasible
                     else f"violation {violation(leader):.3f}, {leader.area:.0f} um2")
            sys.stderr.write(f"\rtrust region, {len(live)} regions, step "
                             f"{max(region.taken for region in live)}/{steps}: {state}   ")
            sys.stderr.flush()
        return True

    for _ in range(race_steps):
        if not advance(regions):
            break
    best = least(region.standing() for region in regions)
    leader = next(region for region in regions if region.standing() is best)
    while advance([leader]):
        pass
    if progress:
        sys.stderr.write("\n")
    return least(region.standing() for region in regions), regions, leader


def trust_region(problem, start, steps=None, progress=True, log=None):
    """One region from one start, with no race."""
    best, regions, _ = refine(problem, [start], steps, 0, progress=progress, log=log)
    return best, regions[0].seen, regions[0].taken


# GLOBAL STAGE
# Differential evolution (current-to-best, binomial crossover) on the unit box of the space, every candidate drawn
# in its least-box arrangement and run through the table model at every point. A trial replaces its parent unless
# the parent is better by Deb's rule, so violation is ranked before area.
DIFFERENTIAL_WEIGHT = 0.5
CROSSOVER = 0.3
SPACING = 0.1               # of each variable's range: kept candidates differ by at least this on some variable


def global_stage(problem, population=None, generations=None, seed=1, keep=None, guess=None, progress=True):
    """The kept candidates of a differential evolution on the table model, each one feasible there where any is,
    least area first and at least SPACING apart; then every candidate that it ran."""
    population = GLOBAL_POPULATION if population is None else population
    generations = GLOBAL_GENERATIONS if generations is None else generations
    keep = KEEP if keep is None else keep
    axes = Axes(problem)
    size = len(axes.names)
    generator = np.random.default_rng(seed)
    strata = np.array([generator.permutation(population) for _ in range(size)]).T
    vectors = (strata + generator.random((population, size))) / population
    if guess is not None:
        vectors[0] = axes.vector(guess)

    def run(rows):
        return problem.modelled([problem.snap(axes.params(row)) for row in rows])

    current = run(vectors)
    seen = list(current)
    for generation in range(generations):
        leader = vectors[current.index(least(current))]
        trials = np.empty_like(vectors)
        for index in range(population):
            one, other = generator.choice([item for item in range(population) if item != index], 2, replace=False)
            mutant = vectors[index] + DIFFERENTIAL_WEIGHT * (leader - vectors[index] + vectors[one] - vectors[other])
            mask = generator.random(size) < CROSSOVER
            mask[generator.integers(size)] = True
            trials[index] = np.clip(np.where(mask, mutant, vectors[index]), 0.0, 1.0)
        found = run(trials)
        seen.extend(found)
        for index, result in enumerate(found):
            if not better(current[index], result):
                vectors[index], current[index] = trials[index], result
        if progress:
            best = least(current)
            state = (f"least area {best.area:.0f} um2" if best.feasible else
                     f"least violation {violation(best):.3f}")
            sys.stderr.write(f"\rglobal stage, generation {generation + 1}/{generations}: {state}   ")
            sys.stderr.flush()
    if progress:
        sys.stderr.write("\n")
    return distinct(seen, keep, axes), seen


def distinct(results, count, axes, spacing=SPACING, feasible_first=True):
    """Up to count results, best first by Deb's rule (or by area alone), each at least spacing from those before on
    some variable: only feasible ones where any is."""
    feasible = [result for result in results if result.feasible]
    if not feasible_first:
        ordered = sorted(results, key=lambda result: result.area)
    else:
        ordered = sorted(feasible or results, key=lambda result: (result.area, 0.0) if result.feasible
                         else (math.inf, violation(result)))
    kept = []
    for result in ordered:
        here = axes.vector(result.params)
        if all(np.abs(here - axes.vector(other.params)).max() >= spacing for other in kept):
            kept.append(result)
        if len(kept) == count:
            break
    return kept


def polish(problem, starts, steps=None):
    """A trust region on the table model from each start, each in a process of its own where the problem has jobs.
    Returns, in the order of the starts, the best that each reached by Deb's rule and, where that is not its last
    centre, the last centre too, which may miss a guard band by less than the table model's error."""
    steps = POLISH_STEPS if steps is None else steps
    jobs = min(getattr(problem, "jobs", 1), len(starts))
    if jobs > 1:
        global _POLISHING
        problem.table()
        _POLISHING = (problem, steps)
        with multiprocessing.get_context("fork").Pool(jobs) as pool:
            found = pool.map(_polish_forked, starts, chunksize=1)
        for _, candidates, points in found:
            problem.modelled_candidates += candidates
            problem.modelled_points += points
        return [result for results, _, _ in found for result in results]
    return [result for start in starts for result in _polished(problem, start, steps)]


_POLISHING = None


def _polish_forked(start):
    problem, steps = _POLISHING
    problem.jobs, problem._pool = 1, None
    before = (problem.modelled_candidates, problem.modelled_points)
    result = _polished(problem, start, steps)
    return result, problem.modelled_candidates - before[0], problem.modelled_points - before[1]


def _polished(problem, start, steps):
    result = problem.modelled([start])[0]
    if not math.isfinite(result.area):
        return [result]
    region = Region(problem, result, steps, None)
    while (params := region.propose()) is not None:
        region.tell(problem.modelled([params])[0])
    return [region.standing()] + ([region.centre.result] if region.centre.result is not region.standing() else [])


# STRETCH ROWS
def stretch_front(problem, seeds, generations=None, population=None, seed=1, corrections=None, progress=True):
    """NSGA-II on the table model: model area and the summed shortfall of the stretch rows that the model gives
    (offset sigma and the slew estimate) with the tail window's excess, under the binding constraints at every
    point, each figure corrected by the error that ngspice found nearest.

    The population starts from the given parameter sets and fills up with draws of a fixed seed. Infeasible
    candidates rank by their summed violation, so the search also looks for feasibility. Returns every candidate."""
    from pymoo.algorithms.moo.nsga2 import NSGA2
    from pymoo.core.evaluator import Evaluator
    from pymoo.core.population import Population
    from pymoo.core.problem import Problem as PymooProblem
    from pymoo.problems.static import StaticProblem

    generations = GENERATIONS if generations is None else generations
    population = POPULATION if population is None else population
    axes = Axes(problem)
    points = problem.all_points()
    constraint_names = problem.constraint_names()
    shape = PymooProblem(n_var=len(axes.names), n_obj=2, n_ieq_constr=len(constraint_names), xl=axes.low,
                         xu=axes.high)
    start = np.array([[float(params[name]) for name in axes.names] for params in seeds][:population])
    generator = np.random.default_rng(seed)
    if len(start) < population:
        drawn = axes.low + generator.random((population - len(start), len(axes.names))) * axes.span
        start = np.vstack([start, drawn]) if len(start) else drawn
    algorithm = NSGA2(pop_size=population, sampling=Population.new("X", start), eliminate_duplicates=True)
    algorithm.setup(shape, termination=("n_gen", generations), seed=seed, verbose=False)
    kept = []
    for generation in range(generations):
        offspring = algorithm.ask()
        params_list = [problem.snap(dict(zip(axes.names, row))) for row in offspring.get("X")]
        results = problem.modelled(params_list, corrections)
        objectives, constraints = [], []
        for result in results:
            shortfall = (sum(stretch_shortfall(problem.rows, result.stretch, MODELLED_STRETCH).values())
                         + tail_excess(result.figures, points) if result.stretch
                         else NAN_VIOLATION * len(MODELLED_STRETCH))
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


def ladder(pool, count):
    """The finalists of a pool: the least-area candidate, then each larger one whose slew estimate beats every
    smaller finalist's, so that the run finds the least area whose measured slew holds if any does."""
    chosen, best = [], -math.inf
    for result in sorted(pool, key=lambda result: result.area):
        if not chosen or result.stretch["slew"] > best:
            chosen.append(result)
            best = max(best, result.stretch["slew"])
        if len(chosen) == count:
            break
    return chosen


def measure_finalists(problem, params_list):
    """The finalists in ngspice at every point with the stretch benches' analyses, then the slew bench's
    transient at the stretch points on those that meet every constraint, in place of the slew estimate."""
    results = problem.evaluate(params_list, problem.all_points(), stretch=True)
    passing = [result for result in results if result.feasible]
    pairs = [(result.design, batch.parameters(result.design)) for result in passing]
    slews = batch.bench_figures(pairs, problem.stretch_points(), problem.corners, "slew_vus",
                                problem.folder / "finalists", problem.jobs) if pairs else []
    for result, slew in zip(passing, slews):
        result.stretch = dict(result.stretch, slew=slew, slew_estimate=result.stretch["slew"])
    return results


# THE WHOLE RUN
@dataclasses.dataclass
class Sized:
    binding: Result         # the least-area candidate that meets the binding constraints at every point
    chosen: Result          # the least-area candidate of those that meet the most stretch rows
    met: list               # the stretch rows that the chosen candidate meets
    cost: dict              # each stretch row: the least area of a candidate that meets it, or None
    candidates: list        # every candidate of NSGA-II
    everywhere: list
    counts: dict            # each stage's candidates and candidate-points, on the table model and in ngspice
    log: list
    trials: int = 0         # TPE trials


STAGES = ("global", "polish", "tpe", "refinement", "front", "finalists")


def run(problem, seed=1, use_guess=True, population=None, generations=None, keep=None, race_steps=None,
        refine_steps=None, front_generations=None, front_population=None, trials=TRIALS, storage=None, name="ota",
        batch_size=BATCH, progress=True, log=print, polish_steps=None, race_starts=None):
    """The global stage on the table model from the engine's guess and seeded random starts; a trust region on the
    table model from each kept candidate and from the guess; trust regions in ngspice from the least areas of
    those, which race; NSGA-II on the table model for the stretch rows, and its finalists in ngspice. With trials,
    a TPE study on the guess's dominant points runs before the race and its three best trials join it.

    Raises Infeasible with the least violations found when no candidate meets every constraint at every point."""
    notes, counts = [], {}
    polish_steps = POLISH_STEPS if polish_steps is None else polish_steps
    race_starts = RACE_STARTS if race_starts is None else race_starts

    def say(text):
        notes.append(text)
        log(text)

    def counted(stage, action):
        before = (problem.modelled_candidates, problem.modelled_points, problem.candidates, problem.evaluations,
                  time.monotonic())
        found = action()
        after = (problem.modelled_candidates, problem.modelled_points, problem.candidates, problem.evaluations,
                 time.monotonic())
        counts[stage] = dict(zip(("table_candidates", "table_points", "ngspice_candidates", "ngspice_points",
                                  "seconds"), (one - other for one, other in zip(after, before))))
        return found

    everywhere = problem.all_points()
    guess = problem.guess() if use_guess else None
    kept, seen = counted("global", lambda: global_stage(problem, population, generations, seed, keep, guess,
                                                        progress))
    say(f"global stage: {len(seen)} candidates on the table model, {sum(result.feasible for result in seen)} "
        "feasible there; kept " + ", ".join(f"{result.area:.0f} um2" if result.feasible else
                                            f"violation {violation(result):.3f}" for result in kept))
    # The guess and a re-sizing's start each get a trust region on the table model beside the kept candidates.
    polish_starts = [result.params for result in kept] + (problem.starts(guess) if use_guess else (
        [problem.space.params_of(problem.start)] if problem.start is not None else []))
    polished = counted("polish", lambda: polish(problem, polish_starts, polish_steps))
    # The table model reads gain up to a few tenths of a decibel low (doc/ota_sizing.md), so a polished centre that
    # misses its guard bands by less than NEAR_VIOLATION may still meet them in ngspice: the race starts from the
    # least areas of those.
    near = [result for result in polished if math.isfinite(result.area) and violation(result) <= NEAR_VIOLATION]
    chosen = sorted(distinct(near, race_starts, Axes(problem), feasible_first=False) if near
                    else distinct(polished, race_starts, Axes(problem)), key=lambda result: result.area)
    say("trust regions on the table model: " + ", ".join(
        f"{result.area:.0f} um2" if result.feasible else f"violation {violation(result):.3f}"
        for result in polished) + "; the race starts from " + ", ".join(f"{result.area:.0f} um2"
                                                                         for result in chosen))
    starts = [result.params for result in chosen]
    found_trials = 0
    if trials:
        searched = counted("tpe", lambda: size(problem, trials, storage, name, seed, batch_size, use_guess, 1,
                                               progress, say, required=False))
        complete = [trial for trial in searched.study.get_trials(deepcopy=False)
                    if trial.state == optuna.trial.TrialState.COMPLETE and "constraints" in trial.user_attrs]
        found_trials = len(complete)
        starts += [trial.params for trial in sorted(complete, key=lambda trial: (
            sum(max(0.0, value) for value in trial.user_attrs["constraints"]), trial.value))[:3]
                   if trial.params not in starts]
    corrections = Corrections(problem)
    best, regions, leader = counted("refinement", lambda: refine(problem, starts, refine_steps, race_steps,
                                                                 corrections, progress, notes.append))
    for region in regions:
        standing = region.standing()
        say(f"{region.label}{region.taken} steps{' (went on alone)' if region is leader else ''}: "
            + (f"{standing.area:.0f} um2, every constraint met at all {len(everywhere)} points" if standing.feasible
               else f"least violation {violation(standing):.4f} at {standing.area:.0f} um2"))
    if not best.feasible:
        raise Infeasible(f"no candidate of {problem.candidates} run in ngspice meets every constraint at every "
                         "point", best.constraints, best.params)
    seeds = [best.params] + [region.standing().params for region in regions] + [result.params for result in kept]
    candidates = counted("front", lambda: stretch_front(problem, seeds, front_generations, front_population, seed,
                                                        corrections, progress))
    pool = [result for result in candidates if result.feasible and result.params != best.params]
    chosen_params = [best.params] + [result.params for result in ladder(pool, FINALISTS - 1)]
    measured = counted("finalists", lambda: measure_finalists(problem, chosen_params))
    passing = [result for result in measured if result.feasible]
    say(f"finalists in ngspice at every point: " + ", ".join(
        f"{result.area:.0f} um2 " + (f"{result.stretch['slew']:.2f} V/us" if result.feasible
                                     else f"violation {violation(result):.3f}") for result in measured))
    if not passing:
        raise Infeasible("no finalist meets every constraint at every point", measured[0].constraints,
                         measured[0].params)
    binding = min(passing, key=lambda result: result.area)
    chosen = finalists(problem, passing)[0]
    return Sized(binding, chosen, met_rows(problem, chosen), stretch_cost(problem, passing), candidates,
                 everywhere, counts, notes, found_trials)


FINALISTS = 6
