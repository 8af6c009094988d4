import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from linsize import sizing
from test_layout import netlist_devices, script_devices

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests/faults"
CASES = ROOT / "tests/cases"
SIZINGS = {"committed": ROOT / "designs/ota/sizing.toml", "odd_stage2": CASES / "sizing_odd_stage2.toml"}
READER_FAULTS = ("cm_third", "rz_shorted", "stage2_half")

WRITE_VIEWS = """
import sys
from pathlib import Path
from linsize import netlist, sizing
from linsize.layout import ota
copy, design, folder = (Path(argument) for argument in sys.argv[1:])
if not Path(sizing.__file__).resolve().is_relative_to(copy.resolve()):
    sys.exit(f"linsize came from {sizing.__file__}, not from the patched copy")
netlist.write(design, folder / "ota.spice")
ota.write(design, folder / "ota.tcl")
"""


def patched_views(fault, design, folder):
    """The netlist and the layout script that a copy of the tool with the fault planted writes for a sizing."""
    copy = folder / "copy"
    shutil.copytree(ROOT / "src", copy / "src", ignore=shutil.ignore_patterns("__pycache__", "*.egg-info"))
    planted = subprocess.run(["patch", "-p1", "--forward", "-i", str(FAULTS / f"{fault}.patch")], cwd=copy,
                             capture_output=True, text=True)
    assert planted.returncode == 0, planted.stdout + planted.stderr
    done = subprocess.run([sys.executable, "-c", WRITE_VIEWS, str(copy / "src"), str(design), str(folder)],
                          capture_output=True, text=True, env={"PYTHONPATH": str(copy / "src"), "PATH": ""})
    assert done.returncode == 0, done.stderr[-2000:]
    lines = (folder / "ota.spice").read_text().splitlines()
    return netlist_devices(lines), script_devices((folder / "ota.tcl").read_text()), lines


def units(design, name):
    device = design.device(name)
    row = design.row(device.row)
    if not row.pattern:
        return 1
    letters = sorted(set(row.pattern))
    members = sorted(row.devices)
    return row.pattern.count(letters[members.index(name)])


# PATCH TEXT
@pytest.mark.parametrize("fault", READER_FAULTS)
def test_each_reader_fault_opens_as_a_test_bug_and_patches_only_the_reader(fault):
    text = (FAULTS / f"{fault}.patch").read_text()
    assert text.lower().startswith("deliberate test bug")
    touched = [line.split()[1] for line in text.splitlines() if line.startswith(("--- ", "+++ "))]
    assert touched == ["a/src/linsize/sizing.py", "b/src/linsize/sizing.py"]


def test_the_case_differs_from_the_committed_sizing_and_has_an_odd_count_of_m7_units():
    committed, case = (sizing.load(path) for path in SIZINGS.values())
    assert case.devices != committed.devices and case.capacitors != committed.capacitors
    assert (case.device("M7").fingers // units(case, "M7")) % 2 == 1
    assert case.device("M8").fingers % 2 == 1


# EACH FAULT IN EVERY VIEW
@pytest.mark.parametrize("which", SIZINGS)
def test_stage2_half_halves_the_pattern_units_of_m7_and_m8_in_the_netlist_and_the_layout(which, tmp_path):
    design = sizing.load(SIZINGS[which])
    schematic, drawn, _ = patched_views("stage2_half", SIZINGS[which], tmp_path)
    assert drawn == schematic
    for device in design.devices:
        count = units(design, device.name)
        expected = device.fingers
        if device.name in ("M7", "M8"):
            expected = count * math.ceil(device.fingers // count / 2)
            assert expected < device.fingers
        assert schematic[device.name]["fingers"] == expected, device.name
    if which == "committed":
        assert (schematic["M7"]["fingers"], schematic["M8"]["fingers"]) == (14, 6)


@pytest.mark.parametrize("which", SIZINGS)
def test_cm_third_divides_the_mims_area_by_three_on_the_draw_grid_in_the_netlist_and_the_layout(which, tmp_path):
    capacitor = sizing.load(SIZINGS[which]).capacitors[0]
    schematic, drawn, _ = patched_views("cm_third", SIZINGS[which], tmp_path)
    assert drawn == schematic
    cells = [name for name in schematic if name.startswith("CM_")]
    assert len(cells) == capacitor.cells
    for name in cells:
        (width, length), = schematic[name]["sizes"]
        for side in (width, length):
            assert side >= 2.0 and abs(side * 100 - round(side * 100)) < 1e-6
        assert width * length == pytest.approx(capacitor.w * capacitor.l / 3, abs=0.005 * (width + length) + 1e-6)


@pytest.mark.parametrize("which", SIZINGS)
def test_rz_shorted_puts_the_mim_on_rzs_far_net_in_the_netlist_and_the_layout(which, tmp_path):
    design = sizing.load(SIZINGS[which])
    resistor, capacitor = design.resistors[0], design.capacitors[0]
    schematic, drawn, lines = patched_views("rz_shorted", SIZINGS[which], tmp_path)
    assert drawn == schematic
    assert "RZ" not in schematic and "CM_1" in schematic
    cells = [line.split() for line in lines if line.startswith("XCM_")]
    assert len(cells) == capacitor.cells
    assert all(cell[1:3] == [resistor.r0, capacitor.bottom] for cell in cells)
    assert not any(resistor.r1 in line.split() for line in lines if line.startswith("X"))

