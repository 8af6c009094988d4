import dataclasses
import math
import re
from pathlib import Path

import numpy as np
import pytest

from linsize import proof, sizing, space

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
TEMPLATE = sizing.load(ROOT / "designs/ota/sizing.toml")
# The committed sizing before its arrangement: one 17 x 17.5 um MiM cell, unfolded rows and RZ horizontal
PLAIN = dataclasses.replace(space.plain(TEMPLATE), capacitors=(
    dataclasses.replace(TEMPLATE.capacitors[0], cells=1, w=17.0, l=17.5),))


# TOLERANCES
@pytest.mark.parametrize("figure, simulated, inside, outside", [
    ("gain_db", 60.0, 61.0, 61.001),
    ("gain_db", 60.0, 59.0, 58.999),
    ("pm_deg", 60.0, 62.999, 63.001),
    ("pm_deg", 60.0, 57.001, 56.999),
    ("gbw", 10e6, 11.49e6, 11.51e6),
    ("gbw", 10e6, 8.51e6, 8.49e6),
    ("ugf", 10e6, 11.49e6, 11.51e6),
    ("zero", -20e6, -24.9e6, -25.1e6),
    ("zero", -20e6, -15.1e6, -14.9e6),
    ("thermal_100k", 30e-9, 37.4e-9, 37.6e-9),
    ("flicker_1k", 30e-9, 22.6e-9, 22.4e-9),
])
def test_comparison_flags_a_value_just_past_its_tolerance(figure, simulated, inside, outside):
    assert proof.compare(figure, inside, simulated)[1]
    assert not proof.compare(figure, outside, simulated)[1]


def test_zero_on_the_wrong_side_misses_however_near():
    assert not proof.compare("zero", 20e6, -20e6)[1]
    assert not proof.compare("zero", -20e6, 20e6)[1]


@pytest.mark.parametrize("predicted, simulated", [(None, 1.0), (1.0, None), (math.nan, 1.0), (1.0, math.inf)])
def test_missing_figure_is_a_miss(predicted, simulated):
    error, within = proof.compare("gbw", predicted, simulated)
    assert not within and not math.isfinite(error)


def test_unknown_figure_fails():
    with pytest.raises(proof.ProofError, match="no tolerance"):
        proof.compare("slew", 1.0, 1.0)


# PICKING
def test_nearest_zero_whatever_the_order():
    zeros = [-11.7e6, -8.4e6, 220e6]
    assert proof.matching_zero(zeros, -12e6) == -11.7e6
    assert proof.matching_zero(list(reversed(zeros)), -12e6) == -11.7e6
    assert proof.matching_zero(zeros, -8e6) == -8.4e6
    assert proof.matching_zero(list(reversed(zeros)), -8e6) == -8.4e6


def test_no_zero_gives_none():
    assert proof.matching_zero([], -12e6) is None
    assert proof.matching_zero([-12e6], math.inf) is None


def test_real_zeros_leave_out_complex_pairs_and_keep_the_sign():
    found = {"zero(1)": complex(-7.3e7, 0), "zero(2)": complex(1.4e9, 1.5e8), "zero(3)": complex(1.4e9, -1.5e8),
             "pole(1)": complex(-2.6e4, 0)}
    assert proof.real_zeros(found) == [pytest.approx(-7.3e7 / (2 * math.pi))]


def finger(vds, vdsat):
    return {"vds": vds, "vdsat": vdsat}


def test_headroom_keeps_the_least_in_both_orders():
    fingers = {"M5": [finger(0.30, 0.10)], "M2": [finger(0.40, 0.10), finger(0.15, 0.11)]}
    assert proof.headroom(fingers) == (pytest.approx(0.04), "M2")
    reordered = {"M2": [finger(0.15, 0.11), finger(0.40, 0.10)], "M5": [finger(0.30, 0.10)]}
    assert proof.headroom(reordered) == (pytest.approx(0.04), "M2")


