import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from linsize import kit, proof, sizing

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "designs/ota/ota.spice"
EXTRACTED = ROOT / "build/extracted/ota.spice"
GDS = ROOT / "build/ota/ota.gds"
NODES = ("xdut.n1", "xdut.tail", "out")

BENCH = """* follower at rest
{models}
.temp 27
Vdd vdd 0 1.2
Vss vss 0 0
Iref vdd ibias {iref:g}
Vin inp 0 {vcm:g}
Xdut inp out out ibias vdd vss ota
Cload out 0 {cload:g}
.control
op
let idd = -i(vdd)
print idd
{probes}
.endc
.end
"""


def operating_point(cells, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    models = "\n".join(kit.section_lines("tt")) + f"\n.include {cells}"
    probes = "\n".join(f"print v({node})" for node in NODES)
    block = sizing.load(ROOT / "designs/ota/sizing.toml").conditions
    (folder / "op.sp").write_text(BENCH.format(models=models, probes=probes, iref=block["ibias_ua"] * 1e-6,
                                               vcm=block["vcm"], cload=proof.typical_load()))
    done = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)), timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    assert not re.search(r"(?im)^\s*(error|fatal)", done.stdout), done.stdout[-2000:]
    found = dict(re.findall(r"(?m)^\s*(\S+)\s*=\s*(\S+)\s*$", done.stdout))
    names = ["idd"] + [f"v({node})" for node in NODES]
    missing = [name for name in names if name not in found]
    assert not missing, f"ngspice printed no {missing}"
    return {name: float(found[name]) for name in names}


def extracted_netlist(tmp_path):
    for tool in ("signoff", "ngspice", "magic", "netgen"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    assert GDS.is_file(), f"{GDS} is missing: run make ota first"
    done = subprocess.run(["signoff", "extract", "signoff/ota.toml", "ota"], cwd=ROOT, capture_output=True, text=True, timeout=900)
    assert done.returncode == 0 and EXTRACTED.is_file(), done.stdout[-2000:] + done.stderr[-2000:]
    return EXTRACTED


def test_extracted_fingers_match_schematic_at_tt(tmp_path):
    cells = extracted_netlist(tmp_path)
    schematic = operating_point(SCHEMATIC, tmp_path / "schematic")
    extracted = operating_point(cells, tmp_path / "extracted")
    for name, value in schematic.items():
        assert extracted[name] == pytest.approx(value, rel=0.02), f"{name}: schematic {value:.6g}, extracted {extracted[name]:.6g}"


def test_comparison_fails_on_a_changed_device(tmp_path):
    changed = tmp_path / "changed.spice"
    text = SCHEMATIC.read_text()
    changed.write_text(re.sub(r"(?m)^(XM7_\d+ .* w=)(\S+)", lambda match: f"{match[1]}{float(match[2]) * 1.1:g}", text))
    schematic = operating_point(SCHEMATIC, tmp_path / "schematic")
    other = operating_point(changed, tmp_path / "changed")
    assert other["idd"] != pytest.approx(schematic["idd"], rel=0.02)
