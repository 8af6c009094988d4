import dataclasses
import json
from pathlib import Path

import numpy as np
import pytest

from linsize import area, cli, sizing, space

ROOT = Path(__file__).resolve().parents[1]
OTA = sizing.load(ROOT / "designs/ota/sizing.toml")
GDS = ROOT / "build/ota/ota.gds"
MODEL = ROOT / "designs/ota/area_model.json"


def test_planned_box_against_magic_for_the_committed_ota():
    assert GDS.is_file(), f"{GDS} is missing: run make ota first"
    assert area.plan_box(OTA) == pytest.approx(area.bounding_box(GDS), rel=0.01)


def test_check_just_inside_and_just_outside_on_both_sides():
    model = area.Model.load(MODEL)
    predicted = model.predict(OTA)
    for error, inside in ((0.0299, True), (0.0301, False), (-0.0299, True), (-0.0301, False)):
        assert area.check(model, OTA, predicted / (1 + error))["pass"] == inside


def test_garbled_box_fails():
    model = area.Model.load(MODEL)
    for box in (0.0, -1.0, float("nan"), None):
        with pytest.raises(area.AreaError, match="positive area"):
            area.check(model, OTA, box)


def test_missing_or_garbled_model_fails(tmp_path):
    with pytest.raises(area.AreaError, match="no area model"):
        area.Model.load(tmp_path / "absent.json")
    (tmp_path / "bad.json").write_text("{not json")
    with pytest.raises(area.AreaError, match="unreadable"):
        area.Model.load(tmp_path / "bad.json")
    (tmp_path / "short.json").write_text(json.dumps({"coefficients": [1.0]}))
    with pytest.raises(area.AreaError, match="not this model's"):
        area.Model.load(tmp_path / "short.json")


def test_the_summed_forms_mim_term_counts_every_cell():
    one = dataclasses.replace(OTA, capacitors=(dataclasses.replace(OTA.capacitors[0], cells=1, w=17.0, l=17.5),))
    two = dataclasses.replace(OTA, capacitors=(dataclasses.replace(OTA.capacitors[0], cells=2, w=8.5, l=17.5),))
    mim = area.FEATURES.index("mim")
    assert area.features(one)[mim] == pytest.approx(17.0 * 17.5)
    assert area.features(two)[mim] == pytest.approx(2 * 8.5 * 17.5)


def test_fit_needs_six_layouts():
    with pytest.raises(area.AreaError, match="too few"):
        area.fit([OTA] * 5, [1961.0] * 5)


def test_fit_recovers_a_known_line():
    # Boxes made as 1.1 x planned + 30 um2 from three sizings, two of them twice: the fit returns 1.1 and 30.
    designs = [OTA, space.of_template(OTA).draw(OTA, np.random.default_rng(5))]
    designs += [designs[0], designs[1], OTA, designs[1]]
    boxes = [1.1 * area.plan_box(design) + 30 for design in designs]
    with pytest.raises(area.AreaError):
        area.fit(designs[:5], boxes[:5])
    model = area.fit(designs, boxes)
    assert model.coefficients[0] == pytest.approx(1.1, rel=1e-6)
    assert model.coefficients[1] == pytest.approx(30, abs=1e-3)


def test_command_line_check(capsys):
    assert cli.main(["area-check", str(ROOT / "designs/ota/sizing.toml"), str(GDS)]) == 0
    assert "checks:area_model pass" in capsys.readouterr().out
