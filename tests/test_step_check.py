import math

import numpy as np
import pytest
from scipy import signal

from linsize import cli
from linsize.checks import step

HEADER = "row,where,value,unit,netlist\n"


def numeric_ratio(margin):
    """The same ratio from scipy's step response of the closed loop, a second computation."""
    pole = math.tan(math.radians(margin))
    gain = math.sqrt(1 + 1 / pole ** 2)
    times, output = signal.step(signal.lti([gain * pole], [1, pole, gain * pole]), T=np.linspace(0, 40, 100001))
    return math.log(9) / (times[np.argmax(output >= 0.9)] - times[np.argmax(output >= 0.1)])


def test_ninety_degrees_is_one_pole():
    # A one-pole loop rises from 10% to 90% in ln 9 time constants, so the estimate is the crossing itself.
    assert step.expected_ratio(89.999) == pytest.approx(1.0, abs=1e-3)


@pytest.mark.parametrize("margin", [45.0, 60.0, 66.4, 75.0])
def test_expected_ratio_against_a_numeric_step(margin):
    assert step.expected_ratio(margin) == pytest.approx(numeric_ratio(margin), rel=1e-3)


def test_ratio_just_inside_and_just_outside_in_both_orders():
    expected = step.expected_ratio(70.0)
    for factor, inside in ((1.099, True), (1.101, False), (0.901, True), (0.899, False)):
        verdict = step.judge(expected * factor * 7.0, 7.0, 70.0)
        assert verdict["pass"] == inside
    # The step read below the crossing where it should read above: a swapped pair of figures fails.
    assert not step.judge(7.0, 7.0 * expected, 70.0)["pass"]
    assert step.judge(7.0 * expected, 7.0, 70.0)["pass"]


@pytest.mark.parametrize("value", [0.0, -1.0, math.nan, None])
def test_garbled_figure_fails(value):
    with pytest.raises(step.StepError, match="positive figure"):
        step.judge(value, 7.0, 70.0)


def test_margin_outside_the_model_fails():
    with pytest.raises(step.StepError, match="outside 0 to 90"):
        step.expected_ratio(95.0)


def values_file(tmp_path, rows):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "".join(f"{row},{where},{value},x,layout\n" for row, where, value in rows))
    return path


ROWS = [("gbw", "tt temp=27 vdd=1.2", "7.2"), ("gbw", "tt temp=-40 vdd=1.2", "8.0"),
        ("phase_margin", "tt temp=27 vdd=1.2", "72.0"), ("step_gbw", "tt", "10.4"), ("step_gbw", "ss", "9.0")]


def test_reads_the_typical_point(tmp_path):
    assert step.read(values_file(tmp_path, ROWS)) == {"step": 10.4, "ac": 7.2, "margin": 72.0}


def test_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(step.StepError, match="no values"):
        step.read(tmp_path / "absent.csv")
    with pytest.raises(step.StepError, match="0 values of step_gbw"):
        step.read(values_file(tmp_path, [row for row in ROWS if row[0] != "step_gbw"]))
    with pytest.raises(step.StepError, match="not a number"):
        step.read(values_file(tmp_path, ROWS[:-2] + [("step_gbw", "tt", "fast")]))
    (tmp_path / "bad.csv").write_text("a,b\n1,2\n")
    with pytest.raises(step.StepError, match="no row, where and value"):
        step.read(tmp_path / "bad.csv")


def test_command_line(tmp_path, capsys):
    good = values_file(tmp_path, ROWS)
    assert cli.main(["step-gbw", str(good)]) == 0
    assert "checks:step_gbw pass" in capsys.readouterr().out
    far = values_file(tmp_path, ROWS[:-2] + [("step_gbw", "tt", "20.0")])
    assert cli.main(["step-gbw", str(far)]) == 1
