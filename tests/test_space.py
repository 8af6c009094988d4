import dataclasses
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from linsize import area, arrangement, kit, sizing, space

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
TEMPLATE = sizing.load(ROOT / "tests/cases/sizing_arranged.toml")
SPACE = space.load(ROOT / "designs/ota/space.toml")
# The committed sizing before its arrangement: one 17 x 17.5 um MiM cell, unfolded rows and RZ horizontal
PLAIN = dataclasses.replace(space.plain(TEMPLATE), capacitors=(
    dataclasses.replace(TEMPLATE.capacitors[0], cells=1, w=17.0, l=17.5),))


# SIZING SPACE
def test_parameters_give_back_an_arranged_sizing():
    # CM's two cells of 8.07 x 18.26 um go back to the one cell that they were arranged from.
    design = TEMPLATE
    params = SPACE.params_of(design)
    again = SPACE.design_of(design, params)
    assert SPACE.snap(params) == params
    assert again.capacitors[0].farads == pytest.approx(design.capacitors[0].farads, rel=space.CELL_TOLERANCE)
    assert again.capacitors == PLAIN.capacitors
    assert again.devices == design.devices and again.resistors == space.plain(design).resistors


def test_snap_keeps_the_grid_and_the_bounds():
    params = SPACE.snap({variable.name: (variable.high + 5 if variable.kind == "int" else variable.low + 0.0312)
                         for variable in SPACE.variables})
    assert params["units_M8"] == SPACE.variable("units_M8").high == 40
    assert params["wf_pair"] == pytest.approx(1.05) and params["cm_w"] == pytest.approx(6.0) == params["cm_l"]


def test_a_sizing_whose_islands_end_on_gates_is_refused_before_ngspice():
    # Odd finger counts in the sink row's CABC pattern break its diffusion between units, and the islands then end
    # on gates, where checks:dummies wants dummies (seen on a layout of such a sizing).
    template = sizing.load(ROOT / "designs/ota/sizing.toml")
    params = dict(SPACE.params_of(template), units_M5=1, units_M6=2, units_M7=13)
    design = SPACE.design_of(template, params)
    assert any(arrangement.open_ends(row, design) for row in design.rows)
    even = SPACE.design_of(template, dict(params, units_M5=2, units_M6=2, units_M7=12))
    assert not any(arrangement.open_ends(row, even) for row in even.rows)


# ARRANGEMENT
def arranged(w, l, cells=2):
    """The plain sizing with CM in cells of w by l, the driver row in two folds and RZ vertical."""
    rows = tuple(dataclasses.replace(row, folds=2) if row.name == "driver" else row for row in PLAIN.rows)
    capacitors = (dataclasses.replace(PLAIN.capacitors[0], cells=cells, w=w, l=l),)
    resistors = (dataclasses.replace(PLAIN.resistors[0], orientation="vertical"),)
    return dataclasses.replace(PLAIN, rows=rows, capacitors=capacitors, resistors=resistors)


@pytest.mark.parametrize("w, l", [(8.5, 17.5), (17.5, 8.5)])
def test_cells_go_over_to_one_cell_on_the_grid_of_nearly_the_same_capacitance(w, l):
    design = arranged(w, l)
    params = SPACE.params_of(design)
    again = SPACE.design_of(design, params)
    capacitor = again.capacitors[0]
    assert capacitor.cells == 1 and capacitor.farads == pytest.approx(design.capacitors[0].farads, rel=0.005)
    assert (capacitor.w, capacitor.l) == (params["cm_w"], params["cm_l"]) and SPACE.snap(params) == params
    assert capacitor.w == capacitor.l or (capacitor.w > capacitor.l) == (w > l)
    assert all(row.folds == 1 for row in again.rows) and again.resistors[0].orientation == "horizontal"
    assert again.devices == design.devices


