import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DEVICES = [f"m{index}" for index in range(1, 9)]
MARGIN_V = 0.020        # headroom every device keeps beyond max(VDSAT, 4 kT/q)
MIRROR_TOLERANCE = 0.05


@pytest.fixture(scope="module")
def points():
    done = subprocess.run(["signoff", "sim", "signoff/ota.toml", "headroom", "--schematic", "--at", "temp=-40,27,85",
                           "--at", "vdd=1.08,1.2,1.32"], cwd=ROOT, capture_output=True, text=True, timeout=1800)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    found = {}
    for where, figures in re.findall(r"(?m)^headroom (.+?): (.*)$", done.stdout):
        found[where] = {name: float(value) for name, value in re.findall(r"(\w+)=([-\d.e+]+)", figures)}
    return found


def worst(points, name, low=True):
    where = (min if low else max)(points, key=lambda key: points[key][name])
    return points[where][name], where


def test_every_point_prints_every_figure(points):
    assert len(points) == 81
    for figures in points.values():
        assert {f"headroom_{device}" for device in DEVICES} | {"tail_ratio", "stage_ratio", "four_vt"} <= figures.keys()


@pytest.mark.parametrize("device", DEVICES)
def test_every_device_keeps_its_margin_at_every_point(points, device):
    value, where = worst(points, f"headroom_{device}")
    assert value >= MARGIN_V, f"{device}: {1000 * value:.1f} mV at {where}"


@pytest.mark.xfail(strict=True, reason="tests:tail_mirror in signoff/pending")
def test_tail_current_within_five_percent_of_its_mirror_value(points):
    low, where_low = worst(points, "tail_ratio")
    high, where_high = worst(points, "tail_ratio", low=False)
    assert low >= 1 - MIRROR_TOLERANCE, f"I5/I6 = {low:.3f} at {where_low}"
    assert high <= 1 + MIRROR_TOLERANCE, f"I5/I6 = {high:.3f} at {where_high}"


def test_second_stage_current_within_five_percent_of_its_mirror_value(points):
    low, where_low = worst(points, "stage_ratio")
    high, where_high = worst(points, "stage_ratio", low=False)
    assert low >= 1 - MIRROR_TOLERANCE, f"I7/I6 = {low:.3f} at {where_low}"
    assert high <= 1 + MIRROR_TOLERANCE, f"I7/I6 = {high:.3f} at {where_high}"


def test_worst_picks_unequal_values_in_both_orders():
    table = {"a": {"x": 0.2}, "b": {"x": -0.1}}
    assert worst(table, "x") == (-0.1, "b")
    assert worst(dict(reversed(list(table.items()))), "x") == (-0.1, "b")
    assert worst(table, "x", low=False) == (0.2, "a")
