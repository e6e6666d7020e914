"""Tests of python/ustapll/loop_filter.py: its own known-answer self-test, the sizing by phase margin and by a placed
zero (--zero-mhz), the load on cp (--cp-load-ff), the limits on the result, the noise figures against closed
forms, and bad input."""
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
from ustapll import loop_filter as lf  # noqa: E402

BASE = ["--kvco-mhz-per-v", "284.3", "--icp-ua", "40.33", "--n", "9.3", "--bw-mhz", "2"]


def run(args):
    r = subprocess.run([sys.executable, "-m", "ustapll.loop_filter"] + args, capture_output=True, text=True)
    vals = {}
    for line in r.stdout.splitlines():
        k, _, v = line.partition(" = ")
        vals[k] = float(v)
    return r.returncode, vals, r.stderr


def test_self_test_passes():
    code, vals, _ = run(["--self-test"])
    assert code == 0 and vals["self_test_failures"] == 0


def test_phase_margin_sizing_keeps_its_known_design():
    # the first filter's sizing (60 deg, third pole 4.5x crossover, C2/C3 = 3, 30 fF on vctrl)
    code, v, _ = run(BASE)
    assert code == 0
    assert v["r1_kohm"] == pytest.approx(6.397, rel=2e-3)
    assert v["c1_pf"] == pytest.approx(157.9, rel=2e-3)
    assert v["c2_pf"] == pytest.approx(2.878, rel=2e-3)
    assert v["c2_drawn_pf"] == v["c2_pf"]
    assert v["phase_margin_deg"] == pytest.approx(60, abs=0.5)
    assert v["closed_loop_bw_mhz"] == pytest.approx(2, rel=0.01)
    assert v["zero_mhz"] == pytest.approx(v["crossover_mhz"] / v["spread_b"], rel=0.01)


def test_placed_zero_lands_and_sets_the_margin():
    code, v, _ = run(BASE + ["--p3", "10", "--c3-ratio", "1", "--zero-mhz", "0.2"])
    assert code == 0
    assert v["zero_mhz"] == pytest.approx(0.2, rel=2e-3)
    assert v["closed_loop_bw_mhz"] == pytest.approx(2, rel=0.01)
    # a higher zero costs phase margin: the same loop with the zero at 0.17 MHz has more
    code2, v2, _ = run(BASE + ["--p3", "10", "--c3-ratio", "1", "--zero-mhz", "0.17"])
    assert code2 == 0 and v2["phase_margin_deg"] > v["phase_margin_deg"] + 1
    # the third pole at 10x crossover with C3 = C2
    assert v["pole3_mhz"] == pytest.approx(10 * v["crossover_mhz"], rel=0.05)
    assert v["c3_pf"] == pytest.approx(v["c2_pf"], rel=1e-3)


def test_limits_on_the_result_fail_the_run():
    code, _, err = run(BASE + ["--p3", "10", "--c3-ratio", "1", "--zero-mhz", "0.35"])
    assert code == 2 and "phase margin" in err
    code, _, err = run(BASE + ["--peak-max-db", "0.5"])
    assert code == 2 and "peaking" in err
    code, _, _ = run(BASE + ["--zero-mhz", "5"])       # zero above the crossover
    assert code == 2


def test_load_on_cp_is_taken_off_the_drawn_c2():
    code, v, _ = run(BASE + ["--cp-load-ff", "500"])
    assert code == 0
    assert v["c2_drawn_pf"] == pytest.approx(v["c2_pf"] - 0.5, abs=2e-3)
    assert v["c2_mim_w_um"] == pytest.approx(math.sqrt(v["c2_drawn_pf"] * 1e-12 / lf.MIM_CA) - lf.MIM_DW,
                                             rel=2e-3)
    code, _, _ = run(BASE + ["--cp-load-ff", "5000"])  # more than C2
    assert code == 2


