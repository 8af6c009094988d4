import importlib.util
import json
import tomllib
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("family_runs", ROOT / "doc/families.py")
families = importlib.util.module_from_spec(spec)
spec.loader.exec_module(families)

SVG = "{http://www.w3.org/2000/svg}"


def gbw_axis(order=("gbw10", "locked", "gbw2p5")):
    limits = {"gbw10": 10, "locked": 5, "gbw2p5": 2.5}
    configs = {"gbw10": "tests/cases/ota_gbw10.toml", "locked": "signoff/ota.toml",
               "gbw2p5": "tests/cases/ota_gbw2p5.toml"}
    return [{"name": "gbw", "row": "gbw", "unit": "MHz",
             "members": [{"name": name, "config": configs[name], "limit": limits[name]} for name in order]}]


def sized(folder, name, area, chosen=None):
    """A member's run that exited 0, with a report of its binding-only sizing of area um2."""
    (folder / name).mkdir(parents=True)
    (folder / name / "run.json").write_text(json.dumps({"name": name, "exit": 0, "seconds": 60.0,
                                                        "revision": "commit 0000000, clean tree"}))
    worst = {"dc_gain": ["ss 85 C 1.08 V", 61.2], "gbw": ["ss 85 C 1.08 V", 5.6],
             "phase_margin": ["ff 27 C 1.32 V", 58.1], "supply_current": ["ff 85 C 1.32 V", 70.3],
             "output_swing": ["sf -40 C 1.08 V", 0.66], "headroom": ["M5 at fs -40 C 1.08 V", 0.021],
             "tail_mirror": ["fs -40 C 1.08 V", 0.88], "zero": ["tt 27 C 1.2 V", 1.4]}
    (folder / name / "report.json").write_text(json.dumps(
        {"command": f"linsize size designs/ota/sizing.toml --config {name}", "commit": "commit 0000000, clean tree",
         "seconds": 55.0, "candidates": 40, "evaluations": 3000, "binding_only": {"area_um2": area, "worst": worst,
                                                                                  "params": {"wf_pair": 2.0}},
         "chosen": {"area_um2": chosen or area, "stretch_met": ["noise"]}}))


def infeasible(folder, name):
    (folder / name).mkdir(parents=True)
    (folder / name / "run.json").write_text(json.dumps({"name": name, "exit": 1, "seconds": 30.0,
                                                        "revision": "commit 0000000, clean tree"}))
    (folder / name / "infeasible.json").write_text(json.dumps(
        {"command": f"linsize size designs/ota/sizing.toml --config {name}", "message": "no candidate",
         "least_violation": {"gbw": 0.8, "phase_margin": -0.2, "dc_gain": 0.1}, "params": {}, "candidates": 25,
         "evaluations": 900, "table_candidates": 400}))


def crossed(folder, stricter, looser, feasible, area):
    path = families.cross_path(folder, "gbw", stricter, looser)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"feasible": feasible, "area_um2": area, "params": {"wf_pair": 2.0}}))


def pair(data, stricter):
    return next(entry for entry in data["pairs"] if entry["stricter"] == stricter)


# PAIRS
@pytest.mark.parametrize("area, feasible, breaks", [(900.0, True, True), (1100.0, True, False), (900.0, False, False)],
                         ids=["smaller_and_feasible", "larger", "infeasible_there"])
def test_a_pair_breaks_only_where_the_stricter_sizing_is_smaller_and_meets_the_looser_table(tmp_path, area, feasible,
                                                                                            breaks):
    sized(tmp_path, "gbw10", area)
    sized(tmp_path, "locked", 1000.0)
    sized(tmp_path, "gbw2p5", 800.0)
    crossed(tmp_path, "gbw10", "locked", feasible, area)
    crossed(tmp_path, "locked", "gbw2p5", True, 1000.0)
    data = families.collect(tmp_path, gbw_axis())
    entry = pair(data, "gbw10")
    assert entry["judged"]
    assert entry["breaks"] is breaks
    assert entry["area_um2"] == {"stricter": area, "looser": 1000.0}
    assert not pair(data, "locked")["breaks"]