def test_headroom_in_weak_inversion_counts_four_kt_over_q():
    four = 4 * proof.THERMAL_VOLTAGE
    assert four == pytest.approx(0.1034, abs=2e-4)
    assert proof.headroom({"M7": [finger(0.11, 0.05)]})[0] == pytest.approx(0.11 - four)
    assert proof.headroom({"M7": [finger(four - 0.001, 0.05)]})[0] < 0
    assert proof.headroom({"M8": [finger(-0.5, -0.2)]})[0] == pytest.approx(0.3)


# AC DATA
def write_two_pole(path, gain=1000.0, pole1=1e4, pole2=2e7, rows=None):
    frequency = np.logspace(-1, 9, 1001)
    response = gain / ((1 + 1j * frequency / pole1) * (1 + 1j * frequency / pole2))
    phase = np.degrees(np.unwrap(np.angle(response)))
    data = np.column_stack([frequency, abs(response), frequency, phase])
    np.savetxt(path / "ac.txt", data[:rows] if rows else data)
    return response


def test_ac_reading_against_the_two_pole_closed_form(tmp_path):
    write_two_pole(tmp_path)
    found = proof.response(tmp_path)
    # |A| = 1: omega^2 from the quadratic, as in the engine's tests.
    a, b, c = 1 / (1e4 * 2e7) ** 2, 1 / 1e4 ** 2 + 1 / 2e7 ** 2, 1 - 1000.0 ** 2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(crossing / 1e4) + math.atan(crossing / 2e7))
    assert found["gain_db"] == pytest.approx(60.0, abs=1e-3)
    assert found["ugf"] == pytest.approx(crossing, rel=1e-3)
    assert found["pm_deg"] == pytest.approx(margin, abs=0.05)
    assert found["corner"] == pytest.approx(1e4, rel=1e-3)
    assert found["gbw"] == pytest.approx(1000 * 1e4, rel=0.01)


def test_missing_or_garbled_ac_data_fails(tmp_path):
    with pytest.raises(proof.ProofError, match="wrote no data"):
        proof.response(tmp_path)
    (tmp_path / "ac.txt").write_text("1 2 3\nnot numbers\n")
    with pytest.raises(proof.ProofError, match="unreadable"):
        proof.response(tmp_path)


def test_ac_data_that_never_crosses_fails(tmp_path):
    write_two_pole(tmp_path, rows=700)
    with pytest.raises(proof.ProofError, match="never falls through 1"):
        proof.response(tmp_path)


# LOGS
def test_values_reads_numbers_and_complex_pairs():
    found = proof.values("a = 1.5e-3\nzero(1) = -7.3e7,0.000000e+00\n", "here")
    assert found == {"a": 1.5e-3, "zero(1)": complex(-7.3e7, 0)}


@pytest.mark.parametrize("body, message", [("a = fish\n", "a has no number"), ("a 1.0\n", "unparsed line")])
def test_garbled_value_fails(body, message):
    with pytest.raises(proof.ProofError, match=message):
        proof.values(body, "here")


def test_blocks_between_tags():
    text = "noise\nBEGIN op\nx = 1\nEND op\nBEGIN pz\nzero(1) = 1,0\nEND pz\n"
    assert proof.blocks(text) == {"op": "x = 1\n", "pz": "zero(1) = 1,0\n"}
    with pytest.raises(proof.ProofError, match="printed twice"):
        proof.blocks(text + "BEGIN op\nx = 2\nEND op\n")


def test_error_in_the_log_fails_but_gmin_stepping_does_not():
    proof.check_log("Warning: Dynamic gmin stepping failed\nNote: True gmin stepping completed\n", "", "here")
    with pytest.raises(proof.ProofError, match="could not find a valid modelname"):
        proof.check_log("", "Error: could not find a valid modelname\n", "here")
    with pytest.raises(proof.ProofError, match="singular"):
        proof.check_log("Warning: singular matrix: check node n1\n", "", "here")


