import dataclasses
import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from linsize import batch, sizing, space, spec, tables

ROOT = Path(__file__).resolve().parents[1]
OTA = sizing.load(ROOT / "designs/ota/sizing.toml")
ROWS, CORNERS = spec.load(ROOT / "signoff/ota.toml")
GOOD = batch.parameters(OTA)
TT = spec.Point("tt", 27.0, 1.2)
TYPICAL = next(corner for corner in CORNERS if corner.name == "tt")
# The committed sizing before its arrangement: one 17 x 17.5 um MiM cell, unfolded rows and RZ horizontal
PLAIN = dataclasses.replace(space.plain(OTA), capacitors=(
    dataclasses.replace(OTA.capacitors[0], cells=1, w=17.0, l=17.5),))
# CM in two cells whose sides after the edge growth, 2 x 17.15 x 8.825 um, give the single cell's 17.15 x 17.65 um
HALVES = dataclasses.replace(PLAIN, capacitors=(dataclasses.replace(PLAIN.capacitors[0], cells=2, l=8.675),))
FOLDED = dataclasses.replace(PLAIN, rows=tuple(dataclasses.replace(row, folds=2) if row.name == "driver" else row
                                               for row in PLAIN.rows))


def finite(outcome, point=TT):
    return all(math.isfinite(value) for name in batch.FIGURES for value in outcome.figures[name][point])


def void(outcome, point=TT):
    return all(math.isnan(value) for name in batch.FIGURES for value in outcome.figures[name][point])


# FAILED POINTS NEVER PASS FOR FIGURES
def test_good_out_of_bin_failing_good_give_finite_nan_nan_finite(tmp_path):
    # The third candidate sets the input 40 V above ground: its analyses fail and its measures find nothing.
    candidates = [GOOD, dict(GOOD, wf_pair=0.3), dict(GOOD, vcm=40.0), GOOD]
    outcomes = batch.evaluate(OTA, candidates, [TT], CORNERS, tmp_path, jobs=1)
    assert [finite(outcome) for outcome in outcomes] == [True, False, False, True]
    assert void(outcomes[1]) and void(outcomes[2])
    assert "under the 0.42 um" in outcomes[1].reasons[0] and not outcomes[2].reasons
    assert outcomes[3].figures["idd_ua"][TT] == outcomes[0].figures["idd_ua"][TT]


@pytest.mark.parametrize("change, message", [({"l_sink": 0.34}, "l_sink = 0.34 um is under the 0.35"),
                                             ({"cm_w": 31.0}, "cm_w = 31.0 is outside 2 to 30"),
                                             ({"rz_l": 0.4}, "rz_l = 0.4 is under"),
                                             ({"wf_load": float("nan")}, "wf_load = nan is no size")])
def test_sizes_outside_the_kit_are_refused_before_ngspice(change, message):
    assert message in batch.out_of_bin(OTA, dict(GOOD, **change))


def test_a_line_of_error_between_the_tags_voids_only_that_point():
    text = ("BEGIN a\nidd_ua = 40\nEND a\nBEGIN b\nidd_ua = 41\nError: measure ugf failed\nEND b\n"
            "BEGIN c\nidd_ua = 42\nidd_ua = 43\nWarning: Dynamic gmin stepping failed\nEND c\n")
    found, stale = batch.parse(text, ["a", "b", "c", "d"])
    assert found["a"] == {"idd_ua": [40.0]} and found["b"] is None and found["d"] is None
    assert found["c"] == {"idd_ua": [42.0, 43.0]} and stale is None


def test_a_parse_error_marks_the_deck_stale():
    text = "BEGIN a\nidd_ua = 1\nEND a\nBEGIN b\nError: could not find a valid modelname\nEND b\nBEGIN c\nidd_ua = 1\nEND c\n"
    found, stale = batch.parse(text, ["a", "b", "c"])
    assert stale == "b" and found["b"] is None and found["c"] == {"idd_ua": [1.0]}


