import os
import re
import subprocess

import pytest

from linsize import kit, tables

DECK = """* one finger of each kind at the lookup's point
{models}
.temp 27
Vg g 0 0.55
Vd d 0 0.45
X1 d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.8 nf=1
Vgp gp 0 -0.6
Vdp dp 0 -0.55
X2 dp gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=3 l=1.5 nf=1
.control
op
{prints}
.endc
.end
"""
FIELDS = ("id", "gm", "gds", "vdsat", "cgg")
TOLERANCE = {"id": 0.03, "gm": 0.03, "vdsat": 0.03, "cgg": 0.03, "gds": 0.10}   # off the grid in W, L, VDS and VGS


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    where = tmp_path_factory.mktemp("tables")
    tables.build_one("tt", where)
    return where


def direct(folder):
    run = folder / "direct"
    run.mkdir(exist_ok=True)
    prints = "\n".join(f"print @m.{name}.msky130_fd_pr__{kind}[{field}]" for name, kind in
                       (("x1", "nfet_01v8_lvt"), ("x2", "pfet_01v8_lvt")) for field in FIELDS)
    (run / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset numdgt=10\n")
    (run / "op.sp").write_text(DECK.format(models="\n".join(kit.section_lines("tt")), prints=prints))
    done = subprocess.run(["ngspice", "-b", "op.sp"], cwd=run, capture_output=True, text=True, timeout=300,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(run)))
    found = {(name, field): abs(float(value)) for name, field, value in
             re.findall(r"(?m)^@m\.(x\d)\.\S+\[(\w+)\] = (\S+)", done.stdout)}
    assert len(found) == 2 * len(FIELDS), done.stdout[-2000:]
    return found


@pytest.fixture(scope="module")
def compared(folder):
    found = direct(folder)
    looked = {"x1": tables.Table(folder, "tt", "nfet_01v8_lvt", 27).lookup(2.0, 0.8, 0.55, 0.45),
              "x2": tables.Table(folder, "tt", "pfet_01v8_lvt", 27).lookup(3.0, 1.5, -0.6, -0.55)}
    return found, looked


@pytest.mark.parametrize("name, field", [
    pytest.param(name, field, marks=pytest.mark.xfail(strict=True, reason="tests:tables_pfet_gds in signoff/pending"))
    if (name, field) == ("x2", "gds") else (name, field) for name in ("x1", "x2") for field in FIELDS])
def test_lookup_off_the_grid_against_a_direct_op(compared, name, field):
    found, looked = compared
    assert looked[name][field] == pytest.approx(found[name, field], rel=TOLERANCE[field])


@pytest.mark.parametrize("arguments, message", [
    ((0.41, 1.0, 0.5, 0.5), "wf = 0.41 is outside the table's 0.42 to 6.8"),
    ((1.0, 4.1, 0.5, 0.5), "l = 4.1 is outside the table's 0.35 to 4"),
    ((1.0, 1.0, 0.5, 1.01), "vds = 1.01 is outside"),
    ((1.0, 1.0, 1.33, 0.5), "vgs = 1.33 is outside"),
    ((float("nan"), 1.0, 0.5, 0.5), "wf = nan"),
])
def test_size_or_bias_outside_the_grid_fails(folder, arguments, message):
    table = tables.Table(folder, "tt", "nfet_01v8_lvt", 27)
    with pytest.raises(tables.TableError, match=re.escape(message)):
        table.lookup(*arguments)


def test_edges_of_the_grid_are_inside(folder):
    table = tables.Table(folder, "tt", "nfet_01v8_lvt", 27)
    assert table.lookup(0.42, 0.35, 0.0, 0.05)["id"] > 0
    assert table.lookup(6.8, 4.0, 1.32, 1.0)["id"] > 0


def test_missing_table_or_temperature_fails(folder, tmp_path):
    with pytest.raises(tables.TableError, match="no table, run make tables"):
        tables.Table(tmp_path, "tt", "nfet_01v8_lvt", 27)
    with pytest.raises(tables.TableError, match="no nfet_01v8_lvt at 50 C"):
        tables.Table(folder, "tt", "nfet_01v8_lvt", 50)
