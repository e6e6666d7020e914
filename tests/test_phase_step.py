"""Known-answer tests of python/ustapll/phase_step.py against the second-order type-II loop, where the error has a closed
form: with Zt = R1 + 1/(s C1), wn^2 = Icp Kvco / (N C1), 2 zeta wn = Icp Kvco R1 / N and
    E(s) = s^2 / (s^2 + 2 zeta wn s + wn^2) * (e0 / s - df / (N f_ref s^2))."""
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
from ustapll import phase_step as ps  # noqa: E402

ICP, KV, N, FREF = 40e-6, 300e6, 9.3, 100e6
R1, C1 = 6e3, 150e-12
# the second-order limit: no C2, no R3-C3 pole (tiny values that do not move the answer)
LPF2 = (R1, C1, 1e-17, 1.0, 1e-18)


def closed_form(t, e0, df):
    wn = math.sqrt(ICP * KV / (N * C1))
    zeta = ICP * KV * R1 / N / (2 * wn)
    a = zeta * wn
    if zeta < 1:
        wd = wn * math.sqrt(1 - zeta ** 2)
        step = e0 * np.exp(-a * t) * (np.cos(wd * t) - a / wd * np.sin(wd * t))
        freq = -df / (N * FREF) / wd * np.exp(-a * t) * np.sin(wd * t)
    else:
        r1, r2 = -a + wn * math.sqrt(zeta ** 2 - 1), -a - wn * math.sqrt(zeta ** 2 - 1)
        step = e0 * (r1 * np.exp(r1 * t) - r2 * np.exp(r2 * t)) / (r1 - r2)
        freq = -df / (N * FREF) * (np.exp(r1 * t) - np.exp(r2 * t)) / (r1 - r2)
    return step + freq


@pytest.mark.parametrize("e0,df", [(1.3e-9, 0.0), (-1.3e-9, 0.0), (0.0, 2e6), (0.0, -2e6), (1e-9, 3e6)])
def test_second_order_known_answer(e0, df):
    t = np.linspace(0, 2e-6, 20001)
    e, ferr = ps.phase_error(t, LPF2, 0.0, ICP, KV, N, FREF, e0, df)
    ref = closed_form(t, e0, df)
    scale = max(abs(e0), abs(df) / (N * FREF) * 1e-7, 1e-12)
    assert np.max(np.abs(e - ref)) < 2e-3 * scale
    # the frequency error starts at df (the VCO's own offset) and is -N f_ref de/dt of the closed form
    assert ferr[0] == pytest.approx(df, abs=1.0)
    fref = -N * FREF * np.gradient(ref, t)
    assert np.max(np.abs(ferr[10:-10] - fref[10:-10])) < 5e-3 * np.max(np.abs(fref))


def test_factor_two_in_pump_current_is_seen():
    t = np.linspace(0, 1e-6, 10001)
    e1, _ = ps.phase_error(t, LPF2, 0.0, ICP, KV, N, FREF, 1e-9, 0.0)
    e2, _ = ps.phase_error(t, LPF2, 0.0, 2 * ICP, KV, N, FREF, 1e-9, 0.0)
    ref = closed_form(t, 1e-9, 0.0)
    assert np.max(np.abs(e1 - ref)) < 2e-12
    assert np.max(np.abs(e2 - ref)) > 50e-12


