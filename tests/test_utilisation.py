import importlib.util
import os
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("utilisation", ROOT / "doc/utilisation.py")
utilisation = importlib.util.module_from_spec(spec)
spec.loader.exec_module(utilisation)

UM = 1000   # database units in one um at a dbu of 0.001


def device(layout, name, width, height):
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(68, 20)).insert(db.Box(0, 0, width * UM, height * UM))
    return cell


def write(layout, path):
    layout.write(str(path))
    return path


def test_overlapping_devices_count_once(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ota")
    first = device(layout, "nfet", 10, 10)
    second = device(layout, "cap_mim_m3_1", 10, 10)
    top.insert(db.CellInstArray(first.cell_index(), db.Trans(0, 0)))
    top.insert(db.CellInstArray(second.cell_index(), db.Trans(5 * UM, 0)))
    top.shapes(layout.layer(66, 20)).insert(db.Box(0, 0, 30 * UM, 10 * UM))
    found = utilisation.measure(write(layout, tmp_path / "ota.gds"))
    assert found["width"] == pytest.approx(30)
    assert found["height"] == pytest.approx(10)
    assert found["box"] == pytest.approx(300)
    assert found["union"] == pytest.approx(150)
    assert found["utilisation"] == pytest.approx(0.5)


def test_every_element_of_an_array_counts(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ota")
    cell = device(layout, "res_high_po", 2, 10)
    column = db.Vector(4 * UM, 0)
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(0, 0), column, db.Vector(0, 0), 3, 1))
    found = utilisation.measure(write(layout, tmp_path / "ota.gds"))
    assert found["box"] == pytest.approx(100)
    assert found["union"] == pytest.approx(60)
    assert found["utilisation"] == pytest.approx(0.6)


def test_missing_or_garbled_layout_fails(tmp_path):
    with pytest.raises(utilisation.UtilisationError, match="no layout"):
        utilisation.measure(tmp_path / "absent.gds")
    (tmp_path / "garbled.gds").write_bytes(os.urandom(4096))
    with pytest.raises(utilisation.UtilisationError, match="unreadable"):
        utilisation.measure(tmp_path / "garbled.gds")


def test_two_top_cells_fail(tmp_path):
    layout = db.Layout()
    device(layout, "ota", 10, 10)
    device(layout, "spare", 10, 10)
    with pytest.raises(utilisation.UtilisationError, match="2 top cells"):
        utilisation.measure(write(layout, tmp_path / "ota.gds"))


def test_top_without_devices_fails(tmp_path):
    layout = db.Layout()
    device(layout, "ota", 10, 10)
    with pytest.raises(utilisation.UtilisationError, match="no device cells"):
        utilisation.measure(write(layout, tmp_path / "ota.gds"))