@pytest.mark.parametrize("extra", [["--zero-mhz", "0"], ["--zero-mhz", "-0.2"], ["--cp-load-ff", "-1"],
                                   ["--zero-mhz", "nan"], ["--int-lo-mhz", "60"], ["--pm-min-deg", "0"]])
def test_bad_input_fails(extra):
    code, _, _ = run(BASE + extra)
    assert code != 0


def test_missing_input_fails():
    code, _, _ = run(["--kvco-mhz-per-v", "284.3", "--icp-ua", "40.33", "--bw-mhz", "2"])
    assert code != 0


def test_vco_noise_first_order_known_answer():
    # L = fc/(j f): a 1/f^2 spectrum becomes 1/(f^2 + fc^2)
    fc, flo, fhi = 1e6, 1e4, 5e7
    f = np.logspace(3, 9, 200001)
    want2 = 10 * math.log10((math.atan(fhi / fc) - math.atan(flo / fc)) / fc / (1 / fc - 1 / fhi))
    assert lf.vco_noise_db(f, fc / (1j * f), 2, fc, flo, fhi) == pytest.approx(want2, abs=0.01)
    # 1/f^3: int f^-1/(f^2 + fc^2) = ln(f^2/(f^2 + fc^2))/(2 fc^2), against (1/fc^2 - 1/fhi^2)/2 above fc
    g = lambda x: math.log(x * x / (x * x + fc * fc)) / (2 * fc * fc)
    want3 = 10 * math.log10((g(fhi) - g(flo)) / ((1 / fc ** 2 - 1 / fhi ** 2) / 2))
    assert lf.vco_noise_db(f, fc / (1j * f), 3, fc, flo, fhi) == pytest.approx(want3, abs=0.01)
    with pytest.raises(ValueError):
        lf.vco_noise_db(f[:5], fc / (1j * f[:5]), 2, fc, flo, fhi)


def test_r3_noise_kt_over_c_and_open_loop_jitter():
    k, t = lf.K_BOLTZMANN, 300.0
    r3, c3, cl = 30e3, 1e-12, 30e-15
    f = np.logspace(0, 12, 200001)
    _, h3 = lf.r_noise_transfer(f, 6e3, 1e-15, 1.0, r3, c3, cl)
    v2 = np.trapezoid(4 * k * t * r3 * np.abs(h3) ** 2, f)
    assert v2 == pytest.approx(k * t / (c3 + cl), rel=0.01)
    # with cp held by a huge C2 the loop gain vanishes: S_phi = (Kvco/f)^2 4kTR3 / (1 + (f/fp)^2)
    kv, n, fref, flo, fhi = 200e6, 9.3, 100e6, 1e4, 5e7
    p = (6e3, 1e-15, 1.0, r3, c3, cl)
    fp = 1 / (2 * math.pi * r3 * (c3 + cl))
    phi2 = 4 * k * t * r3 * kv ** 2 * ((1 / flo - 1 / fhi) - (math.atan(fhi / fp) - math.atan(flo / fp)) / fp)
    want = math.sqrt(phi2) / (2 * math.pi * n * fref) * 1e15
    _, j3 = lf.r_jitter_fs(p, 1e-9, kv, n, fref, t, flo, fhi)
    assert j3 == pytest.approx(want, rel=0.01)
    # R1 of the same filter: jitter goes with sqrt(R1) when R1 is negligible against the capacitors' impedance
    p1 = (1e3, 1e-9, 1e-12, 1.0, 1e-15, 0.0)
    p2 = (4e3, 1e-9, 1e-12, 1.0, 1e-15, 0.0)
    a1, _ = lf.r_jitter_fs(p1, 1e-9, kv, n, fref, t, flo, 1e6)
    a2, _ = lf.r_jitter_fs(p2, 1e-9, kv, n, fref, t, flo, 1e6)
    assert a2 / a1 == pytest.approx(2.0, rel=0.02)