def test_first_lock_window():
    t_ref = 10e-9
    t = np.arange(0, 1e-6, 0.1e-9)
    f_out = 930e6
    # constant 100 ps: met by the end of the first 20-cycle window; 200 ps: never; both orders of two levels
    assert ps.first_lock(t, np.full(t.size, 100e-12), np.zeros(t.size), f_out, t_ref) == pytest.approx(
        t[1999])
    assert ps.first_lock(t, np.full(t.size, 200e-12), np.zeros(t.size), f_out, t_ref) is None
    # 400 ps to 0.5 us, then 50 ps: a 200 ns window (2000 samples) may hold x samples at 400 ps with a mean of
    # 50 + 350 x / 2000 <= 150 ps (x <= 571) and halves 350 x / 1000 <= 30 ps apart (x <= 85): the first window
    # starts at sample 5000 - 85 and ends at sample 4915 + 1999
    e = np.where(t < 0.5e-6, 400e-12, 50e-12)
    assert ps.first_lock(t, e, np.zeros(t.size), f_out, t_ref) == pytest.approx(t[6914])
    e_rev = np.where(t < 0.5e-6, 50e-12, 400e-12)
    assert ps.first_lock(t, e_rev, np.zeros(t.size), f_out, t_ref) == pytest.approx(t[1999])
    # a drift of 60 ps between halves fails; a frequency error of 0.2 % fails
    ramp = 60e-12 * (t / 100e-9)
    assert ps.first_lock(t, ramp - ramp.mean(), np.zeros(t.size), f_out, t_ref) is None
    assert ps.first_lock(t, np.zeros(t.size), np.full(t.size, 2e-3 * f_out), f_out, t_ref) is None


@pytest.mark.parametrize("rel, ok", [(1.5e-3, False), (-1.5e-3, False), (0.7e-3, True), (-0.7e-3, True)])
def test_first_lock_frequency_tolerance(rel, ok):
    # the default tolerance is 0.1 %: 0.15 % fails, 0.07 % passes
    t = np.arange(0, 1e-6, 0.1e-9)
    got = ps.first_lock(t, np.zeros(t.size), np.full(t.size, rel * 930e6), 930e6, 10e-9)
    assert (got is not None) is ok


def test_load_adds_to_c3():
    # the load on vctrl is in parallel with C3: (C3, load) gives the response of (C3 + load, no load)
    t = np.linspace(0, 1e-6, 10001)
    r1, c1, c2, r3, c3 = ps.LPF
    with_load, _ = ps.phase_error(t, ps.LPF, 30e-15, ICP, KV, N, FREF, 1e-9, 0.0)
    merged, _ = ps.phase_error(t, (r1, c1, c2, r3, c3 + 30e-15), 0.0, ICP, KV, N, FREF, 1e-9, 0.0)
    bare, _ = ps.phase_error(t, ps.LPF, 0.0, ICP, KV, N, FREF, 1e-9, 0.0)
    assert np.max(np.abs(with_load - merged)) < 1e-16
    assert np.max(np.abs(with_load - bare)) > 1e-12
    # ten times the load moves the response ten times as far (in this small-change range)
    big, _ = ps.phase_error(t, ps.LPF, 300e-15, ICP, KV, N, FREF, 1e-9, 0.0)
    ratio = np.max(np.abs(big - bare)) / np.max(np.abs(with_load - bare))
    assert 7 < ratio < 13