def test_the_order_of_the_axis_decides_which_sizing_is_carried_over(tmp_path):
    three_sized(tmp_path)
    crossed(tmp_path, "locked", "gbw10", True, 1000.0)
    crossed(tmp_path, "gbw2p5", "locked", True, 800.0)
    assert pair(families.collect(tmp_path, gbw_axis()), "gbw10")["breaks"]
    reversed_data = families.collect(tmp_path, gbw_axis(("gbw2p5", "locked", "gbw10")))
    assert not pair(reversed_data, "locked")["breaks"]
    assert pair(reversed_data, "gbw2p5")["breaks"]


def test_a_pair_with_an_infeasible_member_is_not_judged(tmp_path):
    infeasible(tmp_path, "gbw10")
    sized(tmp_path, "locked", 1000.0)
    infeasible(tmp_path, "gbw2p5")
    data = families.collect(tmp_path, gbw_axis())
    for entry in data["pairs"]:
        assert not entry["judged"] and not entry["breaks"] and entry["feasible_under_looser"] is None
    assert "looser member is infeasible" in pair(data, "locked")["note"]


# MISSING AND GARBLED FILES
def three_sized(folder):
    sized(folder, "gbw10", 900.0)
    sized(folder, "locked", 1000.0)
    sized(folder, "gbw2p5", 800.0)
    crossed(folder, "gbw10", "locked", True, 900.0)
    crossed(folder, "locked", "gbw2p5", True, 1000.0)


def test_a_run_that_exited_0_without_its_report_fails(tmp_path):
    three_sized(tmp_path)
    (tmp_path / "locked/report.json").unlink()
    with pytest.raises(families.FamilyError, match=r"locked/report.json: missing \(locked exited 0"):
        families.collect(tmp_path, gbw_axis())


def test_a_garbled_report_fails(tmp_path):
    three_sized(tmp_path)
    (tmp_path / "gbw2p5/report.json").write_text('{"binding_only": ')
    with pytest.raises(families.FamilyError, match=r"gbw2p5/report.json: garbled"):
        families.collect(tmp_path, gbw_axis())


def test_a_report_without_its_area_names_the_file(tmp_path):
    three_sized(tmp_path)
    record = json.loads((tmp_path / "gbw10/report.json").read_text())
    del record["binding_only"]["area_um2"]
    (tmp_path / "gbw10/report.json").write_text(json.dumps(record))
    with pytest.raises(families.FamilyError, match=r"gbw10/report.json: lacks or garbles 'area_um2'"):
        families.collect(tmp_path, gbw_axis())


def test_a_run_that_exited_1_without_its_record_is_an_error_not_an_infeasible_member(tmp_path):
    three_sized(tmp_path)
    (tmp_path / "gbw10/run.json").write_text(json.dumps({"exit": 1, "seconds": 1.0, "revision": ""}))
    with pytest.raises(families.FamilyError, match=r"gbw10/infeasible.json: missing .*an error"):
        families.collect(tmp_path, gbw_axis())


def test_a_crashed_run_fails(tmp_path):
    three_sized(tmp_path)
    (tmp_path / "locked/run.json").write_text(json.dumps({"exit": -9, "seconds": 1.0, "revision": ""}))
    with pytest.raises(families.FamilyError, match=r"locked: linsize size exited -9, a crash"):
        families.collect(tmp_path, gbw_axis())


def test_a_missing_cross_run_fails(tmp_path):
    three_sized(tmp_path)
    families.cross_path(tmp_path, "gbw", "locked", "gbw2p5").unlink()
    with pytest.raises(families.FamilyError, match=r"locked_gbw2p5.json: missing .*doc/families.py cross"):
        families.collect(tmp_path, gbw_axis())


def test_a_garbled_cross_run_fails(tmp_path):
    three_sized(tmp_path)
    families.cross_path(tmp_path, "gbw", "gbw10", "locked").write_text(json.dumps({"feasible": "yes"}))
    with pytest.raises(families.FamilyError, match=r"cross run of gbw10 under locked lacks or garbles"):
        families.collect(tmp_path, gbw_axis())


