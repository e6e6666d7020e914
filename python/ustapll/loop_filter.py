#!/usr/bin/env python3
"""Loop-filter sizing for ustapll's third-order passive filter (analog/lpf.sp).

Topology (pins vss cp vctrl):  C1 in series with R1 from cp to vss, C2 from cp to vss,
R3 from cp to vctrl, C3 from vctrl to vss; vctrl also carries the V2I gate and wire (--cload-ff).

Open loop (phase domain, tri-state PFD + pump of total current Icp; python/ustapll/linloop.py's loop, which
every bench uses, with an ideal PFD):
    L(s) = Icp * Kvco * Zt(s) / (N * s),   Zt(s) = Vctrl(s) / Icp(s)
with Kvco in Hz/V (the PFD gain Icp/(2 pi) A/rad and the VCO 2 pi Kvco rad/s/V cancel the 2 pi).
Closed loop (reference phase to output phase, divided by N):  T(s) = L / (1 + L).

Sizing: for a crossover wc and a zero/pole spread b, the zero is wc/b and the C1/C2 pole wc*b;
the third pole R3*C3 sits at --p3 times wc with C3 = C2 / --c3-ratio; all capacitances are
scaled so that |L(j wc)| = 1. b is then found by bisection for the requested phase margin
(computed from L itself, third pole and load included) and wc by bisection for the requested
closed-loop -3 dB bandwidth (computed from |T(j w)|). With --zero-mhz the zero is placed there
instead (b = wc / (2 pi zero) at each trial crossover) and the phase margin is a result. Either
way the result must meet --pm-min-deg and --peak-max-db, or the script fails. --cp-load-ff is a
capacitance already on cp (the idle pump slices' outputs): it is part of the designed C2, and the
drawn C2 is the rest. Every figure printed is computed from the transfer function with numpy;
nothing is taken from a rule of thumb without that check.

Noise figures (printed with the sizing, for choosing the zero):
  vco_noise_f2_db, vco_noise_f3_db: an oscillator phase noise of slope 1/f^2 (white) and 1/f^3
    (flicker) through the closed loop's error transfer 1/(1 + L), integrated over --int-lo-mhz ..
    --int-hi-mhz, in dB over the same spectrum integrated from the closed-loop -3 dB bandwidth to
    --int-hi-mhz (an ideal high-pass at the bandwidth: 0 dB). A zero far below the crossover leaves
    a plateau between them that raises these figures.
  r1_jitter_fs, r3_jitter_fs: the rms jitter (fs) at the output, N * --fref-mhz, over the same
    band, from the thermal noise 4kTR of R1 and of R3 (--temp-k) at vctrl, through the VCO's gain
    and 1/(1 + L). R1's noise reaches vctrl as Zt*Y1 (its series source seen as a current into cp),
    R3's as (Y1 + s C2) / (R3 D), D the two-node determinant (see r_noise_transfer).

Geometry (kit model files, sky130A combined models):
  cap_mim_m3_1: C = Ca * (w + dw) * (l + dw), Ca = 2.0 fF/um^2, dw = 0.15 um (nominal; the
    model has no separate perimeter term: the dw growth is its edge contribution).
  res_high_po (w in um, l in um): R = Rs * (l + 0.247) / (w - 0.001) + Rh / (w - 0.001 + 0.1558)
    with Rs = 325 ohm/sq (body) and Rh = 345.83 ohm (one head), nominal.

Usage: build/venv/bin/python -m ustapll.loop_filter --kvco-mhz-per-v K --icp-ua I --n 9.3 --bw-mhz 2 [--zero-mhz Z]
       build/venv/bin/python -m ustapll.loop_filter --self-test     (known-answer checks, prints self_test_failures)
Prints `name = number` lines. Exits non-zero on bad input or when the search does not converge.
"""
import argparse
import math
import sys

import numpy as np

from ustapll import linloop  # the one linear loop of the project

MIM_CA = 2.0e-15      # F/um^2, cap_mim_m3_1 nominal area capacitance
MIM_DW = 0.15         # um, cap_mim_m3_1 nominal width/length growth
RHPO_RS = 325.0       # ohm/sq, res_high_po body sheet resistance, nominal
RHPO_RH = 345.83      # ohm, res_high_po head
RHPO_DL = 0.247       # um, res_high_po length growth
RHPO_DW = -0.001      # um, res_high_po width change (polycd = 0 nominal)
K_BOLTZMANN = 1.380649e-23


F_REF = 100e6         # the reference (the loop's transfer function does not depend on it)


