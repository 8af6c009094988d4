"""A block's sizing problem: its rows and corners, the constraints with their guard bands, and the stretch estimates.

Constraints follow Optuna's sense: a value of zero or less is met.
"""

import dataclasses
import math
import multiprocessing
import re
import tomllib
from pathlib import Path

from . import area, arrangement, batch, corners, engine, kit, sizing, spec, tables
from .space import Space, SpaceError, of_template
from .space import load as load_space
from .layout import ota

# GUARD BANDS
# Settings of the search, never limits: each widens a binding row's limit in the safe direction.
GUARDS = {"dc_gain": ("absolute", 1.0), "gbw": ("relative", 0.10), "phase_margin": ("absolute", 3.0),
          "supply_current": ("absolute", 0.0), "output_swing": ("absolute", 0.05),
          # The slew bench reads 5% lower after extraction than on the schematic (3.15 and 2.98 V/us at ss_rc_high
          # for the sizing of commit 9c7f319).
          "slew": ("relative", 0.10)}
# The search's figure for each binding row. Swing comes from the swing bench's measures on a DC sweep.
FIGURE_OF_ROW = dict(batch.FIGURE_OF_ROW, **{"swing.swing_vpp": "swing_vpp"})
HEADROOM_MARGIN = 0.020    # V, as the repairs set it: VDS - max(VDSAT, 4 kT/q) at every device and point
# The headroom bench read M5 0.3 mV under the batch evaluator at fs, -40 C, 1.08 V on a sizing that the search held at
# 20.004 mV, so the search holds a millivolt more.
HEADROOM_GUARD = 0.001
# The tail current within 5% of its mirror value is a goal of the second objective, not a constraint: no candidate
# of three recorded runs met it together with the rest (doc/ota_sizing.md, Tail mirror), and the one sizing found
# that holds it at fs, -40 C and 1.08 V takes twice the area row. It stays listed as a miss in signoff/pending.
TAIL_WINDOW = 0.05
AREA_GUARD = 0.05          # of the area row's limit: the area model's check allows 3% against the bounding box
ZERO_ABOVE_CROSSING = 1.0  # the nulling zero at or above the loop's crossing
NAN_VIOLATION = 1e3        # a voided figure counts as far out
STRETCH_ROWS = ("offset_sigma", "noise", "psrr", "slew")
STRETCH_FIGURE = {"offset_sigma": "offset_sigma_est", "noise": "noise_nv", "psrr": "psrr_db", "slew": "slew_est"}
BINDING_AREA = "area"      # the area row is the objective, held by the sign-off on the bounding box


class ProblemError(RuntimeError):
    pass


# FIGURES AND CONSTRAINTS
def mismatch_coefficients(process="tt"):
    """Threshold mismatch of one finger, sigma = A / sqrt(W L) with W and L in um, from the kit's global models."""
    lines = kit.section_lines(process)
    path = next((Path(line.split()[1]) for line in lines if line.endswith("/models_global.spice")), None)
    if path is None or not path.is_file():
        raise ProblemError("the kit's models_global.spice is not in the section")
    text = path.read_text()
    found = {}
    for kind in kit.MOS:
        match = re.search(rf"sw_mm_vth0_{kit.model_name(kind)}\s*=\s*([-+0-9.eE]+)", text)
        if not match:
            raise ProblemError(f"models_global.spice gives no threshold mismatch for {kind}")
        found[kind] = float(match[1])
    return found


def offset_sigma(design, gm_pair, gm_load, coefficients):
    """Input offset sigma in mV from threshold mismatch alone: each half of the pair and of the mirror, the
    mirror's referred to the input by gm3/gm1."""
    def device(name):
        part = design.device(name)
        return coefficients[part.kind] / math.sqrt(part.wf * part.l * part.fingers)
    if not (gm_pair > 0 and gm_load > 0):
        return math.nan
    pair = device("M1") ** 2 + device("M2") ** 2
    load = (device("M3") ** 2 + device("M4") ** 2) * (gm_load / gm_pair) ** 2
    return 1e3 * math.sqrt(pair + load)


