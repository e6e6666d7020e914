"""Known answers for the PFD slice's model (model/pfd_rnm.sv): the stretch that its charge tables give, interpolated
in the pump node's voltage between the tables' voltages, and the one-table form of older parameter files. One
Verilator build of pfd_rnm alone (tests/cases/pfd_rnm/tb_pfd_rnm.sv); parameter files written here (test inputs)."""
import shutil
import subprocess
from pathlib import Path

import pytest

from ustapll import paramfile as pf, rnm

ROOT = Path(__file__).resolve().parents[1]
TB = ROOT / "tests" / "cases" / "pfd_rnm" / "tb_pfd_rnm.sv"
CASES = ROOT / "tests" / "cases" / "measure"
I_SLICE = 10e-6
TD = 200e-12
OFFS = (-1.5e-9, -0.5e-9, 0.0, 0.5e-9, 1.5e-9)
CP_V = (0.6, 0.9, 1.2)
STRETCH = (10e-12, 20e-12, -40e-12)      # UP 10 / 20 ps longer at 0.6 / 0.9 V, DN 40 ps longer at 1.2 V


def ideal_charge(off: float) -> float:
    return I_SLICE * (TD + max(off, 0.0)) - I_SLICE * (TD + max(-off, 0.0))


def params(tmp_path: Path, cp_tables: bool) -> Path:
    """good_loop_cp.txt with 10 uA slices at every pump voltage, a 200 ps reset delay, and charge tables that are
    the ideal slice's plus I x STRETCH[j] at every offset (one table, STRETCH at 0.9 V, without cp_tables)."""
    v = pf.read(CASES / ("good_loop_cp.txt" if cp_tables else "good_loop.txt"), subset="loop")
    v["pfd_reset_delay_s"] = TD
    for c in pf.pump_codes(v, "loop"):
        for j in range(v["pump_nv"]):
            v[f"pump_i_up_a_c{c}_{j}"] = v[f"pump_i_dn_a_c{c}_{j}"] = I_SLICE
    stems = pf.pfd_stems(v)
    v["pfd_noff"] = len(OFFS)
    for k in [k for k in v if k.startswith(("pfd_offset_s_", "pfd_charge_c_"))]:
        del v[k]
    for j, (off_stem, q_stem) in enumerate(stems):
        s = STRETCH[j] if cp_tables else STRETCH[1]
        for i, o in enumerate(OFFS):
            v[f"{off_stem}{i}"] = o
            v[f"{q_stem}{i}"] = ideal_charge(o) + I_SLICE * s
    return pf.write(tmp_path / ("cp.txt" if cp_tables else "one.txt"), v, subset="loop")


@pytest.fixture(scope="module")
def exe(tmp_path_factory):
    if not shutil.which("verilator"):
        pytest.fail("verilator is not installed: the model's PFD test cannot run")
    build = tmp_path_factory.mktemp("pfd_rnm")
    cmd = ["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style", "--top-module", "tb_pfd_rnm",
           "--Mdir", str(build), "-o", "tb", str(ROOT / "model" / "rnm_pkg.sv"), str(ROOT / "model" / "pfd_rnm.sv"),
           str(TB)]
    proc = subprocess.run(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, cwd=ROOT)
    assert proc.returncode == 0, proc.stdout[-2000:]
    return build / "tb"


def widths(exe, param_file, cp_v, off):
    proc = subprocess.run([str(exe), f"+params={param_file}", f"+cp_v={cp_v}", f"+off_s={off}"],
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert proc.returncode == 0, proc.stdout
    fig = rnm.parse_figures(proc.stdout)
    return fig["up_width_s"], fig["dn_width_s"], proc.stdout


@pytest.mark.parametrize("cp_v, stretch", [
    (0.6, 10e-12), (0.75, 15e-12), (0.9, 20e-12), (1.05, -10e-12), (1.2, -40e-12),
    (0.5, 10e-12), (1.4, -40e-12),        # outside the tables: the end tables' stretch
])
def test_stretch_follows_cp(tmp_path, exe, cp_v, stretch):
    f = params(tmp_path, cp_tables=True)
    for off in (0.0, 0.5e-9, -0.5e-9):
        up, dn, _ = widths(exe, f, cp_v, off)
        # the winner's pulse is the offset plus the reset delay; the stretch lengthens UP (> 0) or DN (< 0)
        up_want = TD + max(off, 0.0) + max(stretch, 0.0)
        dn_want = TD + max(-off, 0.0) + max(-stretch, 0.0)
        assert up == pytest.approx(up_want, abs=0.01e-12) and dn == pytest.approx(dn_want, abs=0.01e-12)


def test_one_table_file_keeps_the_former_behaviour(tmp_path, exe):
    f = params(tmp_path, cp_tables=False)
    for cp_v in (0.6, 1.2):
        up, dn, out = widths(exe, f, cp_v, 0.0)
        assert up == pytest.approx(TD + 20e-12, abs=0.01e-12) and dn == pytest.approx(TD, abs=0.01e-12)
        assert "the stretch does not follow cp" in out


def test_a_missing_table_is_fatal(tmp_path, exe):
    f = params(tmp_path, cp_tables=True)
    text = "\n".join(ln for ln in f.read_text().splitlines() if not ln.startswith("pfd_charge_c_v2_3 "))
    bad = tmp_path / "bad.txt"
    bad.write_text(text + "\n")
    proc = subprocess.run([str(exe), f"+params={bad}", "+cp_v=0.9", "+off_s=0"], stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True)
    assert proc.returncode != 0 and "pfd_charge_c_v2_3" in proc.stdout
