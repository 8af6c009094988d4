"""A sizing problem whose least area is known in closed form, for the optimiser's tests.

Two sides x and y, each 1 to 10 in steps of 0.05; area x + y; one constraint, the product x y at least a limit.
With the limit 16 the least area is 8, at x = y = 4 (the arithmetic mean is at least the geometric mean).
"""

import math

import optuna

from linsize.problem import Result

LEAST_AREA = 8.0
LIMIT = 16.0
POINT = "only"


class ClosedForm:
    def __init__(self, limit=LIMIT, guess=None):
        self.limit = limit
        self.start = guess or {"x": 9.0, "y": 9.0}
        self.evaluations = 0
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
        return dict(self.start)

    def starts(self, guess):
        return [guess]

    def all_points(self):
        return [POINT]

    def dominant_points(self, params):
        return [POINT], [], None

    def violations(self, result, points):
        return {"product": (self.limit - result.figures["product"]) / self.limit}

    def areas(self, params):
        return params["x"] + params["y"], 0.0

    def terms(self, result, points):
        return {("product", POINT): self.violations(result, points)["product"]}

    def evaluate(self, params_list, points, stretch=False, progress=None, screen=()):
        if self.stop_after is not None and self.batches >= self.stop_after:
            raise KeyboardInterrupt("stopped part-way")
        self.batches += 1
        out = []
        for params in params_list:
            self.evaluations += 1
            figures = {"product": params["x"] * params["y"]}
            result = Result(params, None, params["x"] + params["y"], {}, figures, [])
            result.constraints = self.violations(result, points)
            out.append(result)
        return out


def distance(area):
    return abs(area - LEAST_AREA) / LEAST_AREA if math.isfinite(area) else math.inf