def test_the_process_restarts_after_a_stale_point(tmp_path, monkeypatch):
    calls = []

    def fake(folder, design, models, jobs_list, corners, stretch=()):
        tags = [tag for tag, _, _ in jobs_list]
        calls.append(tags)
        if len(calls) == 1:
            return {tags[0]: {"x": [1.0]}, tags[1]: None, tags[2]: {"x": [9.0]}}, tags[1]
        return {tag: {"x": [2.0]} for tag in tags}, None

    monkeypatch.setattr(batch, "run_process", fake)
    jobs = [(tag, {}, TT) for tag in ("a", "b", "c")]
    found = batch.run_corner(tmp_path, OTA, ("tt", "nom"), jobs, CORNERS)
    assert calls == [["a", "b", "c"], ["c"]]
    assert found == {"a": {"x": [1.0]}, "b": None, "c": {"x": [2.0]}}


def test_every_finger_lands_in_one_group():
    # Every sub-row of a folded row has its own end dummies
    for design in (PLAIN, OTA):
        for row in design.rows:
            found = {}
            for _, finger, count in batch.groups(row, design):
                found[finger.device] = found.get(finger.device, 0) + count
            for name in row.devices:
                assert found[name] == design.device(name).fingers
            assert found[None] == 2 * row.dummies * row.folds


def test_groups_join_exactly_the_fingers_with_the_same_nets_and_ends():
    # Fingers with the same nets and the same sa and sb in either order are one device to the model's stress
    # terms, whichever sub-row they stand in; no other two are.
    def key(finger):
        return (finger.device, finger.nets["g"], finger.nets["b"], tuple(sorted((finger.nets["d"], finger.nets["s"]))),
                tuple(sorted((finger.sa, finger.sb))))

    for design in (OTA, sizing.load(ROOT / "tests/cases/sizing_arranged.toml")):
        for row in design.rows:
            every = batch.arrangement.fingers(row, design)
            found = batch.groups(row, design)
            assert sum(count for _, _, count in found) == len(every)
            assert len({key(finger) for _, finger, _ in found}) == len(found)
            for _, finger, count in found:
                assert count == sum(1 for other in every if key(other) == key(finger))


# ARRANGEMENT
def test_folds_cells_and_orientation_each_change_the_structure():
    vertical = dataclasses.replace(PLAIN, resistors=(dataclasses.replace(PLAIN.resistors[0], orientation="vertical"),))
    assert len({batch.structure(design) for design in (PLAIN, HALVES, FOLDED, vertical)}) == 4


def test_the_deck_has_one_instance_a_mim_cell_and_sums_their_capacitance():
    cells = [line for line in batch.subcircuit(HALVES) if line.startswith("XCM")]
    assert cells == [f"XCM_{index} nz out sky130_fd_pr__cap_mim_m3_1 w={{cm_w}} l={{cm_l}}" for index in (1, 2)]
    assert batch.parameters(HALVES)["cm_l"] == 8.675
    assert "let cm_f = @c.xa.xcm_1.c1[capacitance] + @c.xa.xcm_2.c1[capacitance]\n" in batch.derived_commands(HALVES)


def test_two_cells_of_the_same_capacitance_evaluate_as_one_and_a_folded_row_evaluates(tmp_path):
    assert HALVES.capacitors[0].farads == pytest.approx(PLAIN.capacitors[0].farads, rel=1e-12)
    pairs = [(design, batch.parameters(design)) for design in (PLAIN, HALVES, FOLDED)]
    one, two, folded = batch.evaluate_designs(pairs, [TT], CORNERS, tmp_path, jobs=3)
    for name in batch.FIGURES:
        assert two.figures[name][TT][0] == pytest.approx(one.figures[name][TT][0], rel=1e-4, abs=1e-9), name
    assert finite(folded)


def test_stretch_figures_only_at_stretch_points(tmp_path):
    outcome = batch.evaluate(OTA, [GOOD], [TT, spec.Point("ss", 27.0, 1.2)], CORNERS, tmp_path, jobs=2,
                             stretch=[TT])[0]
    assert math.isfinite(outcome.figures["noise_nv"][TT][0]) and math.isfinite(outcome.figures["psrr_db"][TT][0])
    assert spec.Point("ss", 27.0, 1.2) not in outcome.figures["noise_nv"]


