import re
import shutil
import subprocess
from collections import defaultdict
from pathlib import Path

import pytest

from linsize import cli, kit, netlist, sizing
from linsize.checks import layout as layout_checks
from linsize.layout import ota

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
SIZING = ROOT / "designs/ota/sizing.toml"
SCHEMATIC = ROOT / "designs/ota/ota.spice"
DEVICE = re.compile(r"^device (\S+) (\S+) \S+ \S+ \S+ \{(.*)\}$", re.M)


def size(model, values):
    width = None if "res_" in model else float(values["w"])   # the schematic gives a resistor no w
    return width, float(values["l"])


def script_devices(text):
    found = defaultdict(lambda: {"fingers": 0, "sizes": set()})
    for name, model, params in DEVICE.findall(text):
        words = params.split()
        values = dict(zip(words[::2], words[1::2]))
        if "fet" in model:
            entry = found[name.rsplit("_", 1)[0]]
            entry["fingers"] += int(values["nf"])
        else:
            entry = found[name]
            entry["fingers"] += 1
        entry["model"] = model
        entry["sizes"].add(size(model, values))
    return dict(found)


def netlist_devices(lines):
    found = defaultdict(lambda: {"fingers": 0, "sizes": set()})
    for line in lines:
        if not line.startswith("X"):
            continue
        words = line.split()
        model = next(word for word in words if word.startswith(kit.KIT_PREFIX))
        values = dict(word.split("=", 1) for word in words if "=" in word)
        name = words[0][1:]
        entry = found[name.rsplit("_", 1)[0] if "fet" in model else name]
        entry["fingers"] += 1
        entry["model"] = model
        entry["sizes"].add(size(model, values))
    return dict(found)


def write_script(sizing_path, folder):
    script = folder / "ota.tcl"
    assert cli.main(["layout", str(sizing_path), str(script)]) == 0
    return script


# DEVICES AGAINST THE SCHEMATIC
def test_script_matches_schematic(tmp_path):
    drawn = script_devices(write_script(SIZING, tmp_path).read_text())
    schematic = netlist_devices(SCHEMATIC.read_text().splitlines())
    assert drawn == schematic
    assert {"M1", "M8", "Dpair", "CM", "RZ"} <= drawn.keys()


def test_changed_sizing_changes_script(tmp_path):
    case = CASES / "layout_stage2_half.toml"
    drawn = script_devices(write_script(case, tmp_path).read_text())
    assert drawn == netlist_devices(netlist.lines(sizing.load(case)))
    assert drawn["M7"]["fingers"] == 12
    assert drawn["M8"]["sizes"] == {(2.0, 1.5)}
    assert drawn["CM"]["sizes"] == {(12.7, 12.7)}


def test_pair_is_common_centroid(tmp_path):
    text = write_script(SIZING, tmp_path).read_text()
    order = [name for name, model, params in DEVICE.findall(text) if name.startswith(("M1_", "M2_", "Dpair_"))]
    assert order == ["Dpair_1", "M1_1", "M2_1", "M2_2", "M1_2", "Dpair_2"]


# SIZES THE WRITER CAN'T DRAW
def test_off_grid_width_fails(tmp_path, capsys):
    assert cli.main(["layout", str(CASES / "layout_off_grid.toml"), str(tmp_path / "ota.tcl")]) == 1
    assert "row driver: wf = 4.005 um can't be drawn" in capsys.readouterr().err
    assert not (tmp_path / "ota.tcl").exists()


def test_narrow_row_fails():
    with pytest.raises(ota.LayoutError, match=r"row sink: wf = 1.2 um is too narrow for its 4 source and drain nets"):
        ota.plan(sizing.load(CASES / "layout_narrow_sink.toml"))


# BROKEN SIZING FILES
def test_missing_sizing_fails(tmp_path, capsys):
    assert cli.main(["layout", str(CASES / "absent.toml"), str(tmp_path / "ota.tcl")]) == 1
    assert "no sizing file" in capsys.readouterr().err


def test_garbled_sizing_fails(tmp_path, capsys):
    assert cli.main(["layout", str(CASES / "layout_garbled.toml"), str(tmp_path / "ota.tcl")]) == 1
    assert "not TOML" in capsys.readouterr().err


# MAGIC
def magic(folder, script):
    rc = kit.pdk_root() / "sky130A/libs.tech/magic/sky130A.magicrc"
    return subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), script], cwd=folder,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=300)


def build_clean(sizing_path, folder):
    """Magic builds the layout of a sizing, and its full DRC finds nothing."""
    assert shutil.which("magic"), "magic is not on PATH"
    write_script(sizing_path, folder)
    done = magic(folder, "ota.tcl")
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    for name in ("ota.mag", "ota.gds", "ota.lef"):
        assert (folder / name).stat().st_size > 0, f"magic wrote no {name}"
    (folder / "check.tcl").write_text("load ota\nselect top cell\ndrc style drc(full)\ndrc check\ndrc catchup\n"
                                      "puts \"ERRORS [drc list count total]\"\nquit -noprompt\n")
    done = magic(folder, "check.tcl")
    assert re.search(r"^ERRORS 0$", done.stdout, re.M), done.stdout[-2000:]


@pytest.mark.magic
def test_magic_builds_clean_layout(tmp_path):
    build_clean(SIZING, tmp_path)
    labels = re.findall(r"^rlabel (\S+) .* (\S+)\n(port \d+)?", (tmp_path / "ota.mag").read_text(), re.M)
    ports = {net for layer, net, port in labels if port}
    assert ports == set(sizing.load(SIZING).ports)
    assert {"n1", "nz", "tail"} <= {net for layer, net, port in labels}


# MIM PLACEMENT
def test_mim_goes_where_the_box_comes_out_least():
    # Bands from the top down, as outer boxes in nm; the stack sits far to the left, out of the way.
    stack = (1000, 1000)
    clear = ota.MIM_CLEAR
    wide_bottom = [(0, 20000, 30000, 26000), (0, 10000, 30000, 19000), (0, 0, 80000, 9000)]
    best = ota.placements(wide_bottom, stack, (20000, 15000))
    assert best[0][2:] == (30000 + clear, 9000 + clear)
    assert [entry[0] for entry in best] == sorted(entry[0] for entry in best)
    # The same bands with the bottom one as short as the rest: the MiM goes beside all three.
    even = wide_bottom[:2] + [(0, 0, 30000, 9000)]
    best = ota.placements(even, stack, (20000, 15000))
    assert best[0][2:] == (30000 + clear, ota.MIM_PLATE)
    assert best[0][0] == (30000 + clear + 20000 + 2 * ota.MIM_SHIFT + ota.MIM_PLATE) * 26000


def test_mim_keeps_clear_of_the_stack():
    bands = [(0, 10000, 30000, 19000), (0, 0, 30000, 9000)]
    for _, _, left, bottom in ota.placements(bands, (30500, 14000), (10000, 10000)):
        assert left >= 30500 + ota.STACK + ota.MIM_SPACE


@pytest.mark.magic
def test_mim_above_the_pair_band_builds_clean(tmp_path):
    case = CASES / "layout_mim_above.toml"
    drawing = ota.plan(sizing.load(case))
    capacitor = next(instance for instance in drawing.instances if instance.name == "CM")
    resistor = next(instance for instance in drawing.instances if instance.name == "RZ")
    assert capacitor.y - capacitor.params["l"] // 2 > resistor.y + 2000
    build_clean(case, tmp_path)
    for check in layout_checks.CHECKS.values():
        assert check(tmp_path / "ota.gds") == []