def test_a_cross_run_of_an_earlier_sizing_fails(tmp_path):
    three_sized(tmp_path)
    path = families.cross_path(tmp_path, "gbw", "gbw10", "locked")
    path.write_text(json.dumps(dict(json.loads(path.read_text()), params={"wf_pair": 3.0})))
    with pytest.raises(families.FamilyError, match=r"carried other params than gbw10's last run"):
        families.collect(tmp_path, gbw_axis())


def test_a_member_never_run_fails_unless_partial(tmp_path):
    sized(tmp_path, "locked", 1000.0)
    with pytest.raises(families.FamilyError, match=r"never run: gbw10, gbw2p5"):
        families.collect(tmp_path, gbw_axis())
    data = families.collect(tmp_path, gbw_axis(), partial=True)
    assert [member["name"] for member in data["members"]] == ["locked"]
    assert data["not_run"] == ["gbw10", "gbw2p5"]
    assert not any(entry["judged"] or entry["breaks"] for entry in data["pairs"])


# WRITERS
def test_the_svg_has_a_point_for_each_sized_gbw_member_and_none_for_an_infeasible_one(tmp_path):
    infeasible(tmp_path, "gbw10")
    sized(tmp_path, "locked", 1000.0)
    sized(tmp_path, "gbw2p5", 800.0)
    crossed(tmp_path, "locked", "gbw2p5", True, 1000.0)
    data = families.collect(tmp_path, gbw_axis())
    path = families.write_svg(data, tmp_path / "figure/area_gbw.svg")
    tree = ElementTree.parse(path).getroot()
    texts = [text.text for text in tree.iter(f"{SVG}text")]
    assert len(list(tree.iter(f"{SVG}circle"))) == 2
    assert "locked" in texts and "gbw2p5" in texts and "gbw10" not in texts
    assert "GBW limit (MHz)" in texts
    assert any("doc/ota_families.json" in text for text in texts)


def test_the_json_and_markdown_carry_every_member(tmp_path):
    infeasible(tmp_path, "gbw10")
    sized(tmp_path, "locked", 1000.0, chosen=1200.0)
    sized(tmp_path, "gbw2p5", 800.0)
    crossed(tmp_path, "locked", "gbw2p5", True, 1000.0)
    data = families.collect(tmp_path, gbw_axis())
    assert json.loads(families.write_report(data, tmp_path / "families.json").read_text()) == data
    text = families.markdown(data)
    assert "| locked | none, the locked table | 1,000.0 | 1,200.0 | 61.20 dB at ss 85 C 1.08 V |" in text
    assert "- No candidate of 25 met gbw10 (gbw at least 10 MHz)" in text
    assert "gbw +0.800, dc_gain +0.100." in text
    assert "| gbw | locked | gbw2p5 | 1,000.0 | 800.0 | meets it, 1,000.0 um2 | held |" in text


# COMMITTED REPORT
def test_the_committed_report_covers_every_member_and_pends_every_broken_axis():
    path = ROOT / "doc/ota_families.json"
    if not path.is_file():
        pytest.skip("doc/ota_families.json is not written yet: the families have not been sized "
                    "(python3 doc/families.py size, cross, report)")
    data = json.loads(path.read_text())
    axes = tomllib.loads((ROOT / "tests/cases/families.toml").read_text())["axis"]
    names = {member["name"] for member in data["members"]}
    for axis in axes:
        for member in axis["members"]:
            assert member["name"] in names, f"{member['name']} of axis {axis['name']} has no entry in {path.name}"
    pending = [line.split()[0] for line in (ROOT / "signoff/pending").read_text().splitlines()
               if line.strip() and not line.startswith("#")]
    for entry in data["pairs"]:
        if entry["breaks"]:
            assert f"sizer:monotone:{entry['axis']}" in pending, \
                f"{entry['stricter']} breaks the rule under {entry['looser']} and signoff/pending has no row for it"
