import cmath
import dataclasses
import math
import os
from pathlib import Path

import pytest
from scipy.optimize import brentq

from linsize import engine, kit, problem, sizing, space, spec

ROOT = Path(__file__).resolve().parents[1]
# The cut of the grid that make tables-ci builds; tests/cases/table_cells.py runs the suite on the whole grid.
TABLES = Path(os.environ.get("LINSIZE_TABLES", ROOT / "build/tables_ci"))
OTA = sizing.load(ROOT / "designs/ota/sizing.toml")
KT = engine.BOLTZMANN * 300.15

# HAND POINT
# Round figures: gm2 = 100 uS, gm8 = 1 mS, go2 = go4 = 1 uS, go7 = go8 = 10 uS, C1 = 0.2 pF, CL = 2 pF, CM = 1 pF.
# Only M8's cgs lands on n1 and only M7's cdb on out, so C1 and CL are exactly those two.
QUIET = dict(gm=1e-6, gds=1e-9, cgs=0.0, cgd=0.0, cgb=0.0, cdb=0.0, csb=0.0)
HAND = {
    "M1": dict(QUIET, gm=100e-6, gds=1e-6),
    "M2": dict(QUIET, gm=100e-6, gds=1e-6),
    "M3": dict(QUIET, gm=50e-6, gds=1e-6),
    "M4": dict(QUIET, gm=50e-6, gds=1e-6),
    "M5": dict(QUIET, gm=20e-6, gds=1e-7),
    "M6": dict(QUIET, gm=100e-6, gds=1e-7),
    "M7": dict(QUIET, gm=500e-6, gds=10e-6, cdb=0.1e-12),
    "M8": dict(QUIET, gm=1e-3, gds=10e-6, cgs=0.2e-12),
}
CL_DEVICES = 0.1e-12


def ota(table=None, rz=0.0, cload=1.9e-12, cm=1e-12, temperature=27.0):
    return engine.Ota(OTA, table or HAND, cm=cm, rz=rz, cload=cload, temperature=temperature)


def changed(device, **values):
    table = {name: dict(entry) for name, entry in HAND.items()}
    table[device].update(values)
    return table


# GAIN AND POLES
def test_gain_is_the_lecture_product():
    assert ota().gain == pytest.approx(100e-6 * 1e-3 / (2e-6 * 20e-6), rel=1e-12)
    assert ota().gain_db == pytest.approx(20 * math.log10(2500), rel=1e-12)


def test_node_capacitances_follow_the_nets():
    amplifier = ota()
    assert amplifier.c1 == pytest.approx(0.2e-12)
    assert amplifier.cl == pytest.approx(2e-12)
    assert amplifier.cm == pytest.approx(1e-12)


def test_drain_gate_capacitance_of_the_driver_bridges_n1_and_out():
    amplifier = ota(changed("M8", cgd=0.05e-12))
    assert amplifier.cm == pytest.approx(1.05e-12)
    assert amplifier.c1 == pytest.approx(0.2e-12)


def test_lecture_poles_after_pole_splitting():
    amplifier = ota()
    assert amplifier.p1_lecture == pytest.approx(2e-6 / (0.2e-12 + 1e-3 / 20e-6 * 1e-12) / (2 * math.pi), rel=1e-12)
    assert amplifier.p2_lecture == pytest.approx(1e-3 / 2.2e-12 / (2 * math.pi), rel=1e-12)


def test_full_denominator_carries_the_c1_cl_over_cm_term():
    amplifier = ota()
    p1, p2 = amplifier.poles
    products = (0.2 * 2 + 0.2 * 1 + 1 * 2) * 1e-24          # C1 CL + C1 CM + CM CL
    first = 1.2e-12 / 2e-6 + 3e-12 / 20e-6 + 1e-3 * 1e-12 / (2e-6 * 20e-6)
    # The roots add to a1/a2 and multiply to 1/a2, with a2 = (C1 CL + C1 CM + CM CL)/(g1 gL).
    assert 2 * math.pi * (p1 + p2) == pytest.approx(first * 2e-6 * 20e-6 / products, rel=1e-9)
    assert (2 * math.pi) ** 2 * p1 * p2 == pytest.approx(2e-6 * 20e-6 / products, rel=1e-9)
    assert p2 == pytest.approx(1e-3 * 1e-12 / products / (2 * math.pi), rel=0.05)
    assert p2 < 0.9 * amplifier.p2_lecture


