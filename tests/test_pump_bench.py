"""Tests of the pump bench's measurements (benches/pump/pumpmeas.py, pump_bench.py, preset_release.py,
corner_header.py).

tests/cases/pump/: pump_mm_tt_0p9_s1.log is ngspice-45's output of benches/pump/pump_mm.sp in the signoff run
`signoff sim signoff/ustapll.toml pump --corner tt` (vctrl 0.9 V, mismatch sample 1), with its header
(header_tt_0p9_s1.spice) and the figures pump_bench.py printed for it (pump_mm_tt_0p9_s1.figures);
preset_release_orig_ff_T125.log is the output of benches/pump/preset_release.sp for the earlier vctrl_preset
(transmission gates on cp) with the ff models at 125 C.
"""
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "pump"))

from ustapll import corner_header as ch  # noqa: E402
import pumpmeas as pm  # noqa: E402
from ustapll.blockmeas import BlockMeasError, MeasMissing  # noqa: E402

CASES = ROOT / "tests" / "cases" / "pump"


def text(name):
    return (CASES / name).read_text()


def printed(name):
    out = {}
    for line in text(name).splitlines():
        if "=" in line and not line.startswith("#"):
            k, v = line.split("=")
            out[k.strip()] = float(v)
    return out


# ---------------------------------------------------------------- pump bench figures

def test_pump_figures_known_answer():
    fig = pm.figures(text("pump_mm_tt_0p9_s1.log"), 0.9, "case")
    want = printed("pump_mm_tt_0p9_s1.figures")
    for k in ("updn_mismatch_pct", "i_up_ua", "i_dn_ua", "dump_track_up_mv", "dump_track_dn_mv",
              "dump_track_both_mv", "dump_track_idle_mv", "dump_track_mv", "both_on_mismatch_pct"):
        assert fig[k] == pytest.approx(want[k], rel=1e-5), k
    # by hand from the printed lines: i_up 9.399720e-06, i_dn 9.382114e-06
    assert fig["updn_mismatch_pct"] == pytest.approx(200 * (9.399720 - 9.382114) / (9.399720 + 9.382114), rel=1e-6)
    assert fig["dump_track_mv"] == pytest.approx(21.8986, rel=1e-4)  # UP on: dmp 21.9 mV below out


def _lines(i_up=10.1e-6, i_dn=9.9e-6, trk=(-0.02, 0.015, -0.001, 0.002), i_both=0.2e-6, i_idle=1e-12, v_out=0.9):
    names = ["i_up", "trk_up", "i_dn", "trk_dn", "i_both", "trk_both", "i_idle", "trk_idle", "v_out"]
    vals = [i_up, trk[0], i_dn, trk[1], i_both, trk[2], i_idle, trk[3], v_out]
    return "\n".join(f"{n} = {v:.6e}" for n, v in zip(names, vals)) + "\n"


def test_pump_mismatch_sign_both_orders():
    a = pm.figures(_lines(10.1e-6, 9.9e-6), 0.9)
    b = pm.figures(_lines(9.9e-6, 10.1e-6), 0.9)
    assert a["updn_mismatch_pct"] == pytest.approx(2.0)
    assert b["updn_mismatch_pct"] == pytest.approx(-2.0)
    assert a["i_up_ua"] == pytest.approx(10.1) and a["i_dn_ua"] == pytest.approx(9.9)


def test_pump_worst_tracking_picks_the_largest_magnitude_in_any_order():
    for trk, worst in (((-0.02, 0.015, -0.001, 0.002), 20.0), ((0.015, -0.03, -0.001, 0.002), 30.0),
                       ((0.001, 0.002, 0.004, -0.05), 50.0), ((0.0, 0.0, 0.045, 0.0), 45.0)):
        fig = pm.figures(_lines(trk=trk), 0.9)
        assert fig["dump_track_mv"] == pytest.approx(worst)
    assert pm.worst_track_mv({"up": 0.001, "dn": -0.003, "both": 0.002, "idle": 0.0}) == pytest.approx(3.0)
    with pytest.raises(BlockMeasError):
        pm.worst_track_mv({"up": 0.001, "dn": -0.003})  # a state missing


@pytest.mark.parametrize("kw, match", [
    (dict(i_up=-10e-6), "positive"),          # UP's sign flipped (steering or source polarity wrong)
    (dict(i_dn=-10e-6), "positive"),
    (dict(v_out=0.6), "not held"),            # output not where the bench put it
    (dict(i_idle=1e-6), "dumped"),            # current into out with both sources dumped
])
def test_pump_figures_bad_values_raise(kw, match):
    with pytest.raises(BlockMeasError, match=match):
        pm.figures(_lines(**kw), 0.9)


