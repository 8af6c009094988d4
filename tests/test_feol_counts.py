import importlib.util
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("feol_counts", ROOT / "doc/feol_counts.py")
feol_counts = importlib.util.module_from_spec(spec)
spec.loader.exec_module(feol_counts)


def test_counts_every_rule_with_its_items(tmp_path):
    database = rdb.ReportDatabase("drc")
    cell = database.create_cell("ota")
    flagged = database.create_category("capm.10")
    database.create_category("licon.7")
    for _ in range(2):
        database.create_item(cell.rdb_id(), flagged.rdb_id()).add_value(db.DEdge(0, 0, 1, 0))
    database.save(str(tmp_path / "report.xml"))
    assert feol_counts.counts(tmp_path / "report.xml") == {"capm.10": 2, "licon.7": 0}


def test_missing_garbled_or_empty_report_fails(tmp_path):
    with pytest.raises(SystemExit, match="no report"):
        feol_counts.counts(tmp_path / "absent.xml")
    (tmp_path / "garbled.xml").write_text("not a report")
    with pytest.raises(SystemExit, match="unreadable"):
        feol_counts.counts(tmp_path / "garbled.xml")
    rdb.ReportDatabase("drc").save(str(tmp_path / "empty.xml"))
    with pytest.raises(SystemExit, match="no rules"):
        feol_counts.counts(tmp_path / "empty.xml")
