import dataclasses
import re
import tomllib
from pathlib import Path

import pytest

from linsize import arrangement, kit, netlist, sizing

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
OTA = ROOT / "designs/ota/sizing.toml"


# LIMITS OF THE KIT
def test_length_just_under_limit_fails():
    with pytest.raises(sizing.SizingError, match=r"l = 0.345 um is under the 0.35 um"):
        sizing.load(CASES / "sizing_short_l.toml")


def test_width_just_under_limit_fails():
    with pytest.raises(sizing.SizingError, match=r"wf = 0.415 um is under the 0.42 um"):
        sizing.load(CASES / "sizing_narrow_w.toml")


def test_smallest_device_loads():
    design = sizing.load(CASES / "sizing_smallest.toml")
    assert design.device("M1").wf == 0.42 and design.device("M1").l == 0.35


# BROKEN FILES
def test_missing_file_fails():
    with pytest.raises(sizing.SizingError, match="no sizing file"):
        sizing.load(CASES / "absent.toml")


def test_garbled_file_fails():
    with pytest.raises(sizing.SizingError, match="not TOML"):
        sizing.load(CASES / "sizing_garbled.toml")


def test_missing_or_garbled_condition_fails():
    table = tomllib.loads((CASES / "sizing_smallest.toml").read_text())
    del table["block"]["ibias_ua"]
    with pytest.raises(sizing.SizingError, match="has no ibias_ua"):
        sizing.parse(table)
    table["block"]["ibias_ua"] = "5u"
    with pytest.raises(sizing.SizingError, match="ibias_ua must be a"):
        sizing.parse(table)


# LOAD
def test_a_sizing_that_carries_the_load_is_refused():
    with pytest.raises(sizing.SizingError, match="the load comes from the specification's corners"):
        sizing.load(CASES / "sizing_with_load.toml")


def test_the_written_sizing_carries_the_block_conditions_and_no_load():
    design = sizing.load(OTA)
    text = sizing.dumps(design)
    assert "cload" not in text and "vcm = 0.6" in text and "ibias_ua = 5.0" in text
    assert sizing.parse(tomllib.loads(text)).conditions == design.conditions == {"vcm": 0.6, "ibias_ua": 5.0}
    carried = dataclasses.replace(design, conditions=dict(design.conditions, cload_pf=2.0))
    assert "cload" not in sizing.dumps(carried)


def test_a_loaded_sizing_cannot_be_changed_in_place():
    design = sizing.load(OTA)
    with pytest.raises(dataclasses.FrozenInstanceError):
        design.devices = ()
    with pytest.raises(dataclasses.FrozenInstanceError):
        design.device("M1").fingers = 2
    with pytest.raises(dataclasses.FrozenInstanceError):
        design.capacitors[0].w = 10.0
    for mapping in (design.conditions, design.device("M1").nets):
        for change in (lambda found: found.__setitem__("vcm", 0.5), lambda found: found.update(vcm=0.5),
                       lambda found: found.pop(next(iter(found))), lambda found: found.clear()):
            with pytest.raises(TypeError, match="can't be changed in place"):
                change(mapping)
    assert sizing.load(OTA) == design
    # A changed copy is a new sizing, and its mappings are frozen too.
    copied = dataclasses.replace(design, conditions=dict(design.conditions, vcm=0.55))
    assert copied.conditions["vcm"] == 0.55 and design.conditions["vcm"] == 0.6
    with pytest.raises(TypeError):
        copied.conditions["vcm"] = 0.5


def test_pattern_that_splits_a_finger_fails():
    table = {
        "block": {"name": "x", "ports": ["a"], "vcm": 0.6, "ibias_ua": 5},
        "device": [{"name": name, "kind": "nfet_01v8_lvt", "nets": {"d": "a", "g": "a", "s": "a", "b": "a"},
                    "fingers": fingers, "wf": 1.0, "l": 1.0, "row": "pair"} for name, fingers in (("M1", 3), ("M2", 4))],
        "row": [{"name": "pair", "devices": ["M1", "M2"], "dummies": 1, "pattern": "ABBA"}],
    }
    with pytest.raises(sizing.SizingError, match="M1 has 3 fingers"):
        sizing.parse(table)


# ARRANGEMENT
def arranged(design):
    """The design with CM in two cells of about the same capacitance and the driver row in two folds."""
    rows = tuple(dataclasses.replace(row, folds=2) if row.name == "driver" else row for row in design.rows)
    capacitor = dataclasses.replace(design.capacitors[0], cells=2, w=8.5, l=17.5)
    return dataclasses.replace(design, rows=rows, capacitors=(capacitor,))


@pytest.mark.parametrize("case, message", [
    ("sizing_fold_alone", "row load: 3 folds of 2 fingers leave a sub-row with its dummies alone"),
    ("sizing_fold_zero", "row driver: folds must be a whole number of 1 or more, not 0"),
    ("sizing_mim_cell_side", "capacitor CM: w = 31 um is outside 2 to 30 um"),
    ("sizing_mim_cells_garbled", "capacitor CM: cells must be a whole number of 1 or more, not 'two'"),
    ("sizing_rz_orientation", "resistor RZ: orientation must be horizontal or vertical, not 'diagonal'")])
