import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from linsize import arrangement, cli, netlist, sizing
from linsize.checks import layout as checks

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build/ota/ota.gds"
CASES = Path(__file__).parent / "cases"
NMOS_ISLANDS = sum(row.folds for row in sizing.load(ROOT / "designs/ota/sizing.toml").rows if "nfet" in row.kind)


@pytest.fixture(scope="module")
def built():
    assert GDS.is_file(), f"{GDS} is missing: run make ota first"
    return GDS


def edited(source, target, cuts):
    """A flat copy of the layout with each (layer, box in nm) cut out."""
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    top.flatten(True)
    for name, box in cuts:
        index = layout.find_layer(*checks.LAYERS[name])
        shapes = db.Region(top.shapes(index)) - db.Region(db.Box(*box))
        top.shapes(index).clear()
        top.shapes(index).insert(shapes)
    layout.write(str(target))
    return target


def pair_island(built):
    """The top NMOS island, which is the pair's top sub-row."""
    layout, top = checks.load(built)
    found = [entry for entry in checks.islands(layout, top) if entry[2] == "n"]
    return max(found, key=lambda entry: entry[0].bbox().bottom)


def island(built, polarity, index):
    layout, top = checks.load(built)
    found = [entry for entry in checks.islands(layout, top) if entry[2] == polarity]
    found.sort(key=lambda entry: (entry[0].bbox().left, entry[0].bbox().bottom))
    return found[index]


# BUILT LAYOUT
def test_built_layout_passes_both_checks(built):
    assert checks.check_rings(built) == []
    assert checks.check_dummies(built) == []


def test_flat_copy_passes_too(built, tmp_path):
    copy = edited(built, tmp_path / "flat.gds", [])
    assert checks.check_rings(copy) == []
    assert checks.check_dummies(copy) == []


# RINGS
def test_ring_with_a_gap_of_one_grid_step_fails(built, tmp_path):
    # The P+ ring's left side runs up x = 0.3 um; 5 nm of it cut out leaves the ring open.
    layout, top = checks.load(built)
    ring = min(checks.region(layout, top, "tap").merged().each(), key=lambda polygon: polygon.bbox().bottom)
    box = ring.bbox()
    middle = (box.bottom + box.top) // 2
    gap = edited(built, tmp_path / "gap.gds", [("tap", (box.left - 1000, middle, box.left + 1000, middle + 5))])
    problems = checks.check_rings(gap)
    assert len(problems) == NMOS_ISLANDS and all("no closed P+ tap ring" in problem for problem in problems)
    assert checks.check_dummies(gap) == []


def test_ring_of_the_wrong_kind_fails(built, tmp_path):
    # With the P+ implant gone, the NMOS rows sit in a ring that is not a P+ tap.
    layout, top = checks.load(built)
    gap = edited(built, tmp_path / "implant.gds", [("psdm", (-10 ** 7, -10 ** 7, 10 ** 7, 10 ** 7))])
    problems = checks.check_rings(gap)
    assert len(problems) == NMOS_ISLANDS and all("nMOS island" in problem for problem in problems)


# DUMMIES
def test_row_missing_its_single_right_dummy_fails(built, tmp_path):
    polygon, gates, _ = island(built, "p", 0)
    box = gates[-1].bbox()
    cut = edited(built, tmp_path / "load.gds", [("poly", (box.left, box.bottom, box.right, box.top))])
    problems = checks.check_dummies(cut)
    assert len(problems) == 1
    assert "ends on its right with a gate on n2, not a dummy on vdd" in problems[0]


def test_pair_missing_its_left_dummies_fails(built, tmp_path):
    _, gates, _ = pair_island(built)
    left = gates[0].bbox() + gates[1].bbox()
    cut = edited(built, tmp_path / "pair.gds", [("poly", (left.left, left.bottom, left.right, left.top))])
    problems = checks.check_dummies(cut)
    assert len(problems) == 1 and "ends on its left with a gate on inn" in problems[0]


def test_dummy_that_lost_its_rail_fails(built, tmp_path):
    # The pair's dummy gates reach vss by a metal2 track and a via at the ring; without the via they float.
    _, gates, _ = pair_island(built)
    top_gate = max(gate.bbox().top for gate in gates)
    layout, top = checks.load(built)
    vias = checks.region(layout, top, "via")
    ring_x = min(via.bbox().left for via in vias.each())
    lone = [via.bbox() for via in vias.each() if via.bbox().left == ring_x and via.bbox().bottom > top_gate]
    assert lone, "no via at the ring above the pair"
    box = min(lone, key=lambda via: via.bottom)
    cut = edited(built, tmp_path / "float.gds", [("via", (box.left, box.bottom, box.right, box.top))])
    problems = checks.check_dummies(cut)
    assert len(problems) == 2 and all("not a dummy on vss" in problem for problem in problems)