def loop_params(p, icp, kvco, n):
    """python/ustapll/linloop.py's LoopParams of components p = (r1, c1, c2, r3, c3, cl) (C2 the whole capacitance
    on cp, cl the load on vctrl beside C3), an ideal PFD and pump of total current icp, Kvco (Hz/V) and N = n."""
    r1, c1, c2, r3, c3, cl = p
    return linloop.LoopParams(f_ref_hz=F_REF, n_div=n, kvco_hz_per_v=kvco, i_pump_a=icp, pfd_gain=1.0,
                              r1_ohm=r1, c1_f=c1, c2_f=c2, r3_ohm=r3, c3_f=c3 + cl)


def zt(s, r1, c1, c2, r3, c3, cl):
    """Vctrl / Icp of the filter, s an array of complex frequencies (linloop.transimpedance)."""
    return linloop.transimpedance(loop_params((r1, c1, c2, r3, c3, cl), 1.0, 1.0, 1.0), s)


def open_loop(f, p, icp, kvco, n):
    """L at the frequencies f (Hz): linloop.open_loop."""
    return linloop.open_loop(loop_params(p, icp, kvco, n), f)


def figures(p, icp, kvco, n):
    """Crossover (Hz), phase margin (deg), closed-loop -3 dB bandwidth (Hz), peaking (dB)."""
    f = np.logspace(3, 9, 6001)
    lg = open_loop(f, p, icp, kvco, n)
    mag = np.abs(lg)
    i = np.where((mag[:-1] >= 1) & (mag[1:] < 1))[0]
    if len(i) != 1:
        raise ValueError('open loop does not cross unity exactly once')
    i = i[0]
    # log-linear interpolation of the crossover
    a = (np.log(mag[i])) / (np.log(mag[i]) - np.log(mag[i + 1]))
    fc = math.exp(math.log(f[i]) + a * (math.log(f[i + 1]) - math.log(f[i])))
    lc = open_loop(np.array([fc]), p, icp, kvco, n)[0]
    pm = 180.0 + math.degrees(np.angle(lc))
    t = np.abs(lg / (1 + lg))
    peak = 20 * np.log10(t.max())
    j = np.where((t[:-1] >= 1 / math.sqrt(2)) & (t[1:] < 1 / math.sqrt(2)))[0]
    if len(j) == 0:
        raise ValueError('no -3 dB point')
    j = j[-1]
    a = (t[j] - 1 / math.sqrt(2)) / (t[j] - t[j + 1])
    f3 = math.exp(math.log(f[j]) + a * (math.log(f[j + 1]) - math.log(f[j])))
    return fc, pm, f3, peak


def size(wc, b, icp, kvco, n, p3, c3ratio, cl):
    """Components for crossover wc (rad/s) and spread b, scaled to |L(j wc)| = 1 (c2 is the whole
    capacitance on cp beside the C1 branch, loads included)."""
    t2 = b / wc                 # zero R1*C1
    t1 = 1 / (wc * b)           # pole R1*C1*C2/(C1+C2)
    t3 = 1 / (p3 * wc)          # third pole R3*C3
    a0 = 1e-12                  # trial total C1 + C2
    for _ in range(60):
        c2 = a0 * t1 / t2
        c1 = a0 - c2
        r1 = t2 / c1
        c3 = c2 / c3ratio
        r3 = t3 / (c3 + cl)
        p = (r1, c1, c2, r3, c3, cl)
        m = abs(open_loop(np.array([wc / (2 * np.pi)]), p, icp, kvco, n)[0])
        if abs(m - 1) < 1e-9:
            break
        a0 *= m
    return p


def design(icp, kvco, n, bw, pm_target, p3, c3ratio, cl, zero=None):
    """(components, wc, b) for the closed-loop bandwidth bw (Hz): b from the phase margin pm_target
    (deg), or, with zero (Hz) given, b = wc / (2 pi zero)."""
    def pm_for(wc, b):
        return figures(size(wc, b, icp, kvco, n, p3, c3ratio, cl), icp, kvco, n)[1]

    def b_for(wc):
        if zero is not None:
            b = wc / (2 * np.pi * zero)
            if not b > 1.05:
                raise ValueError('the zero is not below the crossover')
            return b
        lo, hi = 1.05, 30.0
        if pm_for(wc, hi) < pm_target:
            raise ValueError('phase margin out of reach with this third pole')
        for _ in range(60):
            mid = math.sqrt(lo * hi)
            if pm_for(wc, mid) < pm_target:
                lo = mid
            else:
                hi = mid
        return hi

    lo, hi = 2 * np.pi * bw / 10, 2 * np.pi * bw * 2
    for _ in range(50):
        wc = math.sqrt(lo * hi)
        b = b_for(wc)
        f3 = figures(size(wc, b, icp, kvco, n, p3, c3ratio, cl), icp, kvco, n)[2]
        if f3 < bw:
            lo = wc
        else:
            hi = wc
    wc = math.sqrt(lo * hi)
    b = b_for(wc)
    return size(wc, b, icp, kvco, n, p3, c3ratio, cl), wc, b


