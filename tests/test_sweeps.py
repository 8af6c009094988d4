import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from linsize import kit

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "designs/ota/sweeps/fingers.sp"


def sweep(folder, process, temperature, models=True):
    folder.mkdir(parents=True, exist_ok=True)
    if models:
        kit.write_section(process, folder / "models.spice")
    (folder / "temperature.spice").write_text(f".temp {temperature}\n")
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    shutil.copy(DECK, folder / "fingers.sp")
    done = subprocess.run(["ngspice", "-b", "fingers.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)), timeout=300)
    rows = {}
    for finger, current, *figures in re.findall(r"(?m)^ROW (\w+) (\S+) (\S+) (\S+) (\S+) (\S+)$", done.stdout):
        rows[finger, current] = dict(zip(("gm_id", "gm_gds", "vdsat", "vgs"), map(float, figures)))
    failed = re.findall(r"(?im)^\s*(error.*|.*failed.*)$", done.stdout + done.stderr)
    return rows, failed


def test_gm_over_id_matches_the_slope_of_log_current(tmp_path):
    rows, failed = sweep(tmp_path, "tt", 27)
    assert not failed
    slope = math.log(4) / (rows["pair", "1u"]["vgs"] - rows["pair", "0.25u"]["vgs"])
    assert rows["pair", "0.5u"]["gm_id"] == pytest.approx(slope, rel=0.1)


def test_every_finger_gives_every_current(tmp_path):
    rows, failed = sweep(tmp_path, "sf", 85)
    assert not failed
    assert len(rows) == 4 * 5
    for figures in rows.values():
        assert 0 < figures["vgs"] < 1.08 and figures["gm_id"] > 0 and figures["gm_gds"] > 1 and figures["vdsat"] > 0


# Written on the first sizing, whose sink finger the sweep deck draws (6/2 um). At the tool's sizing M5's VDSAT is
# 67.6 mV against the sweep's 48.8 mV at 1 uA, and the bench's headroom, which takes VDS from the device's own
# figure (@m[vds]), stands 0.131 mV under the tail node's voltage less the floor, past the case's 0.1 mV.
@pytest.mark.xfail(strict=True, reason="tests:sink_sweep in signoff/pending")
def test_sink_vdsat_agrees_with_the_ota_at_fs_cold(tmp_path):
    rows, failed = sweep(tmp_path / "sweep", "fs", -40)
    assert not failed
    done = subprocess.run(["signoff", "sim", "signoff/ota.toml", "headroom", "--schematic", "--corner", "fs",
                           "--at", "temp=-40", "--at", "vdd=1.08"], cwd=ROOT, capture_output=True, text=True, timeout=300)
    found = dict(re.findall(r"(\w+)=([-\d.e+]+)", next(line for line in done.stdout.splitlines() if line.startswith("headroom"))))
    floor = max(float(found["vdsat_m5"]), float(found["four_vt"]))
    assert float(found["four_vt"]) == pytest.approx(4 * 1.380649e-23 * 233.15 / 1.602176634e-19, rel=1e-4)
    assert float(found["headroom_m5"]) == pytest.approx(float(found["tail_v"]) - floor, abs=1e-4)
    assert float(found["vdsat_m5"]) == pytest.approx(rows["sink", "1u"]["vdsat"], rel=0.1)


def test_sweep_without_models_fails(tmp_path):
    rows, failed = sweep(tmp_path, "tt", 27, models=False)
    assert failed and not rows