def test_main_prints_the_lock_time(capsys):
    assert ps.main(["--kvco-mhz-per-v", "275", "--icp-ua", "40", "--n", "9.3", "--step-ns", "0.6048",
                    "--df-mhz", "0", "--t-us", "1.1"]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    # the units of the command line (MHz/V, uA, ns, fF) reach the model as Hz/V, A, s and F
    t = np.linspace(0.0, 1.1e-6, 11001)
    e, ferr = ps.phase_error(t, ps.LPF, ps.CLOAD_F, 40e-6, 275e6, 9.3, 100e6, 0.6048e-9, 0.0)   # main's default load
    t_lock = ps.first_lock(t, e, ferr, 930e6, 10e-9)
    assert float(out["lock_criterion_met_ns"]) == pytest.approx(t_lock * 1e9, abs=0.5)
    assert 300e-9 < t_lock < 617e-9          # before the loop bench's 40-cycle window (61.7 cycles)
    assert float(out["peak_phase_error_ps"]) == pytest.approx(604.8, abs=0.1)
    # a loop that cannot lock within the time given exits 1
    assert ps.main(["--kvco-mhz-per-v", "20", "--icp-ua", "2", "--n", "9.3", "--step-ns", "1",
                    "--df-mhz", "0", "--t-us", "1"]) == 1


def test_bad_input_fails():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(ValueError):
        ps.phase_error(t[1:], LPF2, 0.0, ICP, KV, N, FREF, 1e-9, 0.0)
    with pytest.raises(ValueError):
        ps.phase_error(t, LPF2, 0.0, -ICP, KV, N, FREF, 1e-9, 0.0)
    with pytest.raises(ValueError):
        ps.first_lock(t, np.full(t.size, np.nan), np.zeros(t.size), 930e6, 10e-9)
    with pytest.raises(ValueError):
        ps.first_lock(t, np.zeros(t.size - 1), np.zeros(t.size), 930e6, 10e-9)
    with pytest.raises(SystemExit):
        ps.main(["--kvco-mhz-per-v", "284", "--icp-ua", "40", "--n", "9.3", "--step-ns", "1", "--df-mhz", "0",
                 "--lpf", "1,2,x,4,5"])
    with pytest.raises(SystemExit):
        ps.main(["--kvco-mhz-per-v", "0", "--icp-ua", "40", "--n", "9.3", "--step-ns", "1", "--df-mhz", "0"])


def test_default_filter_is_analog_lpf_design():
    # R and C from analog/lpf.sp's drawn geometry (python/ustapll/loop_filter.py's kit formulas, nominal) and the load on cp
    # that its design run names (--cp-load-ff): the defaults must be that filter, within 0.1 %
    import re
    from ustapll import loop_filter as lf
    text = (ROOT / "analog" / "lpf.sp").read_text()
    geo = {}
    for name in ("C1", "C2", "C3"):
        m = re.search(rf"^X{name} \S+ \S+ sky130_fd_pr__cap_mim_m3_1 w=([0-9.]+) l=([0-9.]+)", text, re.M)
        assert m, f"no X{name} in analog/lpf.sp"
        geo[name] = lf.MIM_CA * (float(m.group(1)) + lf.MIM_DW) * (float(m.group(2)) + lf.MIM_DW)
    for name in ("R1", "R3"):
        m = re.search(rf"^X{name} \S+ \S+ \S+ sky130_fd_pr__res_high_po_1p41 l=([0-9.]+)", text, re.M)
        assert m, f"no X{name} in analog/lpf.sp"
        weff = 1.41 + lf.RHPO_DW
        geo[name] = lf.RHPO_RS * (float(m.group(1)) + lf.RHPO_DL) / weff + lf.RHPO_RH / (weff + 0.1558)
    load = re.search(r"--cp-load-ff ([0-9.]+)", text)
    assert load, "analog/lpf.sp names no --cp-load-ff"
    want = (geo["R1"], geo["C1"], geo["C2"] + float(load.group(1)) * 1e-15, geo["R3"], geo["C3"])
    for got, w in zip(ps.LPF, want):
        assert got == pytest.approx(w, rel=1e-3)
    cl = re.search(r"--cload-ff ([0-9.]+)", text)
    assert cl and ps.CLOAD_F == pytest.approx(float(cl.group(1)) * 1e-15)


def test_agrees_with_the_discrete_loop_of_linloop():
    # the same loop (the design point) as the cycle-averaged pump here and as linloop's charge per cycle: at the
    # reference edges the two steps differ by at most 3.5 % of the step (the averaged pump acts half a cycle late
    # at the start) and undershoot alike
    from ustapll import linloop as ll
    r1, c1, c2, r3, c3 = ps.LPF
    # the design point of analog/lpf.sp: 40.24 uA, Kvco0 163.7 MHz/V, N 9.3
    p = ll.LoopParams(f_ref_hz=FREF, n_div=9.3, kvco_hz_per_v=163.7e6, i_pump_a=40.24e-6, pfd_gain=1.0,
                      r1_ohm=r1, c1_f=c1, c2_f=c2, r3_ohm=r3, c3_f=c3 + ps.CLOAD_F)
    n = 300
    t = np.linspace(0, n / FREF, n * 100 + 1)
    e, _ = ps.phase_error(t, ps.LPF, ps.CLOAD_F, 40.24e-6, 163.7e6, 9.3, FREF, 1.0, 0.0)
    ec, ed = e[::100][:n], ll.step_response(p, n)
    assert np.max(np.abs(ec - ed)) < 0.035
    assert ec.min() == pytest.approx(ed.min(), abs=1e-3)
    assert int(np.argmin(ec)) == pytest.approx(int(np.argmin(ed)), abs=2)