def limit_with_guard(row):
    kind, band = GUARDS.get(row.name, ("absolute", 0.0))
    if row.minimum is not None:
        return row.minimum + (band if kind == "absolute" else band * abs(row.minimum))
    return row.maximum - (band if kind == "absolute" else band * abs(row.maximum))


def unit(row):
    """What one unit of a row's constraint is: its guard band, or a tenth of the limit where the band is nil, so
    that the sampler weighs a degree of phase margin and a decibel of gain alike."""
    kind, band = GUARDS.get(row.name, ("relative", 0.0))
    scale = band * (1 if kind == "absolute" else abs(row.minimum if row.minimum is not None else row.maximum))
    return scale or 0.1 * abs(row.minimum if row.minimum is not None else row.maximum)


def binding_rows(rows):
    return [row for row in rows if row.binding and row.figure in FIGURE_OF_ROW]


def violations(rows, figures, points):
    """One value a constraint, zero or less where met, each scaled by its limit so that they compare."""
    def values(name):
        return [value for point in points for value in figures[name].get(point, [math.nan])]

    out = {}
    for row in binding_rows(rows):
        found = values(FIGURE_OF_ROW[row.figure])
        limit, scale = limit_with_guard(row), unit(row)
        if any(not math.isfinite(value) for value in found) or not found:
            out[row.name] = NAN_VIOLATION
        elif row.minimum is not None:
            out[row.name] = (limit - min(found)) / scale
        else:
            out[row.name] = (max(found) - limit) / scale
    headrooms = [value for name in figures if name.startswith("headroom_") for value in values(name)]
    out["headroom"] = NAN_VIOLATION if not headrooms or any(not math.isfinite(v) for v in headrooms) else \
        (HEADROOM_MARGIN + HEADROOM_GUARD - min(headrooms)) / HEADROOM_MARGIN
    zero = values("zero_ratio")
    out["zero"] = NAN_VIOLATION if not zero or any(not math.isfinite(v) for v in zero) else \
        ZERO_ABOVE_CROSSING - min(zero)
    return out


def point_terms(rows, figures, points):
    """Every constraint at every point apart, in the units of violations(): the model that a linear step fits."""
    out = {}
    for point in points:
        for name, value in violations(rows, figures, [point]).items():
            out[(name, str(point))] = value
        for name in figures:
            if name.startswith("headroom_"):
                value = figures[name].get(point, [math.nan])[0]
                out[(name, str(point))] = ((HEADROOM_MARGIN + HEADROOM_GUARD - value) / HEADROOM_MARGIN
                                           if math.isfinite(value)
                                           else NAN_VIOLATION)
    return out


def tail_excess(figures, points):
    """How far the tail current strays past its window at the worst of the points, as a fraction; 1 where unknown."""
    tail = [value for point in points for value in figures.get("tail_ratio", {}).get(point, [math.nan])]
    if not tail or any(not math.isfinite(value) for value in tail):
        return 1.0
    return max(0.0, max(abs(value - 1) for value in tail) - TAIL_WINDOW)


def area_violation(rows, area_um2):
    """The model area against the area row's limit less its guard, in units of the guard."""
    row = next((row for row in rows if row.name == "area" and row.maximum is not None), None)
    if row is None:
        raise ProblemError("the specification has no area row with a max")
    if not math.isfinite(area_um2):
        return NAN_VIOLATION
    limit = row.maximum * (1 - AREA_GUARD)
    return (area_um2 - limit) / (AREA_GUARD * row.maximum)


