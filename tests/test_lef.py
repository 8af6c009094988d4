from pathlib import Path

import pytest

from linsize.checks import lef

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build/ota/ota.lef"
CASE = Path(__file__).parent / "cases/lef_pins.lef"

# The OTA's pins as a place-and-route flow must read them
OTA = {"inp": ("INPUT", "ANALOG"), "inn": ("INPUT", "ANALOG"), "ibias": ("INPUT", "ANALOG"),
       "out": ("OUTPUT", "ANALOG"), "vdd": ("INOUT", "POWER"), "vss": ("INOUT", "GROUND")}
TWO = {"a": ("INPUT", "ANALOG"), "vdd": ("INOUT", "POWER"), "vss": ("INOUT", "GROUND")}


def edited(source, target, old, new):
    text = source.read_text()
    assert text.count(old) == 1, f"{source} holds '{old.strip()}' {text.count(old)} times"
    target.write_text(text.replace(old, new))
    return target


# THE BUILT OTA
def test_built_lef_declares_supplies_and_a_direction_on_every_pin():
    assert lef.faults(lef.pins(BUILT), OTA) == []


@pytest.mark.parametrize("pin, use", [("vdd", "POWER"), ("vss", "GROUND")])
def test_built_lef_without_a_supply_use_fails(tmp_path, pin, use):
    text = BUILT.read_text()
    block = text[text.index(f"  PIN {pin}\n"):text.index(f"  END {pin}\n")]
    copy = edited(BUILT, tmp_path / "ota.lef", block, block.replace(f"    USE {use} ;\n", ""))
    assert lef.faults(lef.pins(copy), OTA) == [f"pin {pin}: USE missing, not {use}"]


# THE READER ON A SMALL CASE
def test_case_reads_every_pin():
    assert lef.pins(CASE) == {"a": {"direction": "INPUT", "use": "ANALOG"},
                              "vdd": {"direction": "INOUT", "use": "POWER"},
                              "vss": {"direction": "INOUT", "use": "GROUND"}}
    assert lef.faults(lef.pins(CASE), TWO) == []


def test_swapped_supplies_fail_in_either_order(tmp_path):
    swapped = edited(CASE, tmp_path / "swapped.lef", "USE POWER", "USE SUPPLY_A")
    swapped = edited(swapped, swapped, "USE GROUND", "USE POWER")
    swapped = edited(swapped, swapped, "USE SUPPLY_A", "USE GROUND")
    assert lef.faults(lef.pins(swapped), TWO) == ["pin vdd: USE GROUND, not POWER", "pin vss: USE POWER, not GROUND"]


def test_a_pin_without_direction_fails(tmp_path):
    copy = edited(CASE, tmp_path / "bare.lef", "    DIRECTION INPUT ;\n", "")
    assert lef.faults(lef.pins(copy), TWO) == ["pin a: DIRECTION missing, not INPUT"]


def test_missing_and_extra_pins_fail(tmp_path):
    assert lef.faults(lef.pins(CASE), {**TWO, "b": ("OUTPUT", "ANALOG")}) == ["port b has no pin"]
    assert lef.faults(lef.pins(CASE), {"vdd": TWO["vdd"], "vss": TWO["vss"]}) == ["pin a is not a port"]


# BROKEN FILES
def test_missing_lef_fails(tmp_path):
    with pytest.raises(lef.LefError, match="no LEF"):
        lef.pins(tmp_path / "absent.lef")


@pytest.mark.parametrize("old, new, message", [
    ("    DIRECTION INPUT ;\n", "    DIRECTION SIDEWAYS ;\n", "unreadable or repeated DIRECTION"),
    ("    USE ANALOG ;\n", "    USE ANALOG ;\n    USE SIGNAL ;\n", "unreadable or repeated USE"),
    ("    USE ANALOG ;\n", "    USE ANALOG\n", "unreadable or repeated USE"),
    ("  END a\n", "", "pin a never ends"),
    ("  END vss\n", "  END vdd\n", "pin vss ends as vdd"),
    ("MACRO two\n", "", "0 macros"),
])
def test_garbled_lef_fails(tmp_path, old, new, message):
    with pytest.raises(lef.LefError, match=message):
        lef.pins(edited(CASE, tmp_path / "garbled.lef", old, new))


def test_lef_cut_short_fails(tmp_path):
    text = CASE.read_text()
    (tmp_path / "short.lef").write_text(text[:text.index("  END vdd")])
    with pytest.raises(lef.LefError, match="pin vdd never ends"):
        lef.pins(tmp_path / "short.lef")