# BROKEN INPUT
def test_missing_or_garbled_layout_fails(tmp_path):
    with pytest.raises(checks.CheckError, match="no layout"):
        checks.check_rings(tmp_path / "absent.gds")
    (tmp_path / "garbled.gds").write_bytes(b"not a layout at all")
    with pytest.raises(checks.CheckError, match="unreadable"):
        checks.check_dummies(tmp_path / "garbled.gds")


def test_layout_without_gates_fails(built, tmp_path):
    bare = edited(built, tmp_path / "bare.gds", [("poly", (-10 ** 7, -10 ** 7, 10 ** 7, 10 ** 7))])
    with pytest.raises(checks.CheckError, match="no diffusion island holds a gate"):
        checks.check_rings(bare)


def test_command_line_fails_on_a_miss(built, tmp_path, capsys):
    assert cli.main(["check", str(built)]) == 0
    out = capsys.readouterr().out
    assert "checks:rings pass" in out and "checks:capm pass" in out
    _, gates, _ = island(built, "p", 0)
    box = gates[-1].bbox()
    cut = edited(built, tmp_path / "load.gds", [("poly", (box.left, box.bottom, box.right, box.top))])
    assert cli.main(["check", str(cut)]) == 1
    assert "checks:dummies fail" in capsys.readouterr().out


# DIFFUSION BEYOND EACH GATE
def test_netlist_sa_and_sb_are_the_drawn_distances(built):
    layout, top = checks.load(built)
    drawn = []
    for polygon, gates, _ in checks.islands(layout, top):
        box = polygon.bbox()
        drawn.append([(round((gate.bbox().left - box.left) * layout.dbu, 3), round((box.right - gate.bbox().right) * layout.dbu, 3))
                      for gate in gates])
    design = sizing.load(ROOT / "designs/ota/sizing.toml")
    written = []
    for row in design.rows:
        lines = [line.split() for line in netlist.lines(design) if line.startswith("X") and "fet" in line]
        names = {f"X{finger.name}" for finger in arrangement.fingers(row, design)}
        values = [dict(word.split("=") for word in words if "=" in word) for words in lines if words[0] in names]
        written.extend((float(value["sa"]), float(value["sb"])) for value in values)
    assert sorted(pair for island in drawn for pair in island) == sorted(written)


# CAPM OVER FIELD
def case_layout(name, folder):
    """A GDS of the case's rectangles, given in um."""
    table = tomllib.loads((CASES / f"{name}.toml").read_text())
    layout = db.Layout()
    top = layout.create_cell("case")
    for shape in table["shape"]:
        top.shapes(layout.layer(*checks.LAYERS[shape["layer"]])).insert(db.DBox(*shape["box"]))
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


@pytest.mark.parametrize("layer", checks.UNDER_CAPM)
def test_capm_straddling_a_layer_by_5_nm_fails(layer, tmp_path):
    problems = checks.check_capm(case_layout(f"capm_{layer}", tmp_path))
    assert len(problems) == 1 and f"straddles {layer}:" in problems[0]


def test_capm_beside_touching_or_covered_passes(tmp_path):
    assert checks.check_capm(case_layout("capm_clean", tmp_path)) == []


def test_built_mim_stands_over_field(built):
    layout, top = checks.load(built)
    assert len(checks.plates(layout, top)) == sizing.load(ROOT / "designs/ota/sizing.toml").capacitors[0].cells
    assert checks.check_capm(built) == []


def test_tap_pushed_under_the_built_mim_fails(built, tmp_path, capsys):
    layout, top = checks.load(built)
    plate = checks.plates(layout, top)[0].bbox()
    middle = (plate.bottom + plate.top) // 2
    copy = db.Layout()
    copy.read(str(built))
    cell = copy.top_cell()
    cell.shapes(copy.layer(*checks.LAYERS["tap"])).insert(db.Box(plate.left - 1000, middle, plate.left + 500, middle + 400))
    path = tmp_path / "tap.gds"
    copy.write(str(path))
    problems = checks.check_capm(path)
    assert len(problems) == 1 and "straddles tap: 3 edges" in problems[0]
    assert cli.main(["check", str(path)]) == 1
    assert "checks:capm fail" in capsys.readouterr().out


def test_capm_check_of_a_missing_layout_fails(tmp_path):
    with pytest.raises(checks.CheckError, match="no layout"):
        checks.check_capm(tmp_path / "absent.gds")