def worst_figures(rows, figures, points):
    """The worst value of each binding figure and of the added constraints, with its point, for reports."""
    out = {}
    for row in binding_rows(rows):
        name = FIGURE_OF_ROW[row.figure]
        found = {point: figures[name][point][0] if figures[name].get(point) else math.nan for point in points}
        out[row.name] = corners.worst(row, found)
    headroom = {(point, name): value for name in figures if name.startswith("headroom_")
                for point in points for value in figures[name].get(point, [math.nan])}
    key = min(headroom, key=lambda item: headroom[item] if math.isfinite(headroom[item]) else -math.inf)
    out["headroom"] = (f"{key[1][len('headroom_'):].upper()} at {key[0]}", headroom[key])
    tail = {point: figures["tail_ratio"].get(point, [math.nan])[0] for point in points}
    point = max(tail, key=lambda item: abs(tail[item] - 1) if math.isfinite(tail[item]) else math.inf)
    out["tail_mirror"] = (point, tail[point])
    zero = {point: figures["zero_ratio"].get(point, [math.nan])[0] for point in points}
    point = min(zero, key=lambda item: zero[item] if math.isfinite(zero[item]) else -math.inf)
    out["zero"] = (point, zero[point])
    return out


def stretch_figures(design, figures, stretch_points, coefficients, typical):
    """The worst search figure of each stretch row over the stretch points; offset at the typical point only."""
    def every(name):
        return [value for point in stretch_points for value in figures.get(name, {}).get(point, [math.nan])]
    gm_pair = figures["gm_m1"].get(typical, [math.nan])[0]
    gm_load = figures["gm_m3"].get(typical, [math.nan])[0]
    out = {"offset_sigma": offset_sigma(design, gm_pair, gm_load, coefficients)}
    noise, psrr, slew = every("noise_nv"), every("psrr_db"), every("slew_est")
    out["noise"] = max(noise) if noise and all(map(math.isfinite, noise)) else math.nan
    out["psrr"] = min(psrr) if psrr and all(map(math.isfinite, psrr)) else math.nan
    out["slew"] = min(slew) if slew and all(map(math.isfinite, slew)) else math.nan
    return out


def stretch_shortfall(rows, found, names=STRETCH_ROWS):
    """Each stretch row's shortfall against its limit, scaled by the limit; zero where met, 1e3 where unknown."""
    by_name = {row.name: row for row in rows}
    out = {}
    for name in names:
        row, value = by_name[name], found[name]
        limit = limit_with_guard(row)
        if not math.isfinite(value):
            out[name] = NAN_VIOLATION
        elif row.minimum is not None:
            out[name] = max(0.0, (limit - value) / abs(limit))
        else:
            out[name] = max(0.0, (value - limit) / abs(limit))
    return out


def violation(result):
    """The summed violation of a result, zero where it meets every constraint."""
    return sum(max(0.0, value) for value in result.constraints.values())


def met_rows(problem, result):
    """The stretch rows that a result meets."""
    return sorted(name for name, value in stretch_shortfall(problem.rows, result.stretch).items() if value == 0)



# EVALUATION
@dataclasses.dataclass
class Result:
    params: dict
    design: object
    area: float                 # model area in um2, inf where the layout writer refuses the sizing
    constraints: dict
    figures: dict
    reasons: list
    stretch: dict = None

    @property
    def feasible(self):
        return math.isfinite(self.area) and all(value <= 0 for value in self.constraints.values())