@pytest.mark.xfail(strict=True, reason="tests:tail_ratio_bench in signoff/pending")
def test_tail_ratio_and_headroom_against_the_headroom_bench(tmp_path):
    # The headroom bench (signoff sim, schematic) at the tail's worst point: I5/I6 finger for finger and M5's
    # VDS - max(VDSAT, 4 kT/q). The evaluator takes I5 over all fingers against iref times the finger ratio.
    point = spec.Point("fs", -40.0, 1.08)
    done = subprocess.run(["signoff", "sim", "signoff/ota.toml", "headroom", "--schematic", "--corner", "fs",
                           "--at", "temp=-40", "--at", "vdd=1.08"], cwd=ROOT, capture_output=True, text=True,
                          timeout=600)
    found = dict(re.findall(r"(\w+)=([-\d.e+]+)", done.stdout))
    assert "tail_ratio" in found, done.stdout[-2000:]
    outcome = batch.evaluate(OTA, [GOOD], [point], CORNERS, tmp_path, jobs=1)[0]
    assert outcome.figures["tail_ratio"][point][0] == pytest.approx(float(found["tail_ratio"]), abs=0.01)
    assert outcome.figures["headroom_m5"][point][0] == pytest.approx(float(found["headroom_m5"]), abs=0.002)


# RZ AT TEMPERATURE
def test_the_evaluators_rz_follows_the_temperature_of_the_passive_table(tmp_path):
    # The passive table reads the resistor from its current at each temperature; its parameter stays at 30 C,
    # 2.9% high at -40 C and 3.1% low at 85 C for the committed RZ.
    cold, hot = spec.Point("tt", -40.0, 1.2), spec.Point("tt", 85.0, 1.2)
    _, coefficients = tables.build_passives("tt", "nom", tmp_path / "passives")
    outcome = batch.evaluate(OTA, [GOOD], [cold, hot], CORNERS, tmp_path / "batch", jobs=1)[0]
    length = OTA.resistors[0].l
    for point in (cold, hot):
        table = coefficients[f"{point.temp:g}"]
        expected = table["r0"] + length * table["r_per_um"]
        assert outcome.figures["rz_ohm"][point][0] == pytest.approx(expected, rel=0.005), point
    assert outcome.figures["rz_ohm"][cold][0] < outcome.figures["rz_ohm"][hot][0] * 0.96


def test_the_zero_ratio_takes_the_resistor_from_its_current():
    text = batch.deck(OTA, "models.spice", [("0 tt 27 1.2", GOOD, TT)], CORNERS)
    assert "rz_ohm = -1/i(vrzs)" in text and "abs($rz_value - 1/gm_driver)" in text
    assert "[resistance]" not in text


# SECOND SIMULATION
POINTS = [TT, spec.Point("sf", -40.0, 1.08), spec.Point("fs", 85.0, 1.08)]
TOLERANCE = {"idd_ua": ("relative", 0.001), "gain_db": ("absolute", 0.1), "gbw_mhz": ("relative", 0.01),
             "pm_deg": ("absolute", 0.5)}


def signoff_figures(point):
    done = subprocess.run(["signoff", "sim", "signoff/ota.toml", "op", "ac", "loop", "--schematic", "--corner",
                           point.corner, "--at", f"temp={point.temp:g}", "--at", f"vdd={point.vdd:g}"],
                          cwd=ROOT, capture_output=True, text=True, timeout=600)
    found = {}
    for bench, figures in re.findall(r"(?m)^(op|ac|loop) \S+ temp=\S+ vdd=\S+: (.*)$", done.stdout):
        values = dict(re.findall(r"(\w+)=([-\d.e+]+)", figures))
        if bench == "op":
            found["idd_ua"] = float(values["idd_ua"])
        elif bench == "ac":
            found["gain_db"], found["gbw_mhz"] = float(values["gain_db"]), float(values["gbw_mhz"])
        else:
            found["pm_deg"] = float(values["pm_deg"])
    assert len(found) == 4, done.stdout[-2000:]
    return found


