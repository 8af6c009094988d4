import os
import re
import subprocess

import pytest

from linsize import kit

DECK = """* res_high_po_0p35 against the kit's sum
{models}
.temp 30
Vr r0 0 1
X1 r0 0 0 sky130_fd_pr__res_high_po_0p35 l={length}
.control
op
let ohms = 1/abs(i(vr))
print ohms
.endc
.end
"""


def ngspice_ohms(folder, length):
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset numdgt=10\n")
    (folder / "r.sp").write_text(DECK.format(models="\n".join(kit.section_lines("tt")), length=length))
    done = subprocess.run(["ngspice", "-b", "r.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    found = re.search(r"(?m)^ohms\s*=\s*(\S+)", done.stdout)
    assert done.returncode == 0 and found, done.stdout[-1500:] + done.stderr[-1500:]
    return float(found[1])


def test_high_po_sum_matches_ngspice_at_the_model_temperature(tmp_path):
    # At 30 C the body's temperature terms vanish, so only the narrow-width correction separates the two.
    assert kit.high_po_ohms(16.5) == pytest.approx(ngspice_ohms(tmp_path, 16.5), rel=1e-3)


def test_narrow_width_correction_applies_only_under_0p69_um():
    assert kit.high_po_width(0.35) == pytest.approx(0.35 - 0.001 - 0.0672 * 0.34)
    assert kit.high_po_width(1.41) == pytest.approx(1.41 - 0.001)
    # Without the correction the sum reads 6.7% low, as the review found.
    plain = 345.8 / (0.35 + 0.1558) + 325.0 * (16.5 + 0.247) / 0.35
    assert kit.high_po_ohms(16.5) / plain - 1 == pytest.approx(0.07, abs=0.01)