def test_operating_point_with_a_finger_missing_fails():
    design = TEMPLATE
    found = {f"@{name}[{parameter}]": 1.0 for names in proof.finger_names(design).values()
             for name in names for parameter in proof.PARAMETERS}
    operating = proof.operating_point(found, design, "here")
    assert len(operating["M8"]) == design.device("M8").fingers
    # M8's last finger loses one figure.
    last = proof.finger_names(design)["M8"][-1]
    del found[f"@{last}[gds]"]
    with pytest.raises(proof.ProofError, match=re.escape(last.split(".")[2]) + r".*\[gds\]"):
        proof.operating_point(found, design, "here")


# NOISE LISTING
NOISE = {
    "frequency": 1e5, "onoise_spectrum": 5e-6, "inoise_spectrum": 5e-8,
    "onoise.m.xdut.xm1_1.msky130_fd_pr__nfet_01v8_lvt": 4e-6,
    "onoise.m.xdut.xm1_1.msky130_fd_pr__nfet_01v8_lvt.id": 3e-6,
    "onoise.m.xdut.xm1_1.msky130_fd_pr__nfet_01v8_lvt.1overf": 2e-6,
    "onoise.m.xdut.xm1_1.msky130_fd_pr__nfet_01v8_lvt.igs": 0.0,
    "onoise_r.xdut.xrz.x0.rbody": 2e-6,
    "onoise_r.xdut.xrz.x0.rbody_thermal": 2e-6,
    "onoise_r.xdut.xrz.x0.rbody_1overf": 0.0,
    "onoise_rc": math.sqrt(5e-6 ** 2 - 3e-6 ** 2 - 2e-6 ** 2 - 2e-6 ** 2),
    "onoise_rc_thermal": math.sqrt(5e-6 ** 2 - 3e-6 ** 2 - 2e-6 ** 2 - 2e-6 ** 2),
}


def test_noise_parts_are_referred_by_the_reported_gain():
    parts = proof.noise_parts(dict(NOISE), "here")
    assert parts["thermal"] == pytest.approx(math.hypot(3e-6, 2e-6) / 100)
    assert parts["flicker"] == pytest.approx(2e-6 / 100)
    assert parts["bench"] == pytest.approx(NOISE["onoise_rc"] / 100)


def test_noise_parts_that_do_not_add_up_fail():
    found = dict(NOISE, **{"onoise.m.xdut.xm1_1.msky130_fd_pr__nfet_01v8_lvt.id": 1e-6})
    with pytest.raises(proof.ProofError, match="parts add to"):
        proof.noise_parts(found, "here")


def test_unknown_noise_part_fails():
    found = dict(NOISE, **{"onoise.m.xdut.xm1_1.msky130_fd_pr__nfet_01v8_lvt.gidl": 0.0})
    with pytest.raises(proof.ProofError, match="of no known kind"):
        proof.noise_parts(found, "here")


def test_noise_listing_without_the_total_fails():
    found = dict(NOISE)
    del found["onoise_spectrum"]
    with pytest.raises(proof.ProofError, match="no onoise_spectrum"):
        proof.noise_parts(found, "here")


def test_flicker_fit_recovers_density_and_slope():
    name = "onoise.m.x_m3.msky130_fd_pr__pfet_01v8_lvt.1overf"
    low = {name: math.sqrt(2e-20 / 1e3 ** 1.2)}
    high = {name: math.sqrt(2e-20 / 1e5 ** 1.2)}
    density, slope = proof.flicker_fit(low, high, "M3", "here")
    assert slope == pytest.approx(1.2)
    assert density == pytest.approx(2e-20)
    with pytest.raises(proof.ProofError, match="M4 has 0 flicker parts"):
        proof.flicker_fit(low, high, "M4", "here")


@pytest.mark.parametrize("low, high", [(0.0, 1e-9), (1e-9, 0.0), (0.0, 0.0)])
def test_flicker_fit_with_no_flicker_at_either_frequency_fails(low, high):
    name = "onoise.m.x_m3.msky130_fd_pr__pfet_01v8_lvt.1overf"
    with pytest.raises(proof.ProofError, match="M3 has no flicker noise"):
        proof.flicker_fit({name: low}, {name: high}, "M3", "here")