def test_a_garbled_arrangement_is_refused(case, message):
    with pytest.raises(sizing.SizingError, match=re.escape(message)):
        sizing.load(CASES / f"{case}.toml")


def test_as_many_folds_as_fingers_load_and_one_more_is_refused():
    table = tomllib.loads((CASES / "sizing_fold_alone.toml").read_text())
    table["row"][1]["folds"] = 2
    assert sizing.parse(table).row("load").folds == 2
    table["row"][1]["folds"] = 3
    with pytest.raises(sizing.SizingError, match="3 folds of 2 fingers"):
        sizing.parse(table)


def test_a_cell_side_of_30_um_loads_and_one_past_it_is_refused():
    table = tomllib.loads((CASES / "sizing_mim_cell_side.toml").read_text())
    table["capacitor"][0]["w"] = 30.0
    capacitor = sizing.parse(table).capacitors[0]
    assert capacitor.cells == 2 and capacitor.farads == pytest.approx(2 * kit.mim_farads(30.0, 8.5))
    table["capacitor"][0]["w"] = 30.01
    with pytest.raises(sizing.SizingError, match="w = 30.01 um is outside 2 to 30 um"):
        sizing.parse(table)


def test_an_arrangement_is_written_and_read_back():
    design = arranged(sizing.load(OTA))
    design = dataclasses.replace(design, resistors=(dataclasses.replace(design.resistors[0], orientation="vertical"),))
    again = sizing.parse(tomllib.loads(sizing.dumps(design)))
    assert again.rows == design.rows and again.capacitors == design.capacitors and again.resistors == design.resistors


# SCHEMATIC NETLIST
def instances(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X") and "fet" in line:
            device = re.sub(r"_\d+$", "", words[0][1:])
            size = dict(word.split("=") for word in words[6:])
            found.setdefault(device, []).append((float(size["w"]), float(size["l"]), size["nf"]))
    return found


def test_committed_netlist_is_the_written_one():
    design = sizing.load(OTA)
    expected = "\n".join(netlist.lines(design, "designs/ota/sizing.toml")) + "\n"
    assert (ROOT / "designs/ota/ota.spice").read_text() == expected


def test_every_finger_is_an_instance_of_width_wf():
    design = sizing.load(OTA)
    found = instances((ROOT / "designs/ota/ota.spice").read_text())
    for device in design.devices:
        assert found[device.name] == [(device.wf, device.l, "1")] * device.fingers


def test_no_multiplier_on_any_instance():
    text = (ROOT / "designs/ota/ota.spice").read_text()
    assert not re.search(r"(?im)^x.*\b(m|mult)\s*=", text)


def test_dummies_take_the_net_of_the_strip_they_touch():
    design = sizing.load(OTA)
    for row in design.rows:
        rail = "vss" if "nfet" in row.kind else "vdd"
        lines = [line.split() for line in netlist.lines(design) if line.startswith(("XM", f"XD{row.name}_"))]
        found = [words for words in lines if words[0].startswith(f"XD{row.name}_")]
        assert len(found) == 2 * row.dummies * row.folds
        members = [words for words in lines if words[0][1:].rsplit("_", 1)[0] in row.devices]
        ends = {net for words in members for net in (words[1], words[3])}
        for words in found:
            drain, gate, source, body = words[1:5]
            assert gate == body == rail
            assert drain == source and drain in ends | {rail}


def test_pair_dummies_share_the_pair_diffusion():
    design = sizing.load(OTA)
    pair = design.row("pair")
    fingers = arrangement.fingers(pair, design)
    assert [finger.device for finger in fingers[:pair.dummies]] == [None] * pair.dummies
    assert fingers[pair.dummies].device == "M1" and fingers[-pair.dummies - 1].device == "M1"
    # The dummies carry the net of the strip that the first M1 finger starts on, whichever end of M1 that is.
    units = arrangement.units(pair, design)[0]
    shared = units[1].strips[0]
    assert units[0].strips[-1] == shared != "vss" and units[1].shared
    first = fingers[pair.dummies].nets
    assert fingers[0].nets["d"] == fingers[0].nets["s"] == shared and shared in (first["d"], first["s"])
    assert fingers[0].sa == pytest.approx(0.29)
    length = design.device("M1").l
    assert fingers[pair.dummies].sa == pytest.approx(0.29 + pair.dummies * (length + 0.29))


def test_each_mim_cell_and_each_finger_of_a_folded_row_is_one_instance():
    design = arranged(sizing.load(ROOT / "tests/cases/sizing_arranged.toml"))
    text = "\n".join(netlist.lines(design)) + "\n"
    cells = [line.split() for line in text.splitlines() if line.startswith("XCM")]
    assert [words[0] for words in cells] == ["XCM_1", "XCM_2"]
    assert all(words[1:4] == ["nz", "out", "sky130_fd_pr__cap_mim_m3_1"] and words[4:] == ["w=8.5", "l=17.5"]
               for words in cells)
    assert not re.search(r"(?im)^x.*\b(m|mult)\s*=", text)
    driver = design.row("driver")
    assert instances(text)["M8"] == [(2.95, 1.05, "1")] * 15
    assert len(re.findall(r"(?m)^XDdriver_\d+ ", text)) == 2 * driver.folds * driver.dummies