def test_evaluator_against_signoff_sim_at_three_points(tmp_path):
    outcome = batch.evaluate(OTA, [GOOD], POINTS, CORNERS, tmp_path, jobs=3)[0]
    for point in POINTS:
        expected = signoff_figures(point)
        for name, (kind, limit) in TOLERANCE.items():
            value = outcome.figures[name][point][0]
            if kind == "relative":
                assert value == pytest.approx(expected[name], rel=limit), (point, name)
            else:
                assert value == pytest.approx(expected[name], abs=limit), (point, name)


# SWING
SWING_BENCH = ROOT / "benches/ota/swing.sp"
SWING_POINTS = [TT, spec.Point("fs", 85.0, 1.08)]


def test_swing_against_the_swing_bench_at_two_points(tmp_path):
    outcome = batch.evaluate(OTA, [GOOD], SWING_POINTS, CORNERS, tmp_path / "batch", jobs=2)[0]
    found = []
    for point in SWING_POINTS:
        bench = batch.run_bench(tmp_path / f"bench_{point.corner}", OTA, GOOD, point, batch.corner_of(point, CORNERS),
                                "swing_vpp", bench=SWING_BENCH)
        found.append((point, outcome.figures["swing_vpp"][point], bench))
    message = "; ".join(f"{point}: batch {evaluated}, bench {bench} V" for point, evaluated, bench in found)
    for _, evaluated, bench in found:
        assert len(evaluated) == 1 and len(bench) == 1, message
        assert abs(evaluated[0] - bench[0]) <= 0.020, message


def test_the_swing_deck_sweeps_the_bench_range_of_its_point():
    design = dataclasses.replace(OTA, conditions={"vcm": 0.55, "ibias_ua": 4.0})
    text = batch.swing_deck(design, "models.spice", [("0", GOOD, spec.Point("tt", 27.0, 1.08))], [TYPICAL])
    assert f"dc vind -0.08 1.2 {batch.SWING_STEP:g}" in text
    assert "alterparam vcm=0.55" in text and "alterparam iref=4e-06" in text and "alterparam vdd=1.08" in text


def test_the_swing_is_printed_once_a_point(tmp_path):
    cold = spec.Point("tt", -40.0, 1.08)
    outcomes = batch.evaluate(OTA, [GOOD, dict(GOOD, wf_driver=GOOD["wf_driver"] + 0.5)], [TT, cold], CORNERS,
                              tmp_path, jobs=1)
    for outcome in outcomes:
        for point in (TT, cold):
            values = outcome.figures["swing_vpp"][point]
            assert len(values) == 1 and 0.5 < values[0] < 1.2, (point, values)
    logs = [path.read_text() for path in tmp_path.rglob("*.log")]
    assert sum(len(re.findall(r"(?m)^swing_vpp = ", text)) for text in logs) == 4


@pytest.mark.parametrize("short", [lambda vcm, vdd: (vcm - 0.05, vcm + 0.05),
                                   lambda vcm, vdd: (2 * vcm - vdd - 0.1, vcm + 0.05)])
def test_a_sweep_that_ends_inside_the_band_voids_the_point(tmp_path, monkeypatch, short):
    monkeypatch.setattr(batch, "swing_range", short)
    outcome = batch.evaluate(OTA, [GOOD], [TT], CORNERS, tmp_path, jobs=1)[0]
    assert void(outcome)
    log = next(tmp_path.rglob("swing.log")).read_text()
    assert "Error: the sweep ends inside the 5% slope band" in log


def test_a_point_voided_by_either_deck_is_voided():
    tags = ["a", "b", "c"]
    main = ({"a": {"idd_ua": [40.0]}, "b": {"idd_ua": [41.0]}, "c": None}, None)
    swing = ({"a": {"swing_vpp": [0.9]}, "b": None, "c": {"swing_vpp": [0.8]}}, "b")
    found, stale = batch.joined(main, swing, tags)
    assert found == {"a": {"idd_ua": [40.0], "swing_vpp": [0.9]}, "b": None, "c": None} and stale == "b"
    assert batch.joined((main[0], "c"), swing, tags)[1] == "b"
    assert batch.joined((main[0], "a"), swing, tags)[1] == "a"


