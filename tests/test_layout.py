import dataclasses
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
    assert {"M1", "M8", "Dpair", "CM_1", "RZ"} <= drawn.keys()


def test_changed_sizing_changes_script(tmp_path):
    case = CASES / "layout_stage2_half.toml"
    drawn = script_devices(write_script(case, tmp_path).read_text())
    assert drawn == netlist_devices(netlist.lines(sizing.load(case)))
    assert drawn["M7"]["fingers"] == 12
    assert drawn["M8"]["sizes"] == {(2.0, 1.5)}
    assert drawn["CM_1"]["sizes"] == {(12.7, 12.7)}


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


# PORTS
def test_every_port_is_a_pin_with_its_direction_and_use():
    labels = ota.plan(sizing.load(SIZING)).labels
    pins = {label[0]: label[-1] for label in labels if label[-1]}
    assert pins == {"inp": ("input", "analog"), "inn": ("input", "analog"), "ibias": ("input", "analog"),
                    "out": ("output", "analog"), "vdd": ("inout", "power"), "vss": ("inout", "ground")}


def test_a_port_with_no_direction_is_refused():
    design = sizing.load(SIZING)
    with pytest.raises(ota.LayoutError, match="port n1 has no direction or use"):
        ota.plan(dataclasses.replace(design, ports=design.ports + ("n1",)))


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
def test_arrangement_of_least_box_wins_in_either_order():
    design = sizing.load(CASES / "sizing_arranged.toml")
    first, second = ota.ARRANGEMENTS[2], ota.ARRANGEMENTS[-1]
    boxes = [ota.planned_box(ota.arranged(design, entry)) for entry in (first, second)]
    assert boxes[0] != boxes[1]
    least = min(boxes)
    for entries in ((first, second), (second, first)):
        chosen, box = ota.arrange(design, entries)
        assert box == least and ota.planned_box(chosen) == least


def test_mim_keeps_clear_of_the_stack():
    bands = [(0, 10000, 30000, 19000), (0, 0, 30000, 9000)]
    for beside in (1, 2):
        left, bottom = ota.column_room(bands, (30500, 14000), beside)
        assert left >= 30500 + ota.STACK + ota.MIM_SPACE


def test_mim_column_stands_beside_the_named_bands_and_above_the_rest():
    # Bands from the top down, as outer boxes in nm; the stack sits far to the left, out of the way.
    bands = [(0, 20000, 30000, 26000), (0, 10000, 30000, 19000), (0, 0, 80000, 9000)]
    clear = ota.MIM_CLEAR
    assert ota.column_room(bands, (1000, 1000), 2) == (30000 + clear, 9000 + clear)
    assert ota.column_room(bands, (1000, 1000), 3) == (80000 + clear, ota.MIM_PLATE)


@pytest.mark.magic
def test_mim_above_the_pair_band_builds_clean(tmp_path):
    case = CASES / "layout_mim_above.toml"
    drawing = ota.plan(sizing.load(case))
    capacitor = next(instance for instance in drawing.instances if instance.name == "CM_1")
    resistor = next(instance for instance in drawing.instances if instance.name == "RZ")
    assert capacitor.y - capacitor.params["l"] // 2 > resistor.y + 2000
    build_clean(case, tmp_path)
    for check in layout_checks.CHECKS.values():
        assert check(tmp_path / "ota.gds") == []


# ARRANGEMENTS
ARRANGED = CASES / "layout_arrangements.toml"


def arrangement_id(entry):
    folds, cells, beside, orientation = entry
    return f"pair{folds['pair']}-sink{folds['sink']}-driver{folds['driver']}-cm{cells}-{beside}-{orientation}"