def vco_noise_db(f, lg, slope, f3, f_lo, f_hi):
    """An oscillator phase noise of slope 1/f^slope through 1/(1 + L) (lg: L at the frequencies f,
    Hz, ascending), integrated over f_lo..f_hi, in dB over the same spectrum integrated over
    f3..f_hi (trapezoid in f)."""
    f = np.asarray(f, float)
    e2 = np.abs(1.0 / (1.0 + np.asarray(lg)))**2
    sel = (f >= f_lo) & (f <= f_hi)
    ref = (f >= f3) & (f <= f_hi)
    if sel.sum() < 10 or ref.sum() < 10:
        raise ValueError('too few frequencies in the integration band')
    a = np.trapezoid(e2[sel] * f[sel]**-slope, f[sel])
    b = np.trapezoid(f[ref]**-slope, f[ref])
    return 10 * math.log10(a / b)


def r_noise_transfer(f, r1, c1, c2, r3, c3, cl):
    """(H1, H3): vctrl over a series noise voltage in R1 and in R3, pump open (a current source)."""
    s = 2j * np.pi * np.asarray(f, float)
    y1 = s * c1 / (1 + s * r1 * c1)
    c3t = c3 + cl
    h1 = zt(s, r1, c1, c2, r3, c3, cl) * y1
    ycp = y1 + s * c2
    g3 = 1.0 / r3
    d = ycp * g3 + ycp * s * c3t + g3 * s * c3t
    h3 = ycp / (r3 * d)
    return h1, h3


def r_jitter_fs(p, icp, kvco, n, f_ref, temp_k, f_lo, f_hi):
    """(R1's, R3's) rms output jitter (fs) over f_lo..f_hi: S_phi = (Kvco/f)^2 4kTR |H|^2 |1/(1+L)|^2
    (one-sided), sigma = sqrt(int S_phi df) / (2 pi N f_ref)."""
    r1, c1, c2, r3, c3, cl = p
    f = np.logspace(math.log10(f_lo), math.log10(f_hi), 4001)
    lg = open_loop(f, p, icp, kvco, n)
    e2 = np.abs(1.0 / (1.0 + lg))**2
    h1, h3 = r_noise_transfer(f, *p)
    out = []
    for r, h in ((r1, h1), (r3, h3)):
        sphi = (kvco / f)**2 * 4 * K_BOLTZMANN * temp_k * r * np.abs(h)**2 * e2
        out.append(math.sqrt(np.trapezoid(sphi, f)) / (2 * np.pi * n * f_ref) * 1e15)
    return tuple(out)


def mim_side(c):
    """Square cap_mim_m3_1 side (um) for capacitance c (F)."""
    return math.sqrt(c / MIM_CA) - MIM_DW


def rhpo_length(r, w):
    """res_high_po length (um) of width w (um) for resistance r (ohm)."""
    weff = w + RHPO_DW
    head = RHPO_RH / (weff + 0.1558)
    return (r - head) * weff / RHPO_RS - RHPO_DL


