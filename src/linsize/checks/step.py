"""Cross-check of the step bench's unity-gain frequency against the open-loop crossing at tt."""

import csv
import math
from pathlib import Path

from scipy.optimize import brentq

TOLERANCE = 0.10     # of the expected ratio; the derivation is in doc/ota_characterisation.md
POINT = "tt"
ROWS = {"step": "step_gbw", "ac": "gbw", "margin": "phase_margin"}


class StepError(ValueError):
    pass


def _response(time, zeta, natural):
    """Unit step response of natural^2/(s^2 + 2 zeta natural s + natural^2)."""
    if zeta < 1:
        damped = natural * math.sqrt(1 - zeta * zeta)
        decay = math.exp(-zeta * natural * time)
        return 1 - decay * (math.cos(damped * time) + zeta / math.sqrt(1 - zeta * zeta) * math.sin(damped * time))
    if zeta == 1:
        return 1 - math.exp(-natural * time) * (1 + natural * time)
    root = natural * math.sqrt(zeta * zeta - 1)
    fast, slow = zeta * natural + root, zeta * natural - root
    return 1 - (fast * math.exp(-slow * time) - slow * math.exp(-fast * time)) / (fast - slow)


def expected_ratio(margin_deg):
    """ln 9 / (2 pi t_rise) over the crossing for a loop K/(s (1 + s/p)) at this phase margin, follower closed.

    With the crossing at 1 rad/s, p = tan(PM) and K = sqrt(1 + 1/p^2), so the closed loop has
    natural^2 = K p and 2 zeta natural = p.
    """
    if not 0 < margin_deg < 90:
        raise StepError(f"phase margin {margin_deg!r} deg is outside 0 to 90 deg")
    pole = math.tan(math.radians(margin_deg))
    gain = math.sqrt(1 + 1 / pole ** 2)
    natural = math.sqrt(gain * pole)
    zeta = pole / (2 * natural)
    first = brentq(lambda time: _response(time, zeta, natural) - 0.1, 0, 100, xtol=1e-12)
    ninety = brentq(lambda time: _response(time, zeta, natural) - 0.9, first, 100, xtol=1e-12)
    return math.log(9) / (ninety - first)


def judge(step_mhz, ac_mhz, margin_deg, tolerance=TOLERANCE):
    for name, value in (("step.gbw_mhz", step_mhz), ("ac.gbw_mhz", ac_mhz)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise StepError(f"{name} must be a positive figure, not {value!r}")
    ratio = step_mhz / ac_mhz
    expected = expected_ratio(margin_deg)
    error = ratio / expected - 1
    return {"ratio": ratio, "expected": expected, "error": error, "pass": abs(error) <= tolerance}


def read(path, point=POINT):
    """step.gbw_mhz, ac.gbw_mhz and loop.pm_deg at the typical point of a signoff values.csv."""
    path = Path(path)
    if not path.is_file():
        raise StepError(f"{path}: no values from the sign-off")
    found = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise StepError(f"{path}: no row, where and value columns")
        for entry in reader:
            place = entry["where"].split()
            if entry["row"] in ROWS.values() and place and place[0] == point and \
                    all(part in ("temp=27", "vdd=1.2") for part in place[1:]):
                try:
                    found.setdefault(entry["row"], []).append(float(entry["value"]))
                except ValueError:
                    raise StepError(f"{path}: {entry['row']} at {entry['where']} is not a number") from None
    figures = {}
    for key, row in ROWS.items():
        values = found.get(row, [])
        if len(values) != 1:
            raise StepError(f"{path}: {len(values)} values of {row} at {point}, 27 C and 1.2 V, not one")
        figures[key] = values[0]
    return figures
