"""A sizing problem whose least area is known in closed form, for the optimiser's tests.

Two sides x and y, each 1 to 10 in steps of 0.05; area x + y; one constraint, the product x y at least a limit.
With the limit 16 the least area is 8, at x = y = 4 (the arithmetic mean is at least the geometric mean). Its table
model reads the product times a bias, so that a search must correct it where it runs the problem itself.
"""

import math

import optuna

from linsize.problem import Result

LEAST_AREA = 8.0
LIMIT = 16.0
POINT = "only"


class ClosedForm:
    def __init__(self, limit=LIMIT, guess=None, bias=1.0):
        self.limit = limit
        self.bias = bias
        self.first = guess or {"x": 9.0, "y": 9.0}
        self.start = None
        self.evaluations = 0
        self.candidates = 0
        self.found = []
        self.modelled_candidates = 0
        self.modelled_points = 0
        self.batches = 0
        self.stop_after = None      # batches; a test sets it to stop a run part-way, as a kill would

    def distributions(self):
        return {name: optuna.distributions.FloatDistribution(1.0, 10.0, step=0.05) for name in ("x", "y")}

    def snap(self, params):
        return {name: round(1.0 + 0.05 * round((min(max(value, 1.0), 10.0) - 1.0) / 0.05), 6)
                for name, value in params.items()}

    def constraint_names(self):
        return ["product"]

    def guess(self):
        return dict(self.first)

    def starts(self, guess):
        return [guess]

    def all_points(self):
        return [POINT]

    def dominant_points(self, params):
        return [POINT], [], None

    def violations(self, result, points):
        return {"product": (self.limit - result.figures["product"][POINT][0]) / self.limit}

    def areas(self, params, held=None):
        return params["x"] + params["y"], 0.0

    def terms(self, result, points):
        return {("product", POINT): self.violations(result, points)["product"]}

    def evaluate(self, params_list, points, stretch=False, progress=None, screen=()):
        if self.stop_after is not None and self.batches >= self.stop_after:
            raise KeyboardInterrupt("stopped part-way")
        self.batches += 1
        self.evaluations += len(params_list)
        results = self.results(params_list, 1.0)
        for result in results:
            self.candidates += 1
            if result.feasible:
                self.found.append((self.candidates, result.area))
        return results

    def modelled(self, params_list, errors=None):
        self.modelled_candidates += len(params_list)
        self.modelled_points += len(params_list)
        results = self.results(params_list, self.bias)
        for result in results:
            shift = errors(result.params).get(("product", POINT), 0.0) if errors is not None else 0.0
            result.figures["product"][POINT][0] += shift
            result.constraints = self.violations(result, [POINT])
        return results

    def results(self, params_list, scale):
        out = []
        for params in params_list:
            figures = {"product": {POINT: [scale * params["x"] * params["y"]]}}
            result = Result(params, None, params["x"] + params["y"], {}, figures, [])
            result.constraints = self.violations(result, [POINT])
            out.append(result)
        return out

    def close(self):
        pass


def distance(area):
    return abs(area - LEAST_AREA) / LEAST_AREA if math.isfinite(area) else math.inf