def test_gbw_is_gm1_over_cm():
    assert ota().gbw == pytest.approx(100e-6 / 1e-12 / (2 * math.pi), rel=1e-12)
    assert ota(changed("M1", gm=200e-6)).gbw == pytest.approx(2 * ota().gbw, rel=1e-12)


# ZERO AND RZ
def test_zero_without_rz_is_in_the_right_half_plane():
    assert ota(rz=0.0).zero == pytest.approx(1e-3 / 1e-12 / (2 * math.pi), rel=1e-12)


def test_zero_past_one_over_gm8_is_in_the_left_half_plane():
    assert ota(rz=2e3).zero == pytest.approx(-1 / (1e-12 * 1e3) / (2 * math.pi), rel=1e-12)


def test_rz_modes():
    amplifier = ota()
    assert amplifier.rz_infinite == pytest.approx(1e3)
    assert math.isinf(ota(rz=amplifier.rz_infinite).zero)
    assert amplifier.rz_on_p2 == pytest.approx((2e-12 + 1e-12 + 0.2e-12) / (1e-3 * 1e-12), rel=1e-12)


def test_third_pole_is_one_over_rz_c1():
    assert ota(rz=5e3).p3 == pytest.approx(1 / (2 * math.pi * 5e3 * 0.2e-12), rel=1e-12)
    assert math.isinf(ota(rz=0.0).p3)


# UNITY-GAIN FREQUENCY AND PHASE MARGIN
def hand_two_pole(p1, p2, gain):
    """Crossing and phase margin of gain/((1 + s/p1)(1 + s/p2)) from the quadratic in omega^2."""
    a, b, c = 1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - gain ** 2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return crossing, 180 - math.degrees(math.atan(crossing / p1) + math.atan(crossing / p2))


def test_crossing_and_margin_with_the_zero_at_infinity_match_the_hand_quadratic():
    amplifier = ota(rz=1e3)
    crossing, margin = hand_two_pole(*amplifier.poles, amplifier.gain)
    assert amplifier.ugf == pytest.approx(crossing, rel=1e-6)
    assert amplifier.phase_margin == pytest.approx(margin, abs=1e-4)


def test_right_half_plane_zero_takes_phase_and_left_half_plane_zero_gives_it():
    at_infinity = ota(rz=1e3).phase_margin
    assert ota(rz=0.0).phase_margin < at_infinity - 5
    assert ota(rz=2e3).phase_margin > at_infinity + 5


def test_margin_is_the_phase_of_the_response_at_the_crossing():
    for rz in (0.0, 1e3, 2.5e3):
        amplifier = ota(rz=rz)
        crossing = amplifier.ugf
        assert abs(amplifier.response(crossing)) == pytest.approx(1, rel=1e-6)
        phase = math.degrees(cmath.phase(amplifier.response(crossing)))
        assert amplifier.phase_margin == pytest.approx(180 + phase, abs=1e-4)


def load_for_margin(margin):
    """The cload that gives a margin by the hand quadratic, with the zero at infinity."""
    def excess(cload):
        amplifier = ota(rz=1e3, cload=cload)
        return hand_two_pole(*amplifier.poles, amplifier.gain)[1] - margin
    return brentq(excess, 0.1e-12, 50e-12, xtol=1e-18)


@pytest.mark.parametrize("margin", [54.9, 55.1])
def test_margin_just_either_side_of_55_degrees(margin):
    amplifier = ota(rz=1e3, cload=load_for_margin(margin))
    assert amplifier.phase_margin == pytest.approx(margin, abs=0.01)
    assert (amplifier.phase_margin >= 55) == (margin > 55)


def test_margin_with_p3_subtracts_its_arctangent():
    amplifier = ota(rz=2e3)
    assert amplifier.phase_margin - amplifier.phase_margin_p3 == pytest.approx(
        math.degrees(math.atan(amplifier.ugf * 2 * math.pi * 2e3 * 0.2e-12)), rel=1e-9)


