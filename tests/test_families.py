import dataclasses
import sys
import tomllib
from pathlib import Path

import pytest

from linsize import spec

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests/cases"))

import family_specifications as families  # noqa: E402

LOCKED = "signoff/ota.toml"
AXES = tomllib.loads((ROOT / "tests/cases/families.toml").read_text())["axis"]
FARADS = {"pF": 1e-12}
OWN = [(axis, member) for axis in AXES for member in axis["members"] if member["name"] != "locked"]


def without_load(corners):
    return [dataclasses.replace(corner, params=tuple(pair for pair in corner.params if pair[0] != "cload"))
            for corner in corners]


def limit_key(row):
    return "minimum" if row.minimum is not None else "maximum"


# GENERATED FILES
def test_the_committed_members_are_what_the_generator_writes(tmp_path):
    families.write(tmp_path)
    written = sorted(path.relative_to(tmp_path) for path in tmp_path.rglob("*.toml"))
    committed = sorted(path.relative_to(ROOT) for path in (ROOT / "tests/cases").glob("ota_*.toml"))
    assert written == committed
    for path in written:
        assert (tmp_path / path).read_text() == (ROOT / path).read_text(), f"{path} is stale: run {families.__file__}"


def test_the_index_names_every_member_once():
    assert sorted(member["name"] for _, member in OWN) == sorted(name for name, *_ in families.MEMBERS)
    for _, member in OWN:
        assert member["config"] == f"tests/cases/ota_{member['name']}.toml"
    for axis in AXES:
        assert [member["config"] for member in axis["members"] if member["name"] == "locked"] == [LOCKED]


def test_a_substitution_that_misses_fails():
    limits = (ROOT / families.LIMITS).read_text()
    with pytest.raises(families.FamilyError, match="row gbw has 0 lines 'min = 6'"):
        families.row_line(limits, "gbw", "min = 6", "min = 7", "limits")
    with pytest.raises(families.FamilyError, match="0 rows named bandwidth"):
        families.row_line(limits, "bandwidth", "min = 5", "min = 7", "limits")
    with pytest.raises(families.FamilyError, match="for 7 corners"):
        families.every_corner(limits, "params = {cload = 3e-12}", "params = {cload = 4e-12}", "limits")


# ONE CHANGE EACH
@pytest.mark.parametrize("axis, member", OWN, ids=[member["name"] for _, member in OWN])
def test_a_member_differs_from_the_locked_table_in_its_own_limit_alone(axis, member):
    locked_rows, locked_corners = spec.load(ROOT / LOCKED)
    rows, corners = spec.load(ROOT / member["config"])
    if axis["row"] == "cload":
        assert rows == locked_rows
        assert without_load(corners) == without_load(locked_corners)
        farads = member["limit"] * FARADS[axis["unit"]]
        assert [corner.cload for corner in corners] == pytest.approx([farads] * len(corners), rel=1e-12)
    else:
        row = next(row for row in locked_rows if row.name == axis["row"])
        changed = dataclasses.replace(row, **{limit_key(row): member["limit"]})
        assert rows == [changed if other == row else other for other in locked_rows]
        assert corners == locked_corners


def test_the_locked_member_carries_the_locked_limit():
    rows, corners = spec.load(ROOT / LOCKED)
    for axis in AXES:
        locked = next(member["limit"] for member in axis["members"] if member["name"] == "locked")
        if axis["row"] == "cload":
            farads = locked * FARADS[axis["unit"]]
            assert [corner.cload for corner in corners] == pytest.approx([farads] * len(corners), rel=1e-12)
        else:
            row = next(row for row in rows if row.name == axis["row"])
            assert getattr(row, limit_key(row)) == locked


# ORDER OF EACH AXIS
@pytest.mark.parametrize("axis", AXES, ids=[axis["name"] for axis in AXES])
def test_members_run_from_strict_to_loose(axis):
    limits = [member["limit"] for member in axis["members"]]
    rows, _ = spec.load(ROOT / LOCKED)
    row = next((row for row in rows if row.name == axis["row"]), None)
    rising = row is not None and row.maximum is not None
    steps = list(zip(limits, limits[1:]))
    assert all(after > before if rising else after < before for before, after in steps), limits


# GARBLED ROWS
def garbled(folder, old, new):
    """The gain64 member with the line old of its gbw row replaced by new, written under folder."""
    limits = "tests/cases/ota_gain64.limits.toml"
    configuration = "tests/cases/ota_gain64.toml"
    text = families.row_line((ROOT / limits).read_text(), "gbw", old, new, limits)
    (folder / limits).parent.mkdir(parents=True)
    (folder / limits).write_text(text)
    (folder / configuration).write_text((ROOT / configuration).read_text())
    return folder / configuration


def test_a_limit_that_is_not_a_number_names_its_row(tmp_path):
    with pytest.raises(spec.SpecError, match=r"row gbw lacks or garbles 'min': 'five' is no number"):
        spec.load(garbled(tmp_path, "min = 5", 'min = "five"'))


def test_a_row_without_its_figure_names_its_row(tmp_path):
    with pytest.raises(spec.SpecError, match=r"row gbw lacks or garbles 'figure'"):
        spec.load(garbled(tmp_path, 'figure = "ac.gbw_mhz"', None))