def test_cells_that_no_single_cell_of_the_space_reaches_are_refused():
    # The space's largest cell, 30 x 30 um, holds 1.818 pF: two cells of 30 x 15 um are 0.5% more, of 30 x 15.5
    # um 3.8% more.
    assert SPACE.params_of(arranged(30.0, 15.0))["cm_w"] == SPACE.params_of(arranged(30.0, 15.0))["cm_l"] == 30.0
    with pytest.raises(space.SpaceError, match=r"no single cell within cm_w and cm_l comes within 2% of CM's 2 cells "
                                               r"of 30 x 15.5 um"):
        SPACE.params_of(arranged(30.0, 15.5))
    for w in (30.0, 4.0):
        with pytest.raises(space.SpaceError, match="no single cell"):
            SPACE.params_of(arranged(w, w))


def test_the_draws_and_the_description_follow_the_arrangement():
    design = arranged(8.5, 17.5)
    assert space.describe(design).endswith("driver 15 x 2.95/1.05 in 2 folds, CM 2x(8.5x17.5), RZ l=16 vertical")
    assert space.describe(PLAIN).endswith("driver 15 x 2.95/1.05, CM 17x17.5, RZ l=16")
    drawn = SPACE.draw(design, np.random.default_rng(7))
    assert drawn.devices == SPACE.draw(TEMPLATE, np.random.default_rng(7)).devices
    assert drawn.capacitors[0].cells == 1 and drawn.rows == PLAIN.rows


# DRAWS
def test_draws_repeat_for_a_seed_and_stay_in_the_kit():
    first = [SPACE.draw(TEMPLATE, np.random.default_rng(7)) for _ in range(1)]
    again = [SPACE.draw(TEMPLATE, np.random.default_rng(7)) for _ in range(1)]
    assert first[0].devices == again[0].devices
    generator = np.random.default_rng(3)
    for _ in range(20):
        design = SPACE.draw(TEMPLATE, generator)
        reread = sizing.parse(tomllib.loads(sizing.dumps(design)))
        assert reread.devices == design.devices and reread.resistors == design.resistors
        for device in design.devices:
            assert device.wf >= kit.MOS[device.kind]["min_w"] and device.l >= kit.MOS[device.kind]["min_l"]
            assert round(device.wf * 100) == pytest.approx(device.wf * 100) and round(device.l * 100) == pytest.approx(device.l * 100)


def described(path, column):
    """The sizing column of a report's table, by its first column."""
    found = {}
    for line in (ROOT / path).read_text().splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) > column and cells[column].startswith("pair "):
            found[cells[1] if path.endswith("engine_proof.md") else cells[0]] = cells[column]
    return found


def test_the_proof_draws_the_sizings_of_its_report():
    # The report names each kept sizing's draw; draws of seed 1 must give the same sizings.
    table = described("doc/engine_proof.md", 2)
    assert len(table) == 10
    generator = np.random.default_rng(1)
    designs = [SPACE.draw(TEMPLATE, generator) for _ in range(1 + max(map(int, table)))]
    for index, text in table.items():
        assert space.describe(designs[int(index)]) == text, index


def test_the_area_fit_draws_the_sizings_of_its_report():
    table = described("doc/area_model.md", 1)
    designs, _ = area.draws(len(table), 3, ROOT / "designs/ota/sizing.toml")
    assert [space.describe(design) for design in designs] == [table[str(index)] for index in range(len(table))]


# READER
def test_a_space_reads_back_the_committed_sizing_and_fits_it():
    committed = sizing.load(ROOT / "designs/ota/sizing.toml")
    SPACE.check(committed)
    SPACE.check(TEMPLATE)
    assert space.of_template(committed) == SPACE
    assert SPACE.names[0] == "units_M1" and SPACE.variable("cm_w").step == 0.5 and SPACE.variable("wf_pair").step == 0.05
    assert SPACE.ties == {"M2": "M1", "M4": "M3"}


