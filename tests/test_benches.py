import math
import os
import re
import subprocess
from pathlib import Path

import pytest
from scipy.optimize import brentq

from linsize import batch, sizing, spec

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches/ota"
CASES = Path(__file__).parent / "cases"

GAIN = 1000.0
POLE1_HZ = 1e4
POLE2_HZ = 2e7


def run_bench(name, cell, folder, vdd=1.2, changes=""):
    """The bench as the sign-off runs it: its own lines, the corner's temperature and vdd, and the cell."""
    deck = (BENCHES / f"{name}.sp").read_text().split("\n", 1)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\nset numdgt=10\n")
    text = f"{deck[0]}\n.temp 27\n.include {CASES / cell}\n{deck[1]}"
    text = text.replace("\n.end\n", f"\n.param vdd={vdd}\n{changes}\n.end\n")
    (folder / "bench.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)), timeout=300)
    values = {}
    for name_found, value in re.findall(r"(?m)^\s*([a-z_]\w*)\s*=\s*(\S+)", done.stdout):
        try:
            values[name_found] = float(value)
        except ValueError:
            values[name_found] = math.nan
    errors = re.findall(r"(?im)^\s*(error.*|.*failed!.*)$", done.stdout + done.stderr)
    return values, errors


def loop_gain(frequency):
    return GAIN / ((1 + 1j * frequency / POLE1_HZ) * (1 + 1j * frequency / POLE2_HZ))


def hand_crossing():
    crossing = brentq(lambda frequency: abs(loop_gain(frequency)) - 1, 1e5, 1e9)
    margin = 180 + math.degrees(math.atan2(loop_gain(crossing).imag, loop_gain(crossing).real))
    return crossing, margin


# HAND CALCULATIONS
def test_hand_figures_are_those_of_a_two_pole_amplifier():
    crossing, margin = hand_crossing()
    assert 8.5e6 < crossing < 9.5e6
    assert 64 < margin < 67


# OPEN LOOP
def test_ac_bench_reads_the_two_pole_stand_in(tmp_path):
    values, errors = run_bench("ac", "ota_two_pole.spice", tmp_path)
    assert not errors
    crossing, margin = hand_crossing()
    assert values["gain_db"] == pytest.approx(20 * math.log10(abs(loop_gain(1))), abs=0.05)
    assert values["gbw_mhz"] == pytest.approx(crossing / 1e6, rel=0.01)
    assert values["pm_deg"] == pytest.approx(margin, abs=0.5)


# LOOP GAIN
def test_loop_bench_reads_the_two_pole_stand_in(tmp_path):
    values, errors = run_bench("loop", "ota_two_pole.spice", tmp_path)
    assert not errors
    assert "gm_db" not in values
    crossing, margin = hand_crossing()
    assert values["gain_db"] == pytest.approx(60, abs=0.05)
    assert values["ugf_mhz"] == pytest.approx(crossing / 1e6, rel=0.01)
    assert values["pm_deg"] == pytest.approx(margin, abs=0.5)


def test_loop_bench_sees_a_third_pole(tmp_path):
    third = tmp_path / "three_pole.spice"
    text = (CASES / "ota_two_pole.spice").read_text()
    text = text.replace("G2 mid out n1 mid", "G3 mid n3 n1 mid 1e-3\nR3 n3 mid 1k\nC3 n3 mid 7.957747p\nG2 mid out n3 mid")
    third.write_text(text)
    values, errors = run_bench("loop", third, tmp_path / "run")
    _, margin = hand_crossing()
    assert not errors
    assert values["pm_deg"] < margin - 10
    # Poles at 10 kHz, 20 MHz and 20 MHz: the phase reaches -180 deg at 20 MHz, where |T| = 1000 / (2000 x 2).
    assert values["gm_db"] == pytest.approx(20 * math.log10(4), abs=0.1)


# SUPPLY CURRENT
def test_op_bench_counts_the_reference(tmp_path):
    values, errors = run_bench("op", "ota_two_pole.spice", tmp_path)
    assert not errors
    assert values["idd_ua"] == pytest.approx(1.2 / 30e3 * 1e6 + 5, rel=1e-4)


# OUTPUT SWING
def soft_clip_swing():
    """Band edges of out = 0.6 + 0.35 tanh(A u / 0.35) in a gain of -1, where the slope is 1/(1 + 2/A)."""
    middle = 1 / (1 + 2 / GAIN)
    edge = brentq(lambda x: 1 / (1 + 2 / (GAIN / math.cosh(x) ** 2)) - 0.95 * middle, 0, 5)
    return 2 * 0.35 * math.tanh(edge)


def test_swing_bench_finds_the_band_edges(tmp_path):
    values, errors = run_bench("swing", "ota_soft_clip.spice", tmp_path)
    assert not errors
    assert values["swing_vpp"] == pytest.approx(soft_clip_swing(), abs=0.005)


def test_swing_bench_gives_the_open_loop_gain_at_midscale_and_at_the_edges(tmp_path):
    # At the edge the stand-in's own gain is A / cosh^2(x), where 1/(1 + 2/A) falls to 95% of midscale.
    values, errors = run_bench("swing", "ota_soft_clip.spice", tmp_path)
    assert not errors
    middle = 1 / (1 + 2 / GAIN)
    edge = brentq(lambda x: 1 / (1 + 2 / (GAIN / math.cosh(x) ** 2)) - 0.95 * middle, 0, 5)
    assert values["gain_mid_vv"] == pytest.approx(GAIN, rel=0.02)
    assert values["gain_edge_vv"] == pytest.approx(GAIN / math.cosh(edge) ** 2, rel=0.02)


def test_swing_ramp_ending_inside_the_band_on_one_side_gives_no_figure(tmp_path):
    one_sided = tmp_path / "one_sided.spice"
    text = (CASES / "ota_soft_clip.spice").read_text()
    one_sided.write_text(text.replace("0.6 + 0.35*tanh(1000*(v(inp) - v(inn))/0.35)",
                                      "0.6 + max(-0.35*tanh(1000*(v(inn) - v(inp))/0.35), 1000*(v(inp) - v(inn)))"))
    values, errors = run_bench("swing", one_sided, tmp_path / "run")
    assert any("ramp ends inside the 5% slope band" in error for error in errors)
    assert not math.isfinite(values.get("swing_vpp", math.nan))


def test_swing_ramp_ending_inside_the_band_gives_no_figure(tmp_path):
    values, errors = run_bench("swing", "ota_linear.spice", tmp_path)
    assert any("ramp ends inside the 5% slope band" in error for error in errors)
    assert not math.isfinite(values.get("swing_vpp", math.nan))


# STRETCH AND MEASURED ROWS
def variant(tmp_path, case, old, new):
    path = tmp_path / f"variant_{case}"
    text = (CASES / case).read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return path


def no_figure(values, errors, name):
    return bool(errors) or not math.isfinite(values.get(name, math.nan))


@pytest.mark.parametrize("clamps, rising, falling", [("8u), -6u)", 4.0, 3.0), ("6u), -8u)", 3.0, 4.0)])
def test_slew_bench_reads_both_edges_and_keeps_the_lesser_in_both_orders(tmp_path, clamps, rising, falling):
    case = variant(tmp_path, "ota_slew.spice", "8u), -6u)", clamps)
    values, errors = run_bench("slew", case, tmp_path / "run")
    assert not errors
    assert values["rising_vus"] == pytest.approx(rising, rel=0.01)
    assert values["falling_vus"] == pytest.approx(falling, rel=0.01)
    assert values["slew_vus"] == pytest.approx(3.0, rel=0.01)


def test_slew_just_under_its_limit_reads_under_it(tmp_path):
    slow = variant(tmp_path, "ota_slew.spice", "8u), -6u)", "5.98u), -5.98u)")
    values, errors = run_bench("slew", slow, tmp_path / "run")
    assert not errors
    assert values["slew_vus"] == pytest.approx(2.99, rel=0.002) and values["slew_vus"] < 3


def test_offset_bench_reads_the_offset_in_the_follower(tmp_path):
    values, errors = run_bench("offset", "ota_offset.spice", tmp_path)
    assert not errors
    assert values["offset_mv"] == pytest.approx(2 * 1000 / 1001, rel=1e-4)
    negative = variant(tmp_path, "ota_offset.spice", "+ 2m)", "- 3.01m)")
    values, errors = run_bench("offset", negative, tmp_path / "run")
    assert values["offset_mv"] == pytest.approx(-3.01 * 1000 / 1001, rel=1e-4)


def test_cmrr_bench_is_the_ratio_of_differential_to_common_mode_gain(tmp_path):
    values, errors = run_bench("cmrr", "ota_rejection.spice", tmp_path)
    assert not errors
    # Differential drive on inp alone also carries half a volt of common mode: 1000 + 0.05 against 0.1.
    assert values["cmrr_db"] == pytest.approx(20 * math.log10(1000.05 / 0.1), abs=0.01)


def test_psrr_bench_is_the_ratio_of_differential_to_supply_gain(tmp_path):
    values, errors = run_bench("psrr", "ota_rejection.spice", tmp_path)
    assert not errors
    assert values["psrr_db"] == pytest.approx(20 * math.log10(1000.05 / 0.05), abs=0.01)


def test_psrr_just_under_its_limit_reads_under_it(tmp_path):
    leaky = variant(tmp_path, "ota_rejection.spice", "0.05*(v(vdd) - 1.2)", "3.17*(v(vdd) - 1.2)")
    values, errors = run_bench("psrr", leaky, tmp_path / "run")
    assert not errors
    assert values["psrr_db"] == pytest.approx(20 * math.log10(1000.05 / 3.17), abs=0.01) and values["psrr_db"] < 50


def test_zout_bench_reads_the_output_resistance(tmp_path):
    values, errors = run_bench("zout", "ota_output_resistance.spice", tmp_path)
    assert not errors
    assert values["zout_kohm"] == pytest.approx(47.0, rel=1e-3)


def test_noise_bench_reads_a_resistor_as_four_kt_r(tmp_path):
    values, errors = run_bench("noise", "ota_resistor_noise.spice", tmp_path)
    assert not errors
    kt = 1.380649e-23 * 300.15
    assert values["noise_nv"] == pytest.approx(math.sqrt(4 * kt * 10e3) * 1e9, rel=0.005)


def test_noise_just_over_its_limit_reads_over_it(tmp_path):
    noisy = variant(tmp_path, "ota_resistor_noise.spice", "Rn inp inside 10k", "Rn inp inside 152k")
    values, errors = run_bench("noise", noisy, tmp_path / "run")
    kt = 1.380649e-23 * 300.15
    assert not errors
    assert values["noise_nv"] == pytest.approx(math.sqrt(4 * kt * 152e3) * 1e9, rel=0.005) and values["noise_nv"] > 50


def test_step_bench_reads_the_crossing_of_a_one_pole_loop(tmp_path):
    values, errors = run_bench("step", "ota_one_pole.spice", tmp_path)
    assert not errors
    assert values["gbw_mhz"] == pytest.approx(10.0, rel=0.01)


@pytest.mark.parametrize("bench, name", [("slew", "slew_vus"), ("step", "gbw_mhz"), ("cmrr", "cmrr_db"),
                                         ("psrr", "psrr_db"), ("noise", "noise_nv")])
def test_dead_stand_in_gives_no_figure(tmp_path, bench, name):
    values, errors = run_bench(bench, "ota_dead.spice", tmp_path)
    assert no_figure(values, errors, name), values


# CONDITIONS OF THE BLOCK
def bench_conditions(text):
    """vcm in V and iref in A as a bench's .param lines give them; a later line wins, as in ngspice."""
    found = {}
    for line in text.splitlines():
        words = line.split(None, 1)
        if words and words[0].lower() == ".param" and len(words) > 1:
            for name, value in batch.PARAM_ENTRY.findall(words[1]):
                if name.lower() in ("vcm", "iref"):
                    found[name.lower()] = spec.spice_number(value)
    return found


def drift(text, block):
    """Where a bench's vcm and iref part from the sizing's [block]; a bench that gives either not as a number drifts."""
    found = bench_conditions(text)
    wanted = {"vcm": block["vcm"], "iref": block["ibias_ua"] * 1e-6}
    return [f"{name} = {found.get(name)!r}, the block's {value:g}" for name, value in wanted.items()
            if found.get(name) is None or not math.isclose(found[name], value, rel_tol=1e-9)]


def test_every_bench_takes_the_committed_block_conditions():
    block = sizing.load(ROOT / "designs/ota/sizing.toml").conditions
    benches = sorted(BENCHES.glob("*.sp"))
    assert len(benches) == 14
    for bench in benches:
        assert not drift(bench.read_text(), block), (bench.name, drift(bench.read_text(), block))


@pytest.mark.parametrize("change, named", [("vcm=0.601", "vcm"), ("iref=5.01u", "iref"), ("vcm=half", "vcm"),
                                           ("", "vcm")])
def test_a_bench_whose_conditions_drift_is_caught(change, named):
    block = {"vcm": 0.6, "ibias_ua": 5.0}
    text = (BENCHES / "loop.sp").read_text()
    changed = text.replace("vcm=0.6 ", f"{change} ") if named == "vcm" else text.replace("iref=5u", change)
    assert [line.split()[0] for line in drift(changed, block)] == [named]
    assert not drift(text, block)