# FINALIST BENCHES
def test_the_slew_bench_on_a_candidate_and_its_failures(tmp_path):
    point = spec.Point("tt", 27.0, 1.2)
    found = batch.run_bench(tmp_path / "good", OTA, GOOD, point, TYPICAL, "slew_vus")
    assert len(found) == 1 and 2.0 < found[0] < 6.0
    # A garbled bench: ngspice errors, and the figure is NaN.
    garbled = tmp_path / "garbled.sp"
    garbled.write_text(batch.SLEW_BENCH.read_text().replace("v(out)=0.57", "v(nowhere)=0.57"))
    assert math.isnan(batch.run_bench(tmp_path / "bad", OTA, GOOD, point, TYPICAL, "slew_vus", garbled)[0])
    assert math.isnan(batch.run_bench(tmp_path / "none", OTA, GOOD, point, TYPICAL, "no_such_figure")[0])
    with pytest.raises(batch.BatchError, match="no bench"):
        batch.run_bench(tmp_path / "missing", OTA, GOOD, point, TYPICAL, "slew_vus", tmp_path / "none.sp")


def test_the_least_bench_figure_over_points_in_both_orders(monkeypatch):
    for first, second in ((3.5, 2.9), (2.9, 3.5)):
        values = {"tt": [first], "ss": [second]}
        monkeypatch.setattr(batch, "run_bench", lambda folder, design, candidate, point, corner, name, bench:
                            values[point.corner])
        points = [spec.Point("tt", 27.0, 1.2), spec.Point("ss", 27.0, 1.2)]
        assert batch.bench_figures([(OTA, GOOD)], points, CORNERS, "slew_vus") == [2.9]
    values = {"tt": [3.5], "ss": [math.nan]}
    assert math.isnan(batch.bench_figures([(OTA, GOOD)], points, CORNERS, "slew_vus")[0])


# CONDITIONS FROM THE SPECIFICATION
HEAVY = next(corner for corner in spec.load(ROOT / "tests/cases/ota_load4pf.toml")[1] if corner.name == "tt")


def blocks(text):
    return dict(re.findall(r"(?ms)^echo \"BEGIN (\S+)\"$(.*?)^echo \"END \1\"$", text))


def test_each_point_of_a_deck_takes_the_load_of_its_corner():
    heavy = dataclasses.replace(HEAVY, name="tt_heavy")
    jobs = [("light", GOOD, TT), ("heavy", GOOD, spec.Point("tt_heavy", 27.0, 1.2))]
    for order in (jobs, jobs[::-1]):
        found = blocks(batch.deck(OTA, "models.spice", order, [TYPICAL, heavy]))
        assert "alterparam cload=2e-12" in found["light"] and "alterparam cload=4e-12" not in found["light"]
        assert "alterparam cload=4e-12" in found["heavy"] and "alterparam cload=2e-12" not in found["heavy"]
        assert "i_stage/(2e-12 + cm_f)" in found["light"] and "i_stage/(4e-12 + cm_f)" in found["heavy"]
    header = batch.deck(OTA, "models.spice", jobs[1:], [heavy]).split(".control", 1)[0]
    assert re.search(r"(?m)^\.param .*\bcload=4e-12\b", header) and "2e-12" not in header


def test_the_deck_takes_vcm_and_iref_from_the_block():
    design = dataclasses.replace(OTA, conditions={"vcm": 0.55, "ibias_ua": 4.0})
    text = batch.deck(design, "models.spice", [("0", GOOD, TT)], [TYPICAL])
    assert "alterparam vcm=0.55" in text and "alterparam iref=4e-06" in text
    assert "/(4e-06*" in text and "5e-06" not in text and "vcm=0.6" not in text


def test_a_point_whose_corner_has_no_load_or_a_garbled_one_stops_before_ngspice(tmp_path, monkeypatch):
    monkeypatch.setattr(batch, "run_corner", lambda *arguments: pytest.fail("ngspice started"))
    for params in ((), (("cload", "heavy"),)):
        corner = dataclasses.replace(TYPICAL, params=params)
        with pytest.raises(spec.SpecError, match="corner tt"):
            batch.evaluate(OTA, [GOOD], [TT], [corner], tmp_path)
    with pytest.raises(batch.BatchError, match="no corner named ss"):
        batch.evaluate(OTA, [GOOD], [spec.Point("ss", 27.0, 1.2)], [TYPICAL], tmp_path)


