#!/usr/bin/env python3
"""Linear model of ustapll's loop after the start: the phase error that follows a reference phase step and a start
frequency error, and when it meets the loop bench's lock criterion.

Phase domain, tri-state PFD and pump of total current Icp, third-order passive filter Zt: the loop of
python/ustapll/linloop.py with the pump's charge averaged over each reference cycle (linloop.step_response is the
same loop with the charge put on cp at each reference edge; tests/test_phase_step.py compares the two):
    L(s) = Icp * Kvco * Zt(s) / (N * s)
The phase error e is the reference edge minus the divided edge, in seconds (a channel late gives e > 0 here, as
a positive pump current raises vctrl and speeds the VCO). A reference phase step e0 and a VCO that runs df above
N * f_ref at the start give
    E(s) = (e0 / s - df / (N * f_ref * s^2)) / (1 + L(s)).
The VCO's frequency error is -N * f_ref * de/dt (the reference edge does not move after the step).
Lock criterion, as in benches/loop/loop.py: over a window of 20 reference cycles, the mean phase error is within
150 ps, the means of the window's two halves differ by at most 30 ps, and the mean frequency error is within
0.1 % of N * f_ref. The time printed is the end of the first window that meets it.

The default filter is analog/lpf.sp's design (LPF, CLOAD_F; the test checks them against its drawn geometry).

Usage: build/venv/bin/python -m ustapll.phase_step --kvco-mhz-per-v K --icp-ua I --n 9.3 --step-ns E0 --df-mhz DF
                                                 [--lpf R1,C1,C2,R3,C3] [--cload-ff 36] [--t-us 3]
Prints `name = number` lines; exits non-zero on bad input. A linear model: no quantization noise, no pump or PFD
non-linearity, no band or cycle slips.
"""
import argparse
import math
import sys

import numpy as np

# analog/lpf.sp's design values: R1 (ohm), C1, C2 as cp sees it (the drawn 0.781 pF and the 495 fF of idle pump
# slices, wire and preset switches), R3 (ohm), C3 drawn (F); and vctrl's load beside C3 (the scaled V2I's gate and
# wire, 58 fF). tests/test_phase_step.py checks them against the file's drawn geometry.
LPF = (11.24e3, 111.6e-12, 1.276e-12, 12.5e3, 1.276e-12)
CLOAD_F = 58e-15


def phase_error(t, lpf, cl, icp, kvco, n, f_ref, e0, df):
    """e(t) in seconds at the times t (s, from the release, an even grid from 0), and the VCO's frequency error
    (Hz). The loop as a linear state equation, solved exactly on the grid (matrix exponential of the balanced
    matrix):
        states v1 (C1), vcp (C2, the pump node), vc (C3 with the load, vctrl), e
        pump current  i = Icp * f_ref * e            (the average over a reference cycle)
        C2 dvcp/dt = i - (vcp - v1)/R1 - (vcp - vc)/R3,   C1 dv1/dt = (vcp - v1)/R1,
        C3 dvc/dt = (vcp - vc)/R3,                       de/dt = -(Kvco vc + df) / (N f_ref)."""
    from scipy.linalg import expm, matrix_balance
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 3 or t[0] != 0 or not np.all(np.diff(t) > 0):
        raise ValueError("t must be an increasing grid that starts at 0")
    dt = t[1] - t[0]
    if not np.allclose(np.diff(t), dt, rtol=1e-6, atol=0):
        raise ValueError("t must be an even grid")
    if not (icp > 0 and kvco > 0 and n > 0 and f_ref > 0):
        raise ValueError("icp, kvco, n and f_ref must be positive")
    r1, c1, c2, r3, c3 = lpf
    c3t = c3 + cl
    g1, g3 = 1 / r1, 1 / r3
    # x = [v1, vcp, vc, e]
    a = np.array([
        [-g1 / c1, g1 / c1, 0.0, 0.0],
        [g1 / c2, -(g1 + g3) / c2, g3 / c2, icp * f_ref / c2],
        [0.0, g3 / c3t, -g3 / c3t, 0.0],
        [0.0, 0.0, -kvco / (n * f_ref), 0.0],
    ])
    b = np.array([0.0, 0.0, 0.0, -df / (n * f_ref)])
    # exact step of x' = A x + b: augment with a constant state
    m = np.zeros((5, 5))
    m[:4, :4] = a
    m[:4, 4] = b
    # The states mix volts and seconds, and C2 and C3 put fast poles beside the loop's slow ones: at a 0.1 ns step
    # the matrix's entries span 16 decades with the default filter (more with a smaller C2 or C3), where scaling and
    # squaring without balancing can lose the slow terms. Balanced first: B = T^-1 (M dt) T with T diagonal in
    # powers of 2 (exact), and exp(M dt) = T exp(B) T^-1.
    bal, (scale, _) = matrix_balance(m * dt, permute=False, separate=True)
    phi = expm(bal) * scale[:, None] / scale[None, :]
    x = np.array([0.0, 0.0, 0.0, e0, 1.0])
    out = np.empty((t.size, 5))
    for k in range(t.size):
        out[k] = x
        x = phi @ x
    e = out[:, 3]
    ferr = kvco * out[:, 2] + df
    return e, ferr