def test_gain_under_one_has_no_crossing():
    with pytest.raises(engine.EngineError, match="no unity-gain frequency"):
        ota(changed("M2", gm=1e-9)).ugf


# NOISE
def test_lecture_noise_matches_its_second_form():
    # v^2 = 8kT/(3 gm1) [2 + 2 gm2/gm1 + (gm3 + gm4)/(gm1 (gm3/g1)^2)] in the lecture's own names.
    gm1, gm2, gm3, gm4, g1 = 100e-6, 50e-6, 1e-3, 500e-6, 2e-6
    density = 8 * KT / (3 * gm1) * (2 + 2 * gm2 / gm1 + (gm3 + gm4) / (gm1 * (gm3 / g1) ** 2))
    assert ota().noise_lecture == pytest.approx(math.sqrt(density), rel=1e-9)


def test_thermal_noise_at_low_frequency_adds_the_bias_mirror_to_the_lecture():
    mirror = 8 * KT / 3 * (500e-6 ** 2 / 100e-6) / (100e-6 * 1e-3 / 2e-6) ** 2
    low = ota().noise(1e-3).thermal
    assert low ** 2 == pytest.approx(ota().noise_lecture ** 2 + mirror, rel=1e-6)


def test_thermal_noise_follows_temperature():
    assert ota(temperature=127.0).noise_lecture == pytest.approx(ota().noise_lecture * math.sqrt(400.15 / 300.15), rel=1e-9)


def test_second_stage_rises_where_its_transconductance_falls():
    # RZ = 0: Gsc = gm2 (gm8 - s CM) / (g1 + s (C1 + CM)).
    amplifier = ota(rz=0.0)
    frequency = 10e6
    s = 2j * math.pi * frequency
    hand = abs(100e-6 * (1e-3 - s * 1e-12) / (2e-6 + s * 1.2e-12))
    assert abs(amplifier.second_stage_gm(frequency)) == pytest.approx(hand, rel=1e-9)
    assert abs(amplifier.second_stage_gm(1.0)) == pytest.approx(100e-6 * 1e-3 / 2e-6, rel=1e-3)
    first = 8 * KT / 3 * 300e-6 / 100e-6 ** 2
    second = 8 * KT / 3 * (1e-3 + 500e-6 + 500e-6 ** 2 / 100e-6)
    assert amplifier.noise(frequency).thermal ** 2 == pytest.approx(first + second / hand ** 2, rel=1e-9)


def test_second_stage_transconductance_with_rz():
    # RZ = 2 kOhm: the branch is s CM/(1 + s RZ CM) = j 62.83 uS/(1 + j 0.1257) at 10 MHz, so its sign shows.
    branch = 2j * math.pi * 1e7 * 1e-12 / (1 + 2j * math.pi * 1e7 * 2e3 * 1e-12)
    hand = abs(100e-6 * (1e-3 - branch) / (2e-6 + 2j * math.pi * 1e7 * 0.2e-12 + branch))
    assert abs(ota(rz=2e3).second_stage_gm(1e7)) == pytest.approx(hand, rel=1e-9)
    assert abs(100e-6 * (1e-3 + branch) / (2e-6 + 2j * math.pi * 1e7 * 0.2e-12 + branch)) != pytest.approx(hand, rel=1e-3)


def test_flicker_of_one_input_device_is_divided_by_gm_squared():
    table = changed("M1", flicker=1e-22, flicker_slope=1.0)
    noise = ota(table).noise(100.0)
    assert noise.flicker == pytest.approx(math.sqrt(1e-22 / 100 / 100e-6 ** 2), rel=1e-12)


def test_flicker_slope_is_the_exponent_of_frequency():
    table = changed("M3", flicker=1e-22, flicker_slope=1.2)
    ratio = ota(table).noise(10.0).flicker / ota(table).noise(1000.0).flicker
    assert ratio == pytest.approx(100 ** 0.6, rel=1e-9)


def test_noise_frequency_must_be_positive():
    with pytest.raises(engine.EngineError, match="must be positive"):
        ota().noise(0.0)