def placed_fingers(drawing):
    """Every finger that the layout writer places, read from its drawing: the unit's name, the nets of the strips
    on either side and of the gate from the metal2 track that each via lands on, and sa and sb to the island's ends."""
    vias = [((x0 + x1) // 2, (y0 + y1) // 2) for layer, x0, y0, x1, y1 in drawing.rects if layer == "via1"]

    def net_at(x, y):
        found = {net for net, x0, y0, x1, y1 in drawing.tracks if x0 <= x <= x1 and y0 <= y <= y1}
        assert len(found) == 1, f"{len(found)} tracks under the via at ({x}, {y})"
        return found.pop()

    units = []
    for instance in drawing.instances:
        if instance.kind in kit.MOS:
            pitch = instance.params["l"] + 290
            size = instance.params["nf"] * pitch + 290
            units.append((instance, instance.x - size // 2, instance.x + size // 2, pitch))
    fingers = []
    for y in sorted({instance.y for instance, *_ in units}):
        row = sorted((unit for unit in units if unit[0].y == y), key=lambda unit: unit[1])
        islands, island = [], []
        for unit in row:
            if island and unit[1] > island[-1][2] - 290:
                islands.append(island)
                island = []
            island.append(unit)
        islands.append(island)
        for island in islands:
            low, high = island[0][1], island[-1][2]
            for instance, left, _, pitch in island:
                half = instance.params["w"] // 2
                for index in range(instance.params["nf"]):
                    strips = []
                    for x in (left + 145 + index * pitch, left + 145 + (index + 1) * pitch):
                        ys = [vy for vx, vy in vias if vx == x and abs(vy - instance.y) <= half]
                        assert len(ys) == 1, f"{instance.name}: {len(ys)} vias on the strip at x = {x}"
                        strips.append(net_at(x, ys[0]))
                    gate = left + 290 + instance.params["l"] // 2 + index * pitch
                    above = min((vy for vx, vy in vias if vx == gate and vy > instance.y + half), default=None)
                    assert above is not None, f"{instance.name}: no gate via over the finger at x = {gate}"
                    gate_left = gate - instance.params["l"] // 2
                    fingers.append({"unit": instance.name, "strips": sorted(strips), "g": net_at(gate, above),
                                    "sa": round((gate_left - low) / 1000, 4),
                                    "sb": round((high - gate_left - instance.params["l"]) / 1000, 4),
                                    "size": (instance.params["w"] / 1000, instance.params["l"] / 1000)})
    return fingers


def written_fingers(lines):
    out = []
    for line in lines:
        if not line.startswith("X") or "fet" not in line:
            continue
        words = line.split()
        values = dict(word.split("=", 1) for word in words if "=" in word)
        out.append({"name": words[0][1:], "strips": sorted(words[1:5:2]), "g": words[2], "b": words[4],
                    "sa": float(values["sa"]), "sb": float(values["sb"]), "size": (float(values["w"]), float(values["l"]))})
    return out


@pytest.mark.parametrize("entry", ota.ARRANGEMENTS, ids=arrangement_id)
def test_netlist_fingers_are_the_placed_fingers(entry):
    design = ota.arranged(sizing.load(ARRANGED), entry)
    assert design is not None, "the case can't be drawn in this arrangement"
    drawing = ota.plan(design)
    placed, written = placed_fingers(drawing), written_fingers(netlist.lines(design))
    assert len(placed) == len(written)
    assert sum(finger["name"].startswith("D") for finger in written) == \
        sum(finger["unit"].startswith("D") for finger in placed)
    key = lambda finger: (finger["sa"], finger["sb"], finger["g"], tuple(finger["strips"]), finger["size"])
    by_device = defaultdict(list)
    for finger in written:
        by_device[finger["name"].rsplit("_", 1)[0]].append(key(finger))
    for finger in placed:
        by_device[finger["unit"].rsplit("_", 1)[0]].remove(key(finger))
    assert not any(by_device.values()), dict(by_device)

    capacitor = design.capacitors[0]
    cells = [line.split() for line in netlist.lines(design) if line.startswith(f"X{capacitor.name}")]
    drawn = [instance for instance in drawing.instances if instance.kind in kit.MIM]
    assert len(cells) == len(drawn) == capacitor.cells
    assert {f"w={capacitor.w:g}" for cell in cells for word in cell if word.startswith("w=")} == \
        {f"w={instance.params['w'] / 1000:g}" for instance in drawn}
    resistor = next(instance for instance in drawing.instances if instance.kind in kit.RESISTOR)
    assert resistor.params["l"] / 1000 == design.resistors[0].l
    assert resistor.orientation == (0 if design.resistors[0].orientation == "vertical" else 270)


@pytest.mark.magic
@pytest.mark.parametrize("entry", ota.ARRANGEMENTS, ids=arrangement_id)
def test_every_arrangement_builds_clean(tmp_path, entry):
    design = ota.arranged(sizing.load(ARRANGED), entry)
    assert design is not None, "the case can't be drawn in this arrangement"
    case = tmp_path / "sizing.toml"
    case.write_text(sizing.dumps(design))
    build_clean(case, tmp_path)
    for name, check in layout_checks.CHECKS.items():
        assert check(tmp_path / "ota.gds") == [], name


# REFUSED ARRANGEMENTS
def test_a_sub_row_past_latch_up_reach_is_refused_at_the_limit(monkeypatch):
    design = sizing.load(CASES / "layout_latch_up.toml")
    with pytest.raises(ota.LayoutError, match=r"sink_3: it reaches 17\.7 um from its tap ring") as refused:
        ota.plan(design)
    reach = round(float(re.search(r"reaches (\S+) um", str(refused.value)).group(1)) * 1000)
    monkeypatch.setattr(ota, "LATCH_UP", reach + 100)
    ota.plan(design)
    monkeypatch.setattr(ota, "LATCH_UP", reach - 100)
    with pytest.raises(ota.LayoutError, match="latch-up"):
        ota.plan(design)


def test_a_track_into_the_stack_on_rzs_far_head_is_refused():
    with pytest.raises(ota.LayoutError, match="out track at y = 3.580 um runs into the stack"):
        ota.plan(sizing.load(CASES / "layout_stack_track.toml"))