def self_test():
    """Known answers: the second-order limit (no R3/C3) of a spread b = 2 + sqrt(3) has a phase
    margin of atan(b) - atan(1/b) = 60 deg and C1 + C2 = Icp*Kvco/(N wc^2) * sqrt((1+b^2)/(1+1/b^2));
    a swapped Icp/Kvco scale (factor 2) or a sign slip fails these; bad input must fail."""
    wc, b, icp, kv, n = 2 * math.pi * 1e6, 2 + math.sqrt(3), 40e-6, 300e6, 9.3
    p = size(wc, b, icp, kv, n, 1e5, 1e9, 0.0)
    fc, pm, f3, peak = figures(p, icp, kv, n)
    a0 = icp * kv / (n * wc ** 2) * math.sqrt((1 + b * b) / (1 + 1 / (b * b)))
    ok = abs(fc / 1e6 - 1) < 1e-3 and abs(pm - 60) < 0.05 and abs((p[1] + p[2]) / a0 - 1) < 1e-6
    ok = ok and f3 > fc and peak > 0
    # geometry: a 100 um x 100 um MIM is 2 fF/um^2 * 100.15^2; a 1.41 x 25.29 um res_high_po ~6.1 k
    ok = ok and abs(mim_side(MIM_CA * 100.15 ** 2) - 100) < 1e-9
    r = RHPO_RS * (25.29 + RHPO_DL) / (1.41 + RHPO_DW) + RHPO_RH / (1.41 + RHPO_DW + 0.1558)
    ok = ok and abs(rhpo_length(r, 1.41) - 25.29) < 1e-9
    bad = main(['--kvco-mhz-per-v', '0', '--icp-ua', '40', '--n', '9.3', '--bw-mhz', '2'],
               quiet=True)
    ok = ok and bad != 0
    # noise: a first-order loop L = fc/(j f) takes a 1/f^2 spectrum to 1/(f^2 + fc^2), whose
    # integral over f_lo..f_hi is (atan(f_hi/fc) - atan(f_lo/fc))/fc against 1/fc - 1/f_hi above fc
    fc, flo, fhi = 1e6, 1e4, 5e7
    ff = np.logspace(3, 9, 200001)
    got = vco_noise_db(ff, fc / (1j * ff), 2, fc, flo, fhi)
    want = 10 * math.log10((math.atan(fhi / fc) - math.atan(flo / fc)) / fc / (1 / fc - 1 / fhi))
    ok = ok and abs(got - want) < 0.01
    # kT/C: R3 into C3 with cp held by a huge C2 integrates to kT/(C3 + Cl) over all frequencies
    r3, c3, cl = 30e3, 1e-12, 30e-15
    ff = np.logspace(0, 12, 200001)
    _, h3 = r_noise_transfer(ff, 6e3, 1e-15, 1.0, r3, c3, cl)
    v2 = np.trapezoid(4 * K_BOLTZMANN * 300 * r3 * np.abs(h3)**2, ff)
    ok = ok and abs(v2 / (K_BOLTZMANN * 300 / (c3 + cl)) - 1) < 0.01
    print(f'self_test_failures = {0 if ok else 1}')
    return 0 if ok else 1


