"""Known answers for the oscillator's model (model/vco_rnm.sv) with and without the gain-code curves: a file
without them (the form the model bench's measurement writes) gives the band's curve at the band curves' gain
code and stops the run on another code; a gain-code curve without vco_gain_band, or vco_gain_band with a curve
missing, stops it too. One Verilator build of vco_rnm alone (tests/cases/vco_rnm/tb_vco_rnm.sv); parameter files
tests/cases/model/typed_tt.txt and typed_tt_no_gain.txt (test inputs) and variants of them written here."""
import shutil
import subprocess
from pathlib import Path

import pytest

from ustapll import paramfile as pf, rnm

ROOT = Path(__file__).resolve().parents[1]
TB = ROOT / "tests" / "cases" / "vco_rnm" / "tb_vco_rnm.sv"
CASES = ROOT / "tests" / "cases" / "model"
WITH = CASES / "typed_tt.txt"
WITHOUT = CASES / "typed_tt_no_gain.txt"


@pytest.fixture(scope="module")
def exe(tmp_path_factory):
    if not shutil.which("verilator"):
        pytest.fail("verilator is not installed: the model's VCO test cannot run")
    build = tmp_path_factory.mktemp("vco_rnm")
    cmd = ["verilator", "--binary", "--timing", "-j", "2", "-Wno-fatal", "-Wno-lint", "-Wno-style",
           "--top-module", "tb_vco_rnm", "--Mdir", str(build), "-o", "tb", str(ROOT / "model" / "rnm_pkg.sv"),
           str(ROOT / "model" / "vco_rnm.sv"), str(TB)]
    proc = subprocess.run(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, cwd=ROOT)
    assert proc.returncode == 0, proc.stdout[-2000:]
    return build / "tb"


def run(exe, param_file, kvco, band=5, vctrl=0.9):
    proc = subprocess.run([str(exe), f"+params={param_file}", f"+kvco={kvco}", f"+band={band}", f"+vctrl_v={vctrl}"],
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, stdin=subprocess.DEVNULL)
    return proc.returncode, rnm.parse_figures(proc.stdout), proc.stdout


def test_file_without_gain_curves_gives_the_band_curve(exe):
    p = pf.read(WITHOUT)
    assert "vco_gain_band" not in p and p["vco_kvco_code"] == 2
    i = [round(v, 3) for v in pf.curve(p, "vco_vctrl_v_", p["vco_nv"])].index(0.9)
    band_f = p[f"vco_f_hz_b5_{i}"]
    rc, fig, out = run(exe, WITHOUT, kvco=2)
    assert rc == 0, out
    assert fig["f_hz"] == pytest.approx(band_f, rel=1e-12)          # a curve point: the cubic passes through it
    assert fig["f_edges_hz"] == pytest.approx(band_f, rel=1e-6)     # the ring runs at it
    # the file with the gain curves gives the same at the same code: their term is fk[2] - fk[2]
    rc, fig_with, out = run(exe, WITH, kvco=2)
    assert rc == 0, out
    assert fig_with["f_hz"] == pytest.approx(band_f, rel=1e-12)


def test_file_with_gain_curves_moves_with_the_code(exe):
    p = pf.read(WITH)
    i = [round(v, 3) for v in pf.curve(p, "vco_vctrl_v_", p["vco_nv"])].index(0.9)
    want = p[f"vco_f_hz_b5_{i}"] + p[f"vco_f_hz_k3_{i}"] - p[f"vco_f_hz_k2_{i}"]
    rc, fig, out = run(exe, WITH, kvco=3)
    assert rc == 0, out
    assert fig["f_hz"] == pytest.approx(want, rel=1e-12) and want > p[f"vco_f_hz_b5_{i}"]


@pytest.mark.parametrize("kvco", [0, 1, 3])
def test_file_without_gain_curves_stops_on_another_code(exe, kvco):
    rc, _, out = run(exe, WITHOUT, kvco=kvco)
    assert rc != 0
    assert f"gain code {kvco} asked for" in out and "no gain-code curves" in out


def test_a_stray_or_missing_gain_curve_stops_the_model(exe, tmp_path):
    stray = tmp_path / "stray.txt"
    stray.write_text(WITHOUT.read_text() + "vco_f_hz_k0_3 = 9.0e8\n")
    rc, _, out = run(exe, stray, kvco=2)
    assert rc != 0 and "vco_f_hz_k0_3 but no vco_gain_band" in out
    missing = tmp_path / "missing.txt"
    missing.write_text("".join(ln for ln in WITH.read_text().splitlines(keepends=True)
                               if not ln.startswith("vco_f_hz_k1_4 ")))
    rc, _, out = run(exe, missing, kvco=2)
    assert rc != 0 and "no key vco_f_hz_k1_4" in out