# BROKEN INPUT
def test_missing_device_fails():
    table = {name: entry for name, entry in HAND.items() if name != "M4"}
    with pytest.raises(engine.EngineError, match="no small-signal parameters for M4"):
        ota(table)


def test_missing_parameter_fails():
    table = changed("M2")
    del table["M2"]["gds"]
    with pytest.raises(engine.EngineError, match="M2: no gds"):
        ota(table)


@pytest.mark.parametrize("value", ["1e-4", math.nan, math.inf, None, True])
def test_garbled_parameter_fails(value):
    with pytest.raises(engine.EngineError, match="M8: gm must be a finite number"):
        ota(changed("M8", gm=value))


def test_negative_capacitance_and_zero_gm_fail():
    with pytest.raises(engine.EngineError, match="M7: cdb = -1e-15 is not a positive figure"):
        ota(changed("M7", cdb=-1e-15))
    with pytest.raises(engine.EngineError, match="M1: gm = 0.0 is not a positive figure"):
        ota(changed("M1", gm=0.0))


def test_unknown_parameter_and_a_table_that_is_no_table_fail():
    with pytest.raises(engine.EngineError, match="M5: unknown parameters gmbs"):
        ota(changed("M5", gmbs=1e-6))
    with pytest.raises(engine.EngineError, match="must be a table of devices"):
        ota([1, 2, 3])
    with pytest.raises(engine.EngineError, match="M6: parameters must be a table"):
        ota(dict(HAND, M6=5.0))


def test_sizing_without_the_miller_capacitor_fails():
    design = dataclasses.replace(OTA, capacitors=())
    with pytest.raises(engine.EngineError, match="the sizing has no CM"):
        engine.Ota(design, HAND, rz=0.0)


def test_sizing_without_a_named_device_fails():
    design = dataclasses.replace(OTA, devices=tuple(device for device in OTA.devices if device.name != "M7"))
    with pytest.raises(engine.EngineError, match="the sizing has no M7"):
        engine.Ota(design, HAND)


def test_passives_come_from_the_sizing_by_default_and_the_load_as_given():
    amplifier = engine.Ota(OTA, HAND, cload=4e-12)
    assert amplifier.cm_drawn == pytest.approx(OTA.capacitors[0].farads)
    assert amplifier.rz == pytest.approx(OTA.resistors[0].ohms)
    assert amplifier.cload == 4e-12 and amplifier.cl == pytest.approx(4e-12 + CL_DEVICES)
    two = dataclasses.replace(OTA, capacitors=(dataclasses.replace(OTA.capacitors[0], cells=2, w=8.5, l=17.5),))
    assert engine.Ota(two, HAND, cload=4e-12).cm_drawn == pytest.approx(2 * kit.mim_farads(8.5, 17.5))


@pytest.mark.parametrize("cload, message", [(None, "needs the load"), (0.0, "not a positive figure"),
                                            (-2e-12, "not a positive figure"), (math.nan, "finite number"),
                                            ("2p", "finite number")])
def test_a_missing_or_garbled_load_fails(cload, message):
    with pytest.raises(engine.EngineError, match=message):
        engine.Ota(OTA, HAND, cload=cload)


# FIRST GUESS
def test_the_first_guess_is_the_start_of_the_committed_sizing():
    # make size started here for the committed sizing, whose header names the run.
    rows, corners = spec.load(ROOT / "signoff/ota.toml")
    gbw = problem.limit_with_guard(next(row for row in rows if row.name == "gbw"))
    guess = engine.first_guess(OTA, space.of_template(OTA), max(corner.cload for corner in corners), gbw, TABLES)
    assert guess == {"units_M1": 8, "wf_pair": 8.0, "l_pair": 1.0, "units_M3": 1, "wf_load": 4.0, "l_load": 1.0,
                     "units_M5": 2, "units_M6": 4, "units_M7": 8, "wf_sink": 6.0, "l_sink": 5.0, "units_M8": 9,
                     "wf_driver": 4.0, "l_driver": 1.0, "cm_w": 17.0, "cm_l": 17.0, "rz_l": 18.5}