def main(argv=None, quiet=False):
    if argv is None and len(sys.argv) > 1 and sys.argv[1] == '--self-test':
        return self_test()
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument('--kvco-mhz-per-v', type=float, required=True)
    ap.add_argument('--icp-ua', type=float, required=True, help='total pump current, all slices')
    ap.add_argument('--n', type=float, required=True)
    ap.add_argument('--bw-mhz', type=float, required=True, help='closed-loop -3 dB bandwidth')
    ap.add_argument('--pm-deg', type=float, default=60.0)
    ap.add_argument('--p3', type=float, default=4.5, help='third pole over crossover')
    ap.add_argument('--c3-ratio', type=float, default=3.0, help='C2 / C3')
    ap.add_argument('--cload-ff', type=float, default=30.0, help='V2I gate plus wire on vctrl')
    ap.add_argument('--rw-um', type=float, default=1.41, help='res_high_po width (>= 0.35)')
    ap.add_argument('--zero-mhz', type=float, default=None,
                    help='place the zero R1*C1 here (the phase margin is then a result)')
    ap.add_argument('--pm-min-deg', type=float, default=55.0, help='least phase margin accepted')
    ap.add_argument('--peak-max-db', type=float, default=1.5, help='most closed-loop peaking accepted')
    ap.add_argument('--cp-load-ff', type=float, default=0.0,
                    help='capacitance already on cp (idle pump outputs), taken off the drawn C2')
    ap.add_argument('--fref-mhz', type=float, default=100.0)
    ap.add_argument('--temp-k', type=float, default=300.0)
    ap.add_argument('--int-lo-mhz', type=float, default=0.01)
    ap.add_argument('--int-hi-mhz', type=float, default=50.0)
    try:
        a = ap.parse_args(argv)
    except SystemExit as e:
        if quiet:
            return 2
        raise
    for k in ('kvco_mhz_per_v', 'icp_ua', 'n', 'bw_mhz', 'pm_deg', 'p3', 'c3_ratio', 'rw_um',
              'pm_min_deg', 'peak_max_db', 'fref_mhz', 'temp_k', 'int_lo_mhz', 'int_hi_mhz') + \
            (('zero_mhz',) if a.zero_mhz is not None else ()):
        v = getattr(a, k)
        if not (v > 0 and math.isfinite(v)):
            if quiet:
                return 2
            ap.error(f'{k} must be a positive number')
    if not (a.cp_load_ff >= 0 and math.isfinite(a.cp_load_ff) and a.cload_ff >= 0
            and math.isfinite(a.cload_ff)) or not a.int_lo_mhz < a.int_hi_mhz:
        if quiet:
            return 2
        ap.error('loads must be >= 0 and the integration band ascending')
    if a.rw_um < 0.35:
        if quiet:
            return 2
        ap.error('res_high_po width must be at least 0.35 um')
    icp, kvco, cl = a.icp_ua * 1e-6, a.kvco_mhz_per_v * 1e6, a.cload_ff * 1e-15
    bw = a.bw_mhz * 1e6
    try:
        zero = None if a.zero_mhz is None else a.zero_mhz * 1e6
        p, wc, b = design(icp, kvco, a.n, bw, a.pm_deg, a.p3, a.c3_ratio, cl, zero)
        fc, pm, f3, peak = figures(p, icp, kvco, a.n)
        flo, fhi = a.int_lo_mhz * 1e6, a.int_hi_mhz * 1e6
        fgrid = np.logspace(math.log10(flo) - 0.5, math.log10(fhi) + 0.5, 20001)
        lgrid = open_loop(fgrid, p, icp, kvco, a.n)
        nf2 = vco_noise_db(fgrid, lgrid, 2, f3, flo, fhi)
        nf3 = vco_noise_db(fgrid, lgrid, 3, f3, flo, fhi)
        j1, j3 = r_jitter_fs(p, icp, kvco, a.n, a.fref_mhz * 1e6, a.temp_k, flo, fhi)
    except ValueError as e:          # linloop.LoopError is a ValueError
        print(f'error: {e}', file=sys.stderr)
        return 2
    if abs(f3 / bw - 1) > 0.01 or (zero is None and abs(pm - a.pm_deg) > 0.5):
        print('error: search did not converge', file=sys.stderr)
        return 2
    if pm < a.pm_min_deg or peak > a.peak_max_db:
        print(f'error: phase margin {pm:.2f} deg (least {a.pm_min_deg}) or peaking {peak:.3f} dB '
              f'(most {a.peak_max_db})', file=sys.stderr)
        return 2
    r1, c1, c2, r3, c3, _ = p
    c2_drawn = c2 - a.cp_load_ff * 1e-15
    if not c2_drawn > 0:
        print('error: the load on cp exceeds C2', file=sys.stderr)
        return 2
    print(f'r1_kohm = {r1 / 1e3:.4g}')
    print(f'c1_pf = {c1 * 1e12:.4g}')
    print(f'c2_pf = {c2 * 1e12:.4g}')
    print(f'c2_drawn_pf = {c2_drawn * 1e12:.4g}')
    print(f'r3_kohm = {r3 / 1e3:.4g}')
    print(f'c3_pf = {c3 * 1e12:.4g}')
    print(f'crossover_mhz = {fc / 1e6:.4g}')
    print(f'zero_mhz = {1 / (2 * np.pi * r1 * c1) / 1e6:.4g}')
    print(f'pole2_mhz = {(c1 + c2) / (2 * np.pi * r1 * c1 * c2) / 1e6:.4g}')
    print(f'pole3_mhz = {1 / (2 * np.pi * r3 * (c3 + cl)) / 1e6:.4g}')
    print(f'phase_margin_deg = {pm:.4g}')
    print(f'closed_loop_bw_mhz = {f3 / 1e6:.4g}')
    print(f'peaking_db = {peak:.4g}')
    print(f'spread_b = {b:.4g}')
    print(f'vco_noise_f2_db = {nf2:.4g}')
    print(f'vco_noise_f3_db = {nf3:.4g}')
    print(f'r1_jitter_fs = {j1:.4g}')
    print(f'r3_jitter_fs = {j3:.4g}')
    area = 0.0
    for name, c in (('c1', c1), ('c2', c2_drawn), ('c3', c3)):
        s = mim_side(c)
        area += (s + MIM_DW) ** 2
        print(f'{name}_mim_w_um = {s:.4g}')
        print(f'{name}_mim_l_um = {s:.4g}')
    for name, r in (('r1', r1), ('r3', r3)):
        ln = rhpo_length(r, a.rw_um)
        if ln <= 0:
            print(f'error: {name} too small for res_high_po of width {a.rw_um}', file=sys.stderr)
            return 2
        print(f'{name}_rhpo_w_um = {a.rw_um:.4g}')
        print(f'{name}_rhpo_l_um = {ln:.4g}')
    print(f'mim_area_um2 = {area:.5g}')
    return 0


if __name__ == '__main__':
    sys.exit(main())
