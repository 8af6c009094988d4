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


# CUT MODEL FILE
def test_the_cut_model_file_gives_the_same_figures_as_the_whole_section(tmp_path):
    # One deck of the batch evaluator, run once on the whole section and once on the file cut to its bins.
    from linsize import batch, sizing, spec
    design = sizing.load(kit.Path(__file__).resolve().parents[1] / "designs/ota/sizing.toml")
    jobs = [("0", batch.parameters(design), spec.Point("ss", -40.0, 1.08))]
    whole, cut = tmp_path / "whole.spice", tmp_path / "cut.spice"
    kit.write_section("ss", whole, passives="high")
    kit.write_section("ss", cut, passives="high", sizes=batch.sizes(design, [jobs[0][1]]))
    assert len(cut.read_text()) < len(whole.read_text())
    assert (tmp_path / "cut_fets.spice").stat().st_size < 0.2 * 2010119
    corners = spec.load(kit.Path(__file__).resolve().parents[1] / "signoff/ota.toml")[1]
    found_whole, _ = batch.run_process(tmp_path / "a", design, whole.resolve(), jobs, corners)
    found_cut, _ = batch.run_process(tmp_path / "b", design, cut.resolve(), jobs, corners)
    assert found_whole["0"] and found_whole["0"] == found_cut["0"]


def test_a_size_outside_every_bin_is_refused():
    text = (".subckt sky130_fd_pr__nfet_01v8_lvt d g s b\n.model nlowvt_model.0 nmos\n+ lmin = 1e-6 lmax = 2e-6 "
            "wmin = 1e-6 wmax = 2e-6\n.ends\n")
    assert ".model nlowvt_model.0" in kit.pruned_fets(text, {"nfet_01v8_lvt": [(1.5, 1.5)]})
    with pytest.raises(kit.KitError, match="holds w = 3 um, l = 1.5 um"):
        kit.pruned_fets(text, {"nfet_01v8_lvt": [(3.0, 1.5)]})
    # Just past each limit, beyond the 1% that rounding is given.
    with pytest.raises(kit.KitError):
        kit.pruned_fets(text, {"nfet_01v8_lvt": [(1.5, 2.03)]})
    assert kit.pruned_fets(text, {"nfet_01v8_lvt": [(1.5, 2.01)]})


def test_a_garbled_bin_fails():
    text = ".subckt sky130_fd_pr__nfet_01v8_lvt d g s b\n.model nlowvt_model.0 nmos\n+ lmin = 1e-6\n.ends\n"
    with pytest.raises(kit.KitError, match="no lmax"):
        kit.pruned_fets(text, {"nfet_01v8_lvt": [(1.5, 1.5)]})
