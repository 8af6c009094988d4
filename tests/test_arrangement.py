import dataclasses
from pathlib import Path

import pytest

from linsize import arrangement, sizing

ROOT = Path(__file__).resolve().parents[1]
OTA = sizing.load(ROOT / "tests/cases/sizing_arranged.toml")


def folded(design, name, folds, **fingers):
    devices = tuple(dataclasses.replace(device, fingers=fingers.get(device.name, device.fingers))
                    for device in design.devices)
    rows = tuple(dataclasses.replace(row, folds=folds) if row.name == name else row for row in design.rows)
    design = dataclasses.replace(design, devices=devices, rows=rows)
    return design, design.row(name)


def layout_of(design, row):
    return [[(unit.device, unit.fingers) for unit in sub if not unit.dummy] for sub in arrangement.units(row, design)]


def test_pair_folds_as_a_two_dimensional_common_centroid():
    design, row = folded(OTA, "pair", 2)
    assert layout_of(design, row) == [[("M1", 2), ("M2", 2), ("M2", 2), ("M1", 2)],
                                      [("M2", 2), ("M1", 2), ("M1", 2), ("M2", 2)]]


def test_pair_of_odd_units_folds_without_ending_a_sub_row_on_a_gate():
    # Units of five fingers can't split evenly: each sub-row keeps its ends on one device and its middle on the
    # other, so both sub-rows stay symmetric and every island ends on dummies.
    design, row = folded(OTA, "pair", 2, M1=10, M2=10)
    assert layout_of(design, row) == [[("M1", 3), ("M2", 2), ("M2", 2), ("M1", 3)],
                                      [("M2", 3), ("M1", 2), ("M1", 2), ("M2", 3)]]
    assert arrangement.open_ends(row, design) == []


@pytest.mark.parametrize("folds", [2, 3, 4])
def test_folded_sink_keeps_every_finger_and_ends_on_dummies(folds):
    design, row = folded(OTA, "sink", folds)
    subs = layout_of(design, row)
    assert len(subs) == folds
    for name in row.devices:
        assert sum(count for sub in subs for device, count in sub if device == name) == design.device(name).fingers
    assert arrangement.open_ends(row, design) == []
    lengths = [sum(count for _, count in sub) for sub in subs]
    assert max(lengths) - min(lengths) <= 2


def test_each_sub_row_has_its_own_dummies_and_sa_restarts():
    design, row = folded(OTA, "driver", 2)
    fingers = arrangement.fingers(row, design)
    dummies = [finger for finger in fingers if finger.device is None]
    assert len(dummies) == 2 * row.folds * row.dummies
    firsts = [finger for finger in fingers if finger.index == 0]
    assert len(firsts) == row.folds and all(finger.sa == arrangement.STRIP_UM for finger in firsts)


def test_one_fold_is_the_row_unchanged():
    design, row = folded(OTA, "sink", 1)
    flat = arrangement._members(row, design)
    assert layout_of(design, row) == [[(device.name, count) for device, count in flat]]