@pytest.mark.parametrize("text, message", [
    ("", "no \\[variables\\]"),
    ("[variables\n", "not TOML"),
    ('[variables]\nx = {kind = "int", low = 1, high = 8.5}', "whole bounds"),
    ('[variables]\nx = {kind = "real", low = 1, high = 8}', "kind must be one of"),
    ('[variables]\nx = {kind = "float", low = 2.0, high = 1.0}', "low < high"),
    ('[variables]\nx = {kind = "float", low = 1.0, high = 2.0, step = 0.0}', "low < high and a step above zero"),
    ('[variables]\nx = {kind = "float", low = 1.0, high = 2.02}', "not a whole number of steps"),
    ('[variables]\nx = {kind = "float", low = 1.0}', "needs a low, a high and a step"),
    ('[variables]\nx = {kind = "float", low = 1.0, high = 2.0, grid = 1}', "unknown keys grid"),
    ('[variables]\nx = {kind = "int", low = 1, high = 8, step = 2}', "steps by 1"),
    ('[variables]\nx = {kind = "int", low = 1, high = 8}\n[ties]\nM2 = 1', "must map a device"),
    ('[variables]\nx = {kind = "int", low = 1, high = 8}\n[draw.pair]\nwf = [6.0, 1.0]', "low <= high"),
    ('[variables]\nx = {kind = "int", low = 1, high = 8}\n[draw.pair]\nwf = "wide"', "must be \\[low, high\\]"),
], ids=["empty", "not_toml", "int_bounds", "kind", "order", "step_zero", "off_grid", "no_high", "unknown_key",
        "int_step", "tie", "draw_order", "draw_text"])
def test_a_garbled_space_is_refused(tmp_path, text, message):
    path = tmp_path / "space.toml"
    path.write_text(text)
    with pytest.raises(space.SpaceError, match=message):
        space.load(path)


def test_a_missing_space_is_refused(tmp_path):
    with pytest.raises(space.SpaceError, match="no sizing space"):
        space.load(tmp_path / "space.toml")
    with pytest.raises(space.SpaceError, match="must be named"):
        space.of_template(sizing.parse(tomllib.loads(sizing.dumps(TEMPLATE))))


def edited(pattern, replacement):
    text = re.sub(pattern, replacement, (ROOT / "designs/ota/space.toml").read_text(), flags=re.M)
    assert text != (ROOT / "designs/ota/space.toml").read_text()
    return space.parse(tomllib.loads(text))


def test_a_space_that_does_not_fit_its_template_is_refused():
    with pytest.raises(space.SpaceError, match="ota needs rz_l as well"):
        edited(r"^rz_l = .*$", "").check(TEMPLATE)
    with pytest.raises(space.SpaceError, match="ota needs units_M2 as well"):
        edited(r"^M2 = .*$", "").check(TEMPLATE)
    with pytest.raises(space.SpaceError, match="units_M9 sets nothing of ota"):
        edited(r"^(units_M1 = .*)$", r'\1\nunits_M9 = {kind = "int", low = 1, high = 4}').check(TEMPLATE)
    with pytest.raises(space.SpaceError, match="names no device"):
        edited(r'^M4 = "M3"$', 'M4 = "M3"\nM9 = "M3"').check(TEMPLATE)
    untied = dataclasses.replace(TEMPLATE, devices=tuple(
        dataclasses.replace(device, fingers=device.fingers + 2) if device.name == "M4" else device
        for device in TEMPLATE.devices))
    with pytest.raises(space.SpaceError, match="M4 and M3 are tied"):
        SPACE.check(untied)


def test_the_sizing_modules_take_nothing_from_the_proof():
    for name in ("area", "space", "problem", "search"):
        text = (ROOT / f"src/linsize/{name}.py").read_text()
        assert not re.search(r"^\s*(from \S+ )?import .*\bproof\b", text, re.M), name
        assert "proof." not in text, name


def test_a_reshaped_single_cell_gives_back_a_cell_on_the_grid():
    # The writer reshapes even a single cell to fill its room, off the space's 0.5 um grid.
    committed = sizing.load(ROOT / "designs/ota/sizing.toml")
    reshaped = dataclasses.replace(committed.capacitors[0], cells=1, w=22.22, l=11.85)
    params = SPACE.params_of(dataclasses.replace(committed, capacitors=(reshaped,)))
    for side in ("cm_w", "cm_l"):
        assert params[side] * 2 == round(params[side] * 2)
    assert kit.mim_farads(params["cm_w"], params["cm_l"]) == pytest.approx(reshaped.farads, rel=space.CELL_TOLERANCE)