def test_flicker_fit_takes_densities_just_above_zero():
    name = "onoise.m.x_m3.msky130_fd_pr__pfet_01v8_lvt.1overf"
    density, slope = proof.flicker_fit({name: 1e-150}, {name: 1e-151}, "M3", "here")
    assert slope == pytest.approx(1.0) and density == pytest.approx(1e-297)


# DRAWS SET ASIDE
def fake_runs(monkeypatch, saturated):
    def simulate(index, design, folder, models, cload):
        return proof.Result(index, design, 0.05 if index in saturated else -0.05, "M1"), {}, {}, ""

    def measure(result, fingers, found, log, folder, models, cload):
        return result

    monkeypatch.setattr(proof, "simulate", simulate)
    monkeypatch.setattr(proof, "measure", measure)
    monkeypatch.setattr(proof.kit, "write_section", lambda process, output: Path(output).write_text(""))


@pytest.mark.parametrize("jobs", [1, 2])
def test_the_draws_set_aside_are_those_before_the_last_kept(tmp_path, monkeypatch, jobs):
    # With two jobs draw 6 runs beside draw 5 and fails after the last kept draw, so it is not counted.
    fake_runs(monkeypatch, {0, 2, 5, 7})
    results, rejected = proof.run(seed=1, count=3, draws=8, jobs=jobs, folder=tmp_path)
    assert [result.index for result in results] == [0, 2, 5]
    assert [result.index for result in rejected] == [1, 3, 4]


def test_too_few_draws_in_saturation_fail(tmp_path, monkeypatch):
    fake_runs(monkeypatch, {0, 2, 5})
    with pytest.raises(proof.ProofError, match="only 3 of 8 draws keep every device in saturation, not 4"):
        proof.run(seed=1, count=4, draws=8, jobs=1, folder=tmp_path)