def first_lock(t, e, ferr, f_out, t_ref, cycles=20, window=150e-12, drift=30e-12, f_tol=1e-3):
    """End time of the first window of `cycles` reference cycles that meets the lock criterion, or None."""
    t, e, ferr = (np.asarray(x, dtype=float) for x in (t, e, ferr))
    if not (t.shape == e.shape == ferr.shape) or t.size < 3 or not np.all(np.isfinite(e)):
        raise ValueError("t, e and ferr must be finite arrays of one length")
    dt = t[1] - t[0]
    if not np.allclose(np.diff(t), dt):
        raise ValueError("t must be an even grid")
    w = int(round(cycles * t_ref / dt))
    if w < 2 or w > t.size:
        raise ValueError("the window does not fit the grid")
    h = w // 2
    for k in range(w, t.size + 1):
        seg = e[k - w:k]
        if (abs(seg.mean()) <= window and abs(seg[:h].mean() - seg[h:].mean()) <= drift
                and abs(ferr[k - w:k].mean()) <= f_tol * f_out):
            return float(t[k - 1])
    return None


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--kvco-mhz-per-v", type=float, required=True)
    ap.add_argument("--icp-ua", type=float, required=True, help="total pump current, all slices")
    ap.add_argument("--n", type=float, required=True)
    ap.add_argument("--step-ns", type=float, required=True, help="reference phase step e0 (ns)")
    ap.add_argument("--df-mhz", type=float, required=True, help="VCO frequency above N f_ref at the start")
    ap.add_argument("--lpf", default=",".join(f"{v:.6g}" for v in LPF), help="R1,C1,C2,R3,C3 in ohm and F")
    ap.add_argument("--cload-ff", type=float, default=CLOAD_F * 1e15)
    ap.add_argument("--f-ref-mhz", type=float, default=100.0)
    ap.add_argument("--t-us", type=float, default=3.0)
    a = ap.parse_args(argv)
    try:
        lpf = tuple(float(x) for x in a.lpf.split(","))
    except ValueError:
        ap.error("--lpf takes five numbers")
    if len(lpf) != 5 or not all(v > 0 and math.isfinite(v) for v in lpf):
        ap.error("--lpf takes five positive numbers")
    for k in ("kvco_mhz_per_v", "icp_ua", "n", "f_ref_mhz", "t_us"):
        if not getattr(a, k) > 0:
            ap.error(f"{k} must be positive")
    f_ref = a.f_ref_mhz * 1e6
    t = np.linspace(0.0, a.t_us * 1e-6, int(round(a.t_us * 1e-6 / 0.1e-9)) + 1)
    e, ferr = phase_error(t, lpf, a.cload_ff * 1e-15, a.icp_ua * 1e-6, a.kvco_mhz_per_v * 1e6, a.n, f_ref,
                          a.step_ns * 1e-9, a.df_mhz * 1e6)
    lock = first_lock(t, e, ferr, a.n * f_ref, 1 / f_ref)
    print(f"peak_phase_error_ps = {np.abs(e).max() * 1e12:.1f}")
    for tu in (0.5, 1.0, 1.5):
        if tu <= a.t_us:
            print(f"phase_error_at_{str(tu).replace('.', 'p')}us_ps = {e[np.searchsorted(t, tu * 1e-6)] * 1e12:.1f}")
    if lock is None:
        print(f"note: the lock criterion is not met within {a.t_us} us")
        return 1
    print(f"lock_criterion_met_ns = {lock * 1e9:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