class Problem:
    """A block's sizing problem: a template and its space, the rows and corners, the area model and the
    evaluator's settings. The space is the one beside the template's file unless one is given."""

    def __init__(self, template, configuration="signoff/ota.toml", model="designs/ota/area_model.json",
                 folder="build/size", jobs=1, start=None, space=None, table_folder="build/tables"):
        self.template = sizing.load(template) if not isinstance(template, sizing.Sizing) else template
        if space is None:
            self.space = of_template(self.template)
        else:
            self.space = space if isinstance(space, Space) else load_space(space)
        self.space.check(self.template)
        self.start = sizing.load(start) if start is not None and not isinstance(start, sizing.Sizing) else start
        if self.start is not None:
            try:
                self.space.design_of(self.template, self.space.params_of(self.start))
            except (IndexError, KeyError, ValueError, sizing.SizingError, SpaceError) as error:
                raise ProblemError(f"the start sizing is not one of the template's space: {error}") from None
        self.rows, self.corners = spec.load(configuration)
        self.model = area.Model.load(model)
        self.folder = Path(folder)
        self.table_folder = Path(table_folder)
        self.jobs = jobs
        self.runs = 0
        self.evaluations = 0
        self.candidates = 0     # parameter sets evaluated, each call of a set counted once
        self.found = []         # (candidates so far, area) of every set that met every constraint
        self.coefficients = mismatch_coefficients()
        self.arrangements = {}  # parameter set to its arranged design, or the writer's refusal
        self.modelled_candidates = 0    # parameter sets through the table model
        self.modelled_points = 0        # and their candidate-points
        self._table = None
        self._pool = None

    def violations(self, result, points):
        return violations(self.rows, result.figures, points)

    def all_points(self):
        found = set()
        for row in binding_rows(self.rows):
            found.update(spec.points(row, self.corners))
        return sorted(found)

    def stretch_points(self):
        return sorted({spec.Point(corner.name, corner.temp, corner.vdd) for corner in self.corners})

    def typical(self):
        return next(point for point in self.stretch_points() if point.corner == "tt")

    def distributions(self):
        return self.space.distributions()

    def snap(self, params):
        return self.space.snap(params)

    def constraint_names(self):
        return [row.name for row in binding_rows(self.rows)] + ["headroom", "zero", "area", "layout", "screen"]

    def guess(self):
        """The engine's first guess: the heaviest load of the corners sets the second stage, and GBW aims 30% over
        its guarded limit."""
        rows = {row.name: row for row in self.rows}
        tables.require_whole(self.table_folder, "linsize size")
        return engine.first_guess(self.template, self.space, max(corner.cload for corner in self.corners),
                                  limit_with_guard(rows["gbw"]), self.table_folder)

    def starts(self, guess):
        """The trials that a study with a first guess begins with: the engine's guess, and the sizing of a re-sizing
        where one was given as its start."""
        return [guess] + ([self.space.params_of(self.start)] if self.start is not None else [])

    def dominant_points(self, params):
        return dominant_points(self, params)

    def terms(self, result, points):
        """Every constraint at every point apart, for the trust region's linear model; None where refused."""
        if result.design is None or not result.figures:
            return None
        terms = point_terms(self.rows, result.figures, points)
        terms[("area", "")] = area_violation(self.rows, result.area)
        return terms

    def arranged(self, params, held=None):
        """The design of a parameter set in the least-box arrangement of the writer's list, or in the arrangement
        held (ota.entry_of); raises where refused."""
        key = (tuple(sorted(params.items())), held)
        if key not in self.arrangements:
            try:
                design = self.space.design_of(self.template, params)
                if held is None:
                    self.arrangements[key] = ota.arrange(design)[0]
                else:
                    self.arrangements[key] = ota.arranged(design, held) or ota.LayoutError(
                        "the arrangement held can't draw this sizing")
            except (sizing.SizingError, ota.LayoutError, KeyError, ValueError) as error:
                self.arrangements[key] = error
        found = self.arrangements[key]
        if isinstance(found, Exception):
            raise found
        return found

    def drawn(self, params):
        """The design of a parameter set, or None and the reason where the sizing or the layout writer refuses it."""
        try:
            design = self.arranged(params)
            sizing.parse(sizing_table(design))
            ends = [finger.name for row in design.rows for finger in arrangement.open_ends(row, design)]
            if ends:
                raise ota.LayoutError(f"islands end on gates of {', '.join(ends)}, not on dummies")
        except (sizing.SizingError, ota.LayoutError, KeyError, ValueError) as error:
            return None, f"refused: {error}"
        return design, None

    def areas(self, params, held=None):
        """The model area and the drawn area (gates, strips and MiM) of a parameter set, both inf where refused:
        the trust region's steps weigh them without ngspice, in the arrangement of their centre where one is held,
        because choosing it afresh for every move of the model's search costs a hundred times more."""
        try:
            design = self.arranged(params, held)
            if any(arrangement.open_ends(row, design) for row in design.rows):
                return math.inf, math.inf
        except (sizing.SizingError, ota.LayoutError, KeyError, ValueError):
            return math.inf, math.inf
        gate, strips, mim, _, _ = area.features(design)
        found = self.area_of(design)
        return found, (gate + strips + mim if math.isfinite(found) else math.inf)

    def area_of(self, design):
        try:
            return self.model.predict(design)
        except (ota.LayoutError, sizing.SizingError, ValueError):
            return math.inf

    def evaluate(self, params_list, points, stretch=False, progress=None, screen=()):
        """Results of a batch of parameter sets, counted for the speed comparison (see _evaluate)."""
        results = self._evaluate(params_list, points, stretch, progress, screen)
        for result in results:
            self.candidates += 1
            if result.feasible:
                self.found.append((self.candidates, result.area))
        return results

    def _evaluate(self, params_list, points, stretch=False, progress=None, screen=()):
        """Results of a batch of parameter sets at the points, with the stretch figures when asked.

        With screen points, every set runs there first, and only those that meet every constraint there run at the
        other points; a set that fails the screen keeps the violations found, which can only grow with points."""
        screen = [point for point in screen if point in points]
        if screen and len(screen) < len(points):
            first = self._evaluate(params_list, screen, stretch=False, progress=progress)
            passed = [index for index, result in enumerate(first) if result.feasible]
            # A set that fails the screen was never run at the other points, so its violations are only a floor:
            # it carries one more unit, which keeps it behind every set that passed the screen.
            for result in first:
                if not result.feasible:
                    result.constraints["screen"] = 1.0
            others = [point for point in points if point not in screen]
            if passed:
                rest = self._evaluate([params_list[index] for index in passed], others, stretch, progress)
                for index, result in zip(passed, rest):
                    merged = {name: {**first[index].figures.get(name, {}), **values}
                              for name, values in result.figures.items()}
                    result.figures = merged
                    result.constraints = dict(violations(self.rows, merged, points),
                                              area=area_violation(self.rows, result.area), layout=-1.0, screen=-1.0)
                    first[index] = result
            return first
        designs, results = [], []
        for params in params_list:
            design, reason = self.drawn(params)
            designs.append(design)
            # A sizing that the layout writer refuses is never simulated: every constraint counts as far out.
            refused = dict({name: NAN_VIOLATION for name in self.constraint_names()}, layout=1.0, screen=-1.0)
            results.append(None if design else Result(params, None, math.inf, refused, {}, [reason]))
        wanted = sorted(set(points) | (set(self.stretch_points()) if stretch else set()))
        pairs = [(design, batch.parameters(design)) for design in designs if design is not None]
        self.runs += 1
        outcomes = batch.evaluate_designs(pairs, wanted, self.corners, self.folder / f"batch_{self.runs % 2}",
                                          self.jobs, progress, self.stretch_points() if stretch else ())
        self.evaluations += len(pairs) * len(wanted)
        taken = iter(outcomes)
        for index, design in enumerate(designs):
            if design is None:
                continue
            outcome = next(taken)
            area_um2 = self.area_of(design)
            found = dict(violations(self.rows, outcome.figures, points), area=area_violation(self.rows, area_um2),
                         layout=-1.0, screen=-1.0)
            result = Result(params_list[index], design, area_um2, found, outcome.figures, outcome.reasons)
            if stretch:
                result.stretch = stretch_figures(design, outcome.figures, self.stretch_points(), self.coefficients,
                                                 self.typical())
            results[index] = result
        return results

    # TABLE MODEL
    def table(self):
        """The table model at every binding point, loaded once."""
        if self._table is None:
            from . import screen
            self._table = screen.Model(self.all_points(), self.corners, self.table_folder)
        return self._table

    def modelled(self, params_list, errors=None):
        """Results of the table model at every binding point, in the form of evaluate's.

        errors, where given, maps a parameter set to the model's error that ngspice found near it, {(figure, point):
        ngspice less model}, which is added to the model's figures. The sets are shared among jobs processes forked
        once the tables are loaded, so each reads them without a copy."""
        points = self.all_points()
        self.table()
        chunks = [params_list[index::self.jobs] for index in range(self.jobs)] if self.jobs > 1 and \
            len(params_list) >= 2 * self.jobs else [params_list]
        if len(chunks) > 1:
            if self._pool is None:
                global _FORKED
                _FORKED = self
                self._pool = multiprocessing.get_context("fork").Pool(self.jobs)
            found = self._pool.map(_modelled_chunk, chunks)
            rows = [None] * len(params_list)
            for index, chunk in enumerate(found):
                rows[index::self.jobs] = chunk
        else:
            rows = self._modelled(params_list)
        self.modelled_candidates += len(params_list)
        self.modelled_points += len(params_list) * len(points)
        results = []
        for params, (design, reason, area_um2, values) in zip(params_list, rows):
            if design is None:
                refused = dict({name: NAN_VIOLATION for name in self.constraint_names()}, layout=1.0, screen=-1.0)
                results.append(Result(params, None, math.inf, refused, {}, [reason]))
                continue
            shift = errors(params) if errors is not None else {}
            figures = {name: {point: [float(values[name][column]) + shift.get((name, point), 0.0)]
                              for column, point in enumerate(points)} for name in values}
            found = dict(violations(self.rows, figures, points), area=area_violation(self.rows, area_um2),
                         layout=-1.0, screen=-1.0)
            result = Result(params, design, area_um2, found, figures, [])
            result.stretch = modelled_stretch(design, figures, self.stretch_points(), self.coefficients,
                                              self.typical())
            results.append(result)
        return results

    def _modelled(self, params_list):
        """(design, refusal, model area, {figure: values at each point}) of each parameter set."""
        rows, pairs = [], []
        for params in params_list:
            design, reason = self.drawn(params)
            rows.append([design, reason, self.area_of(design) if design is not None else math.inf, None])
            if design is not None:
                pairs.append((design, batch.parameters(design)))
        if pairs:
            figures = self.table().evaluate(pairs)
            taken = iter(range(len(pairs)))
            for row in rows:
                if row[0] is not None:
                    index = next(taken)
                    row[3] = {name: values[index] for name, values in figures.items()}
        return [tuple(row) for row in rows]

    def close(self):
        if self._pool is not None:
            self._pool.terminate()
            self._pool = None