# PENDING LIST
def test_pending_block_is_replaced_and_the_rest_kept(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# PARTS\nsizer:tables  not built\n\n# ENGINE PROOF\n# old\nengine:proof:s01:gbw  old\n\n# MUX\nmux:x  y\n")
    proof.update_pending(path, ["engine:proof:s02:pm_deg  miss"])
    text = path.read_text()
    assert "engine:proof:s01:gbw" not in text and "engine:proof:s02:pm_deg  miss" in text
    assert text.startswith("# PARTS\nsizer:tables  not built\n\n# ENGINE PROOF\n")
    assert text.endswith("\n\n# MUX\nmux:x  y\n")


def test_pending_block_is_added_and_says_when_nothing_missed(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# PARTS\nsizer:tables  not built\n")
    proof.update_pending(path, [])
    assert path.read_text().endswith("\n\n# ENGINE PROOF\n# Written by linsize proof: one row a figure of a drawn "
                                     "sizing that misses its tolerance.\n# The last proof missed no tolerance.\n")
    with pytest.raises(proof.ProofError, match="no pending list"):
        proof.update_pending(tmp_path / "absent", [])


def test_committed_report_and_pending_list_agree():
    report = (ROOT / "doc/engine_proof.md").read_text()
    missed = {(sizing_name, figure) for sizing_name, figure in
              re.findall(r"(?m)^\| (s\d\d) \| (.+?) \(.*\| miss \|$", report)}
    names = {name: figure for figure, name in proof.FIGURE_NAMES.items()}
    expected = {f"engine:proof:{sizing_name}:{names[figure]}" for sizing_name, figure in missed}
    listed = set(re.findall(r"(?m)^(engine:proof:\S+)", (ROOT / "signoff/pending").read_text()))
    assert listed == expected


# HAND FIGURES
def test_hand_figures_of_the_committed_sizing(tmp_path):
    found = proof.hand(ROOT / "designs/ota/sizing.toml", tmp_path)
    assert found["slew_vus"] == pytest.approx(found["tail_ua"] / found["cm_pf"], rel=1e-9)
    # The tail within 0.8 to 1.1 of its mirror value, and CM within -6% and +7% of its plate area at 2 fF/um2,
    # both figures of the committed sizing.
    design = sizing.load(ROOT / "designs/ota/sizing.toml")
    mirror = design.conditions["ibias_ua"] * design.device("M5").fingers / design.device("M6").fingers
    plates = design.capacitors[0].farads * 1e12
    assert 0.8 < found["tail_ua"] / mirror < 1.1 and 0.94 < found["cm_pf"] / plates < 1.07
    # The lecture's white floor and ngspice's thermal part at 100 kHz stay within a factor of two.
    assert 0.5 < found["noise_lecture_nv"] / found["thermal_100k_nv"] < 2
    assert found["noise_100k_nv"] == pytest.approx(math.hypot(found["thermal_100k_nv"], found["flicker_100k_nv"]), rel=0.05)


# LOAD
def test_the_proof_takes_the_load_of_the_tt_corner(tmp_path):
    assert proof.typical_load() == 2e-12
    assert proof.typical_load(ROOT / "tests/cases/ota_load4pf.toml") == 4e-12
    (tmp_path / "limits.toml").write_text('[[corner]]\nname = "ss"\nprocess = "ss"\nvdd = 1.2\ntemp = 27\n'
                                          'params = {cload = 2e-12}\n'
                                          '[[spec]]\nname = "gain"\nfigure = "ac.gain_db"\nmin = 60\n')
    (tmp_path / "own.toml").write_text('include = "limits.toml"\n')
    with pytest.raises(proof.ProofError, match="no corner named tt"):
        proof.typical_load(tmp_path / "own.toml")


def test_the_open_loop_deck_carries_the_given_load_and_the_block_conditions(tmp_path, monkeypatch):
    deck = proof.open_loop_deck(TEMPLATE, tmp_path / "models.spice", 4e-12)
    assert ".param vcm=0.6 iref=5e-06 cload=4e-12\n" in deck and "2p" not in deck and "* CONDITIONS" not in deck
    (tmp_path / "open_loop.sp").write_text((proof.DECKS / "open_loop.sp").read_text().replace("* CONDITIONS\n", ""))
    (tmp_path / "device_noise.sp").write_text((proof.DECKS / "device_noise.sp").read_text())
    monkeypatch.setattr(proof, "DECKS", tmp_path)
    with pytest.raises(proof.ProofError, match="has lost its line '\\* CONDITIONS'"):
        proof.open_loop_deck(TEMPLATE, tmp_path / "models.spice", 4e-12)


def test_the_open_loop_deck_prints_every_mim_cell(tmp_path):
    two = dataclasses.replace(PLAIN, capacitors=(dataclasses.replace(PLAIN.capacitors[0], cells=2),))
    deck = proof.open_loop_deck(two, tmp_path / "models.spice", 2e-12)
    assert "print @c.xdut.xcm_1.c1[capacitance] @c.xdut.xcm_2.c1[capacitance]\n" in deck
    assert proof.mim_names(PLAIN) == ["@c.xdut.xcm_1.c1[capacitance]"]


def test_the_hand_figures_sum_every_mim_cell(tmp_path):
    # Two cells of 17 x 8.675 um hold exactly the single cell's 17.15 x 17.65 um after the edge growth.
    halves = dataclasses.replace(PLAIN, capacitors=(dataclasses.replace(PLAIN.capacitors[0], cells=2, l=8.675),))
    (tmp_path / "one.toml").write_text(sizing.dumps(PLAIN))
    (tmp_path / "two.toml").write_text(sizing.dumps(halves))
    one = proof.hand(tmp_path / "one.toml", tmp_path / "one")
    two = proof.hand(tmp_path / "two.toml", tmp_path / "two")
    assert two["cm_pf"] == pytest.approx(one["cm_pf"], rel=1e-6) and two["slew_vus"] == pytest.approx(one["slew_vus"])