TINY_BENCH = """\
* conditions as a bench reads them
.param vcm=0.6 cload=2p iref=5u low=0.45
Vone one 0 1
Rcload one 0 {cload*1e12}
Rvcm one 0 {vcm*1e3}
Riref one 0 {iref*1e6}
Rlow one 0 {low*1e3}
.control
op
print @rcload[resistance] @rvcm[resistance] @riref[resistance] @rlow[resistance]
.endc
.end
"""


def resistances(deck, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "bench.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True, text=True, timeout=120,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    found = {name: float(value) for name, value in re.findall(r"(?m)^@r(\w+)\[resistance\] = (\S+)$", done.stdout)}
    assert set(found) == {"cload", "vcm", "iref", "low"}, done.stdout[-2000:] + done.stderr[-2000:]
    return found


def test_the_finalist_bench_runs_at_the_conditions_supplied_over_its_own(tmp_path, monkeypatch):
    bench, models = tmp_path / "tiny.sp", tmp_path / "models.spice"
    bench.write_text(TINY_BENCH)
    models.write_text("")
    design = dataclasses.replace(OTA, conditions={"vcm": 0.55, "ibias_ua": 4.0})
    deck = batch.bench_deck(design, GOOD, TT, HEAVY, models, bench)
    assert ".param low=0.45" in deck and "cload=2p" not in deck and "vcm=0.6" not in deck
    found = resistances(deck, tmp_path / "supplied")
    assert found == {"cload": pytest.approx(4), "vcm": pytest.approx(550), "iref": pytest.approx(4),
                     "low": pytest.approx(450)}
    # With the bench's own copies left in, ngspice would take them: the override is not the order of the lines.
    monkeypatch.setattr(batch, "without_params", lambda line, names: line)
    kept = resistances(batch.bench_deck(design, GOOD, TT, HEAVY, models, bench), tmp_path / "kept")
    assert kept["cload"] == pytest.approx(2) and kept["vcm"] == pytest.approx(600)


def test_bench_param_lines_lose_only_the_supplied_names():
    names = {"vcm", "cload", "iref"}
    assert batch.without_params(".param vcm=0.6 cload=2p iref=5u rbench=100k", names) == ".param rbench=100k"
    assert batch.without_params(".PARAM VCM = 0.6 cload=2p iref=5u", names) is None
    assert (batch.without_params(".param vstart={2*vcm - vdd - 0.1} vstop={2*vcm + 0.1} tramp=1m", names)
            == ".param vstart={2*vcm - vdd - 0.1} vstop={2*vcm + 0.1} tramp=1m")
    assert batch.without_params("Cload out 0 {cload}", names) == "Cload out 0 {cload}"


def signoff_margin(configuration, folder):
    done = subprocess.run(["signoff", "sim", configuration, "loop", "--corner", "tt", "--schematic", "--at", "temp=27",
                           "--at", "vdd=1.2", "--out", str(folder), "-j", "1"], cwd=ROOT, capture_output=True,
                          text=True, timeout=600)
    found = re.findall(r"(?m)^loop tt temp=27(?:\.0)? vdd=1\.2: .*\bpm_deg=([-\d.e+]+)", done.stdout)
    assert len(found) == 1, done.stdout[-2000:] + done.stderr[-2000:]
    return float(found[0])


def test_phase_margin_follows_the_load_of_the_specification(tmp_path):
    # The project's own specification at 4 pF against signoff sim on the same schematic, and against the
    # locked one at 2 pF, which must give more margin.
    heavy = batch.evaluate(OTA, [GOOD], [TT], spec.load(ROOT / "tests/cases/ota_load4pf.toml")[1], tmp_path / "heavy")
    light = batch.evaluate(OTA, [GOOD], [TT], CORNERS, tmp_path / "light")
    heavy_margin, light_margin = heavy[0].figures["pm_deg"][TT][0], light[0].figures["pm_deg"][TT][0]
    signed = signoff_margin("tests/cases/ota_load4pf.toml", tmp_path / "signoff")
    assert heavy_margin == pytest.approx(signed, abs=0.5)
    assert heavy_margin < light_margin