_FORKED = None


def _modelled_chunk(chunk):
    return _FORKED._modelled(chunk)


MODELLED_STRETCH = ("offset_sigma", "slew")   # the table model has no noise or psrr


def modelled_stretch(design, figures, stretch_points, coefficients, typical):
    """Offset sigma and the slew estimate from the table model's figures, as stretch_figures gives them."""
    found = stretch_figures(design, figures, stretch_points, coefficients, typical)
    return {name: found[name] for name in MODELLED_STRETCH}


def sizing_table(design):
    return tomllib.loads(sizing.dumps(design))


def dominant_points(problem, params):
    """The points to run trials at, from one candidate run at every binding point: the reducer's dominant points,
    and the points of least headroom and of the tail current furthest from its mirror value. The screen is the
    worst point of phase margin, gain, headroom and tail current."""
    everywhere = problem.all_points()
    first = problem.evaluate([params], everywhere)[0]
    if first.reasons or not first.figures:
        raise ProblemError(f"the first guess cannot be run: {'; '.join(first.reasons) or 'no figures'}")
    rows = binding_rows(problem.rows)
    reduced = {row.name: {point: first.figures[FIGURE_OF_ROW[row.figure]][point][0] for point in everywhere}
               for row in rows}
    dominant = set(corners.dominant(rows, problem.corners, reduced))
    headroom = {point: min(first.figures[name][point][0] for name in first.figures if name.startswith("headroom_"))
                for point in everywhere}
    low = min(headroom, key=lambda point: headroom[point] if math.isfinite(headroom[point]) else -math.inf)
    tail = {point: abs(first.figures["tail_ratio"][point][0] - 1) for point in everywhere}
    far = max(tail, key=lambda point: tail[point] if math.isfinite(tail[point]) else math.inf)
    dominant.update((low, far))
    by_name = {row.name: row for row in rows}
    screen = {low, far} | {corners.worst(by_name[name], reduced[name])[0] for name in ("phase_margin", "dc_gain")
                           if name in by_name}
    return sorted(dominant), sorted(screen), first
