import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches/ota/zero.py"
spec = importlib.util.spec_from_file_location("zero", SCRIPT)
zero = importlib.util.module_from_spec(spec)
spec.loader.exec_module(zero)

LOG = """Circuit: * OTA nulling zero
gm8_finger = 1.6623e-05
rz_ohm = 20488
cm_farad = 1.1035e-12
ugf_mhz = 15.362
"""


def run_folder(folder, log=LOG, fingers=24, cells=1):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text(log)
    lines = [f"XM8_{index} out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1.5" for index in range(1, fingers + 1)]
    lines += [f"XCM_{index} nz out sky130_fd_pr__cap_mim_m3_1 w=17 l=17.5" for index in range(1, cells + 1)]
    (folder / "cells.spice").write_text(".subckt ota a b\n" + "\n".join(lines) + "\nXM7_1 out ibias vss vss x\n.ends\n")
    return folder


def test_zero_from_the_run_by_hand(tmp_path):
    # gm8 = 24 x 16.623 uS = 0.39895 mS, so 1/gm8 = 2506.6 Ohm and fz = 1/(2 pi 1.1035 pF x 17981 Ohm) = 8.021 MHz.
    found = zero.figures(run_folder(tmp_path))
    assert found["gm8_ms"] == pytest.approx(0.39895, rel=1e-4)
    assert found["fz_mhz"] == pytest.approx(8.021, rel=1e-3)
    assert found["zero_ratio"] == pytest.approx(8.021 / 15.362, rel=1e-3)


def test_zero_ratio_either_side_of_one(tmp_path):
    # RZ for fz just above and just below the crossing of 15.362 MHz.
    spread = 1 / (2 * math.pi * 1.1035e-12 * 15.362e6)
    for factor, above in ((0.999, True), (1.001, False)):
        log = LOG.replace("rz_ohm = 20488", f"rz_ohm = {spread * factor + 1 / (24 * 1.6623e-05):.6f}")
        found = zero.figures(run_folder(tmp_path / str(factor), log))
        assert (found["zero_ratio"] > 1) == above


def test_zero_in_the_right_half_plane_is_negative(tmp_path):
    found = zero.figures(run_folder(tmp_path, LOG.replace("rz_ohm = 20488", "rz_ohm = 1000")))
    assert found["fz_mhz"] < 0 and found["zero_ratio"] < 0


def test_finger_count_comes_from_the_run_netlist(tmp_path):
    half = zero.figures(run_folder(tmp_path, fingers=12))
    assert half["gm8_ms"] == pytest.approx(0.39895 / 2, rel=1e-4)


def test_cell_count_of_cm_comes_from_the_run_netlist(tmp_path):
    # Two cells of the run's 1.1035 pF halve fz: 1/(2 pi 2.207 pF x 17981 Ohm) = 4.0105 MHz.
    found = zero.figures(run_folder(tmp_path, cells=2))
    assert found["fz_mhz"] == pytest.approx(8.021 / 2, rel=1e-3)


@pytest.mark.parametrize("log, message", [
    (LOG.replace("ugf_mhz = 15.362\n", ""), "no ugf_mhz"),
    (LOG.replace("rz_ohm = 20488", "rz_ohm = nan(ind)"), "rz_ohm has no number"),
    (LOG.replace("cm_farad = 1.1035e-12", "cm_farad = 0"), "must be positive"),
])
def test_missing_or_garbled_figure_fails(tmp_path, log, message):
    with pytest.raises(zero.ZeroError, match=message):
        zero.figures(run_folder(tmp_path, log))


def test_missing_files_fail(tmp_path):
    with pytest.raises(zero.ZeroError, match="run.log: missing"):
        zero.figures(tmp_path)
    with pytest.raises(zero.ZeroError, match="no M8 finger"):
        zero.figures(run_folder(tmp_path, fingers=0))
    with pytest.raises(zero.ZeroError, match="no CM cell"):
        zero.figures(run_folder(tmp_path / "cells", cells=0))


def test_script_exits_non_zero_and_prints_no_figure_on_a_failure(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert done.returncode == 1 and "fz_mhz" not in done.stdout
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(run_folder(tmp_path / "good"))))
    assert done.returncode == 0 and "fz_mhz = 8.02" in done.stdout