def test_pump_figures_missing_or_garbled_raise():
    good = _lines()
    with pytest.raises(MeasMissing):
        pm.figures(good.replace("trk_dn", "trk_dm"), 0.9)           # missing
    with pytest.raises(MeasMissing):
        pm.figures(good.replace("1.010000e-05", "nan"), 0.9)        # not finite
    with pytest.raises(MeasMissing):
        pm.figures(good + "i_up = 1.0e-05\n", 0.9)                  # printed twice
    with pytest.raises(MeasMissing):
        pm.figures("", 0.9)


def test_check_ngspice_text():
    pm.check_ngspice_text(text("pump_mm_tt_0p9_s1.log"), "case")     # the real run is clean
    for bad in ("Warning: singular matrix:  check node x1.a2\n", "Error: no such vector i_up\n",
                "Warning: source stepping failed\nsimulation(s) aborted\n", "doAnalyses: TRAN:  Timestep too small\n"):
        with pytest.raises(BlockMeasError):
            pm.check_ngspice_text("ok line\n" + bad, "x")
    with pytest.raises(BlockMeasError):
        pm.check_ngspice_text("", "x")


def test_header_params():
    hv = pm.header_params(text("header_tt_0p9_s1.spice"))
    assert hv == {"vdd": 1.8, "vctrl": 0.9, "MC_MM_SWITCH": 1.0}
    h = text("header_tt_0p9_s1.spice")
    with pytest.raises(BlockMeasError):
        pm.header_params(h.replace(".param vctrl=0.9", ""))         # missing
    with pytest.raises(BlockMeasError):
        pm.header_params(h + ".param vdd=1.7\n")                    # twice
    with pytest.raises(BlockMeasError):
        pm.header_params(h.replace("MC_MM_SWITCH=1", "MC_MM_SWITCH=2"))


def test_pump_bench_fails_without_inputs(tmp_path):
    env = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "none.spice"), SIGNOFF_NETLIST=str(tmp_path / "n.spice"),
               SIGNOFF_DIR=str(tmp_path), SIGNOFF_VCTRL="0.9", SIGNOFF_VDD="1.8")
    p = subprocess.run([sys.executable, str(ROOT / "benches/pump/pump_bench.py")], env=env,
                       capture_output=True, text=True)
    assert p.returncode != 0 and "missing" in (p.stdout + p.stderr)
    env.pop("SIGNOFF_VCTRL")
    p = subprocess.run([sys.executable, str(ROOT / "benches/pump/pump_bench.py")], env=env,
                       capture_output=True, text=True)
    assert p.returncode != 0 and "SIGNOFF_VCTRL" in (p.stdout + p.stderr)


# ---------------------------------------------------------------- preset released

def test_release_figures_known_answer():
    r = pm.release_figures(text("preset_release_orig_ff_T125.log"), "case")
    # printed by preset_release.py: leak_max_na = 387.1, cap_max_ff = 228.3 (earlier cell, ff, 125 C)
    assert r["leak_0p6_na"] == pytest.approx(-387.137, rel=1e-5)
    assert r["leak_max_na"] == pytest.approx(387.137, rel=1e-5)
    assert r["cap_max_ff"] == pytest.approx(228.3057, rel=1e-5)
    assert r["cap_0p6_ff"] == pytest.approx(223.2315, rel=1e-5)


def test_release_figures_worst_in_both_orders_and_bad():
    def mk(ilk, cap):
        return "".join(f"ilk_{s} = {i:.6e}\nidd_{s} = 1.0e-09\ncap_{s} = {c:.6e}\n"
                       for s, i, c in zip(pm.RELEASE_V, ilk, cap))
    a = pm.release_figures(mk((1e-9, -5e-9, 2e-9), (10e-15, 12e-15, 30e-15)))
    b = pm.release_figures(mk((-5e-9, 2e-9, 1e-9), (30e-15, 12e-15, 10e-15)))
    assert a["leak_max_na"] == pytest.approx(5.0) and b["leak_max_na"] == pytest.approx(5.0)
    assert a["cap_max_ff"] == pytest.approx(30.0) and b["cap_max_ff"] == pytest.approx(30.0)
    with pytest.raises(BlockMeasError):
        pm.release_figures(mk((1e-9, 1e-9, 1e-9), (10e-15, -12e-15, 10e-15)))   # sign of the AC current
    with pytest.raises(MeasMissing):
        pm.release_figures(mk((1e-9, 1e-9, 1e-9), (10e-15, 12e-15, 10e-15)).replace("cap_1p2", "cap_1p3"))


def test_corner_header():
    h = ch.header_text("ss")
    assert ".temp 125" in h and ".param vdd=1.71" in h and "parameters_fet_ss.spice" in h
    assert "res_high__cap_high.spice" in h and ".param MC_MM_SWITCH=0" in h
    h = ch.header_text("ff", temp=125, mismatch=True)
    assert ".temp 125" in h and ".param vdd=1.89" in h and ".param MC_MM_SWITCH=1" in h
    assert "res_low__cap_low.spice" in h
    assert pm.header_params(h + ".param vctrl=0.6\n")["vdd"] == 1.89
    with pytest.raises(ValueError):
        ch.header_text("fs")
