#!/usr/bin/env python3
"""Runs the divider and phase-select benches (benches/div) and prints figures.

Usage:
  run_div.py ratios    --corner tt|ss|ff   every ratio 4..15 at 1.25 GHz
  run_div.py sequence  --corner tt|ss|ff   ratio sequence changed in the window
  run_div.py phase_sel --corner tt|ss|ff   lead/lag/channel timing and skew
  run_div.py hold      --corner C [--temp T] [--freeze-ns F]
                                           cell 3 frozen (ratios 4..7): state kept, period check
  run_div.py selftest                      checks of the measurement functions
  run_div.py chain_model                   cycle model of the chain (no simulator)

The corner header is $SIGNOFF_HEADER if set, else --header, else the kit's
combined models at the corner (python/ustapll/corner_header.py; --temp moves the
temperature). Decks are the templates in this folder
with their @NAME@ placeholders filled in; each run gets its own folder under
build/div/ (or --rundir). Every figure prints as `name = number`; the exit
status is non-zero when a simulation fails or a check fails. All figures are
schematic.
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
STDCELLS_REL = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
ANALOG = os.path.join(ROOT, "analog")   # --analog: another folder of the same cells (a candidate)


# ---------------------------------------------------------------- measurement
# The measurement functions are in python/ustapll/blockmeas.py (tested in tests/test_block_benches.py).
from ustapll import blockmeas as bm
from ustapll import corner_header as chd
from ustapll import wave
from ustapll.wave import WaveError


# ---------------------------------------------------------------- running
def stdcells():
    """The kit's standard-cell SPICE under $PDK_ROOT; stops with a message when the variable is unset."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SystemExit("run_div: PDK_ROOT is not set (the folder that holds the kit's sky130A)")
    return os.path.join(pdk, STDCELLS_REL)


def corner_header(corner, header_opt, temp=None):
    """$SIGNOFF_HEADER, else --header, else a header of the kit's combined models at the corner (and at
    --temp when given) written by python/ustapll/corner_header.py into build/div/."""
    h = os.environ.get("SIGNOFF_HEADER") or header_opt
    if not h:
        os.makedirs(os.path.join(ROOT, "build", "div"), exist_ok=True)
        h = os.path.join(ROOT, "build", "div", "hdr_%s_%s.spice" % (corner, "nom" if temp is None else "%g" % temp))
        try:
            text = chd.header_text(corner, temp)
        except (OSError, ValueError) as e:
            raise SystemExit("run_div: %s" % e) from None
        with open(h, "w") as f:
            f.write(text)
    elif temp is not None:
        raise SystemExit("--temp needs the corner header made here (no --header, no $SIGNOFF_HEADER)")
    if not os.path.isfile(h):
        raise SystemExit("no corner header: %s" % h)
    txt = open(h).read()
    m = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", txt, re.M)
    if not m:
        raise SystemExit("corner header sets no .param vdd: %s" % h)
    return h, float(m.group(1))


def pwl(points):
    """points: list of (time, value); returns a PWL string."""
    return " ".join("%.6gp %.6g" % (t * 1e12, v) for t, v in points)


def bit_waveform(changes, bit, vdd, t_edge=100e-12):
    """changes: list of (time, ratio); bit waveform with t_edge transitions."""
    pts = [(0.0, vdd * ((changes[0][1] >> bit) & 1))]
    cur = (changes[0][1] >> bit) & 1
    for t, r in changes[1:]:
        b = (r >> bit) & 1
        if b != cur:
            pts.append((t, vdd * cur))
            pts.append((t + t_edge, vdd * b))
            cur = b
    return pwl(pts)


MISMATCH_SEED = None   # --mismatch N: device mismatch on, ngspice seed N


def run_deck(template, subs, rundir, header, tag):
    os.makedirs(rundir, exist_ok=True)
    htxt = open(header).read()
    if MISMATCH_SEED is not None:
        htxt, n1 = re.subn(r"(\.param\s+MC_MM_SWITCH\s*=\s*)0", r"\g<1>1", htxt)
        htxt, n2 = re.subn(r"\.option\s+seed\s*=\s*\d+", ".option seed=%d" % MISMATCH_SEED, htxt)
        if n1 != 1 or n2 != 1:
            raise SystemExit("header: cannot switch mismatch on (MC_MM_SWITCH / seed not found)")
        tag = tag + "_mm%d" % MISMATCH_SEED
    open(os.path.join(rundir, "header.spice"), "w").write(htxt)
    with open(os.path.join(rundir, ".spiceinit"), "w") as f:
        f.write("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    deck = open(os.path.join(HERE, template)).read()
    subs = dict(subs)
    subs.update(HEADER="header.spice", STDCELLS=stdcells(),
                ANALOG=ANALOG, OUT=tag + ".txt")
    for k, v in subs.items():
        deck = deck.replace("@%s@" % k, str(v))
    left = re.findall(r"@[A-Z0-9_]+@", deck)
    if left:
        raise SystemExit("unfilled placeholders: %s" % left)
    dname = os.path.join(rundir, tag + ".sp")
    wr = re.search(r"^\s*wrdata\s+(.*)$", deck, re.M)
    if not wr:
        raise SystemExit("deck %s writes no wrdata file" % template)
    nvec = len(wr.group(1).split()) - 1    # the vectors after the file name
    open(dname, "w").write(deck)
    t0 = time.time()
    p = subprocess.run(["ngspice", "-b", tag + ".sp"], cwd=rundir,
                       stdout=open(os.path.join(rundir, tag + ".log"), "w"),
                       stderr=subprocess.STDOUT)
    dt = time.time() - t0
    out = os.path.join(rundir, tag + ".txt")
    log = open(os.path.join(rundir, tag + ".log")).read()
    bad_log = re.search(r"simulation interrupted|^Error|could not find|no simulations run", log, re.M | re.I)
    if p.returncode != 0 or not os.path.isfile(out) or bad_log:
        raise SystemExit("simulation failed: %s (return code %s, see %s.log)" % (dname, p.returncode, tag))
    t, s = wave.read_wrdata_pairs(out, nvec)
    print("runtime_%s_s = %.1f" % (tag, dt))
    return t, s


# ---------------------------------------------------------------- bench 1
def bench_ratios(a):
    header, vdd = corner_header(a.corner, a.header, a.temp)
    tck = a.tck
    warm, per = [9] * 4, a.periods
    seq = warm + sum(([k] * per for k in range(4, 16)), [])
    # ratio held for a whole number of its periods, changed at fixed times;
    # periods whose start is near a change are not judged
    changes, t = [(0.0, 9)], 0.0
    t = 4 * 9 * tck + 1.3e-9
    for k in range(4, 16):
        changes.append((t, k))
        t += per * k * tck
    tstop = t + 2e-9
    subs = dict(TCK="%gn" % (tck * 1e9), TSTEP="%gp" % (tck / 50 * 1e12), TSTOP="%gn" % (tstop * 1e9))
    for b in range(4):
        subs["R%d" % b] = bit_waveform(changes, b, vdd)
    rundir = a.rundir or os.path.join(ROOT, "build/div/ratios_%s" % a.corner)
    tag = "ratios_%s" % a.corner + ("" if abs(tck - 0.8e-9) < 1e-15 else "_%gps" % (tck * 1e12))
    print("tck_ps = %.1f" % (tck * 1e12))
    t, s = run_deck("mmd_ratio.sp", subs, rundir, header, tag)
    ck, div, lead = s[:, 0], s[:, 1], s[:, 2]
    ckm = s[:, 10]
    r_div = bm.edges(t, div, vdd)
    f_div = bm.edges(t, div, vdd, "falling")
    r_lead = bm.edges(t, lead, vdd)
    f_lead = bm.edges(t, lead, vdd, "falling")
    r_ckm = bm.edges(t, ckm, vdd)
    r_ck = bm.edges(t, ck, vdd)
    fails = 0
    for k in range(4, 16):
        # the first three periods are power-up; a period starting within 1 ns of a change is not judged
        got, hd = bm.ratio_periods(r_div, f_div, changes, tck, k, guard=1.0e-9, skip=3)
        ok = int(bm.ratio_ok(got, k, tol=0.1, min_periods=2))
        fails += 1 - ok
        print("ratio_%d_ok = %d" % (k, ok))
        if got.size:
            print("ratio_%d_period_cycles = %.3f" % (k, got.mean()))
        print("ratio_%d_periods_judged = %d" % (k, got.size))
        if hd.size:
            print("ratio_%d_div_high_cycles = %.2f" % (k, np.median(hd)))
    # delays: ck (mmd pin) -> div rising, ck (phase_sel pin) -> lead rising; edges before the first
    # ck edge have no preceding ck edge and are not counted
    rd = r_div[r_div >= r_ckm[0]]
    rl = r_lead[r_lead >= r_ck[0]]
    print("ck_to_div_rise_ps = %.1f" % (np.median(rd - bm.preceding(r_ckm, rd)) * 1e12))
    print("ck_to_lead_rise_ps = %.1f" % (np.median(rl - bm.preceding(r_ck, rl)) * 1e12))
    lo, hi = bm.min_max(bm.high_times(r_lead[r_lead > r_div[2]], f_lead, open_end_ok=True) / tck,
                        "lead high time")
    print("lead_high_cycles_min = %.2f" % lo)
    print("lead_high_cycles_max = %.2f" % hi)
    # input capacitance of mmd (ck) and phase_sel (ck, ckb), charge per rising edge
    qm = bm.charge_per_edge(t, s[:, 11], r_ckm[r_ckm > 20e-9][:-2] - 0.1e-9, tck / 2)
    qp = bm.charge_per_edge(t, s[:, 8], r_ck[r_ck > 20e-9][:-2] - 0.1e-9, tck / 2)
    r_ckb_f = bm.edges(t, s[:, 7], vdd)
    qb = bm.charge_per_edge(t, s[:, 9], r_ckb_f[r_ckb_f > 20e-9][:-2] - 0.1e-9, tck / 2)
    for name, q in (("mmd_ck", qm), ("phase_sel_ck", qp), ("phase_sel_ckb", qb)):
        c = bm.capacitance(q.mean(), vdd)
        print("cin_%s_fF = %.2f" % (name, c * 1e15))
        print("cin_%s_tau200_ps = %.2f" % (name, 200 * c * 1e12))
    print("ratio_fail_count = %d" % fails)
    return 1 if fails else 0


# ---------------------------------------------------------------- bench 2
def predict_rises(r0, seq, tck):
    """Div rising edges: r0 starts a period of seq[0], each next of seq[j]."""
    r = [r0]
    for n in seq:
        r.append(r[-1] + n * tck)
    return np.array(r)


def bench_sequence(a):
    header, vdd = corner_header(a.corner, a.header, a.temp)
    rundir = a.rundir or os.path.join(ROOT, "build/div/sequence_%s" % a.corner)
    fails = 0
    cases = []
    # loop rate, changes at 5.0 and 6.5 ns after lead rises (the contract)
    cases.append(("loop", 1 / 0.93e9, [9, 10, 8, 11, 9, 8, 11, 10, 9, 8, 8, 11, 11, 10, 9],
                  lambda n, h, tck, dl, j: dl + (5.0e-9 if j % 2 == 0 else 6.5e-9)))
    # 1.25 GHz, all the range and the 4..7 <-> 8..15 crossings, changed at the
    # earliest (just after lag falls) and the latest (0.3 ns before the next
    # div rise) times this design allows
    fast = [9, 10, 8, 11, 9, 5, 14, 6, 13, 7, 8, 4, 15, 12, 5, 5, 5, 5, 5, 5, 5, 5, 14, 9, 15, 4, 11, 7, 9, 6, 12]

    def fast_time(n, h, tck, dl, j):
        early = dl + (h + 1) * tck + 0.1e-9
        late = n * tck - 0.3e-9
        if early > late or j % 2:
            return late
        return early
    cases.append(("fast", 0.8e-9, fast, fast_time))
    # cell 3 frozen for a long time: 40 periods of 6 (192 ns) before 12
    cases.append(("hold", 0.8e-9, [9, 9] + [6] * 40 + [12, 12, 9, 13], fast_time))
    cases = [c for c in cases if c[0] in a.cases.split(",")]
    if not cases:
        raise SystemExit("no such sequence case: %s" % a.cases)
    for name, tck, seq, when in cases:
        # pass 1: ratio 9 only, to find the div and lead phase
        t_pre = 40e-9
        subs = dict(TCK="%gp" % (tck * 1e12), TSTEP="%gp" % (tck / 50 * 1e12), TSTOP="%gn" % (t_pre * 1e9))
        for b in range(4):
            subs["R%d" % b] = bit_waveform([(0.0, 9)], b, vdd)
        t, s = run_deck("mmd_ratio.sp", subs, rundir, header, "seq_%s_pre_%s" % (name, a.corner))
        rd = bm.edges(t, s[:, 1], vdd)
        rl = bm.edges(t, s[:, 2], vdd)
        r0 = bm.first_after(rd, 20e-9)
        dl = bm.first_after(rl, r0) - r0  # lead rise after div rise
        # pass 2: same start; period j (from rise j, ratio seq[j]) gets its
        # successor seq[j+1] applied at r_j + when(...)
        full = [9] + list(seq) + [9, 9]
        rises = predict_rises(r0, full, tck)
        changes = [(0.0, 9)]
        for j in range(len(full) - 1):
            n = full[j]
            h = 2 + (n % 2)
            tc = rises[j] + when(n, h, tck, dl, j)
            changes.append((tc, full[j + 1]))
        tstop = rises[-1] + 3e-9
        subs["TSTOP"] = "%gn" % (tstop * 1e9)
        for b in range(4):
            subs["R%d" % b] = bit_waveform(changes, b, vdd)
        t, s = run_deck("mmd_ratio.sp", subs, rundir, header, "seq_%s_%s" % (name, a.corner))
        rd = bm.edges(t, s[:, 1], vdd)
        rd = rd[rd > r0 - 0.2e-9]
        exp = np.array(full[:len(full) - 2])
        try:
            bad, got = bm.period_errors(rd, tck, exp, tol=0.1)
        except bm.BlockMeasError as e:     # fewer div periods than the sequence has
            print("# seq_%s: %s" % (name, e))
            got = np.round(np.diff(rd) / tck, 3) if rd.size > 1 else np.empty(0)
            bad = max(1, int(np.sum(np.abs(got - exp[:got.size]) > 0.1)))
        n = exp.size
        fails += bad
        print("seq_%s_periods_checked = %d" % (name, n))
        print("seq_%s_period_errors = %d" % (name, bad))
        if bad:
            print("# expected: %s" % " ".join(str(x) for x in exp[:n]))
            print("# measured: %s" % " ".join("%g" % x for x in got[:n]))
        offs = [(c[0] - rises[j]) for j, c in enumerate(changes[1:])]
        print("seq_%s_change_after_lead_min_ns = %.3f" % (name, (min(offs) - dl) * 1e9))
        print("seq_%s_change_after_lead_max_ns = %.3f" % (name, (max(offs) - dl) * 1e9))
        print("seq_%s_lead_after_div_ps = %.1f" % (name, dl * 1e12))
    print("sequence_fail_count = %d" % fails)
    return 1 if fails else 0


# ---------------------------------------------------------------- bench 4
def frozen_drift(t, v, windows):
    """Largest |v - v(window start)| over the windows [(t0, t1), ...] of a frozen node, in V. A window that
    runs off the waveform or holds fewer than two samples raises (blockmeas window rules)."""
    if not windows:
        raise bm.BlockMeasError("frozen_drift: no windows")
    worst = 0.0
    for t0, t1 in windows:
        v0 = float(np.interp(t0, t, v))
        worst = max(worst, abs(bm.peak_excursion(t, v, t0, t1, v0)))
    return worst


def freeze_sequence(freeze_ns, tck):
    """Ratio sequence with cell 3 frozen: ratio 4 for freeze_ns (the calibration's ratio), then 5, 6, 7 for a
    quarter of that each, every freeze followed by two periods of 12..15 that use cell 3 again. Returns
    (sequence, [(first index, last index) of each frozen run])."""
    seq, runs = [9, 9], []
    for k, frac in ((4, 1.0), (5, 0.25), (6, 0.25), (7, 0.25)):
        n = max(4, int(round(freeze_ns * 1e-9 * frac / (k * tck))))
        runs.append((len(seq), len(seq) + n - 1))
        seq += [k] * n + [k + 8, k + 8]
    return seq, runs


def bench_hold(a):
    """Cell 3 frozen for ratios 4..7 (0.8 GHz, the longest ck half period): every period must equal the
    ratio applied, and the frozen cell's dynamic nodes qb and mb must keep their levels."""
    header, vdd = corner_header(a.corner, a.header, a.temp)
    tck = a.tck if a.tck != 0.8e-9 else 1.25e-9
    tag0 = "hold_%s%s" % (a.corner, "" if a.temp is None else "_T%g" % a.temp)
    rundir = a.rundir or os.path.join(ROOT, "build/div/%s" % tag0)
    seq, runs = freeze_sequence(a.freeze_ns, tck)

    def when(n, h, tck_, dl, j):
        early = dl + (h + 1) * tck_ + 0.1e-9
        late = n * tck_ - 0.3e-9
        return late if (early > late or j % 2) else early
    t_pre = 40e-9
    subs = dict(TCK="%gp" % (tck * 1e12), TSTEP="%gp" % (tck / 50 * 1e12), TSTOP="%gn" % (t_pre * 1e9))
    for b in range(4):
        subs["R%d" % b] = bit_waveform([(0.0, 9)], b, vdd)
    t, s = run_deck("mmd_hold.sp", subs, rundir, header, tag0 + "_pre")
    rd = bm.edges(t, s[:, 1], vdd)
    rl = bm.edges(t, s[:, 2], vdd)
    r0 = bm.first_after(rd, 20e-9)
    dl = bm.first_after(rl, r0) - r0
    full = [9] + list(seq) + [9, 9]
    rises = predict_rises(r0, full, tck)
    changes = [(0.0, 9)]
    for j in range(len(full) - 1):
        n = full[j]
        changes.append((rises[j] + when(n, 2 + (n % 2), tck, dl, j), full[j + 1]))
    subs["TSTOP"] = "%gn" % ((rises[-1] + 3e-9) * 1e9)
    for b in range(4):
        subs["R%d" % b] = bit_waveform(changes, b, vdd)
    t, s = run_deck("mmd_hold.sp", subs, rundir, header, tag0)
    rd = bm.edges(t, s[:, 1], vdd)
    rd = rd[rd > r0 - 0.2e-9]
    exp = np.array(full[:len(full) - 2])
    try:
        bad, got = bm.period_errors(rd, tck, exp, tol=0.1)
    except bm.BlockMeasError as e:
        print("# hold: %s" % e)
        bad = exp.size
    # frozen windows: from 3 periods after the first frozen period starts (the clock gate has closed) to the
    # start of the last frozen period (index in `full` = index in seq + 1)
    wins = [(rises[i0 + 1] + 3 * full[i0 + 1] * tck, rises[i1 + 1]) for i0, i1 in runs]
    print("hold_tck_ps = %.1f" % (tck * 1e12))
    for (i0, i1), (w0, w1) in zip(runs, wins):
        print("hold_freeze_ratio%d_ns = %.1f" % (full[i0 + 1], (w1 - w0) * 1e9))
    print("hold_freeze_longest_ns = %.1f" % (max(w1 - w0 for w0, w1 in wins) * 1e9))
    print("hold_qb_drift_mv = %.2f" % (frozen_drift(t, s[:, 7], wins) * 1e3))
    print("hold_mb_drift_mv = %.2f" % (frozen_drift(t, s[:, 8], wins) * 1e3))
    print("hold_f3g_max_v = %.3f" % max(bm.peak_excursion(t, s[:, 9], w0, w1, 0.0) for w0, w1 in wins))
    print("hold_periods_checked = %d" % exp.size)
    print("hold_period_errors = %d" % bad)
    if bad and got is not None:
        print("# expected: %s" % " ".join(str(x) for x in exp))
        print("# measured: %s" % " ".join("%g" % x for x in got))
    return 1 if bad else 0


# ---------------------------------------------------------------- bench 3
def bench_phase_sel(a):
    header, vdd = corner_header(a.corner, a.header, a.temp)
    rundir = a.rundir or os.path.join(ROOT, "build/div/phase_sel_%s" % a.corner)
    tck = 0.8e-9
    ratios = [9, 8, 9, 8, 4, 11, 10, 9, 8, 9, 8, 9, 10, 11, 8, 9, 8, 9, 6]
    codes = list(range(16)) + [15, 0, 5]
    # div: rises at ck edge + 0.1 ns (through a kit buffer), high 2 or 3 cycles
    t0 = 4 * tck
    dpts, t = [(0.0, 0.0)], t0
    starts = []
    for n in ratios:
        h = 2 + n % 2
        starts.append(t)
        dpts += [(t + 0.1e-9, 0.0), (t + 0.2e-9, vdd), (t + h * tck + 0.1e-9, vdd), (t + h * tck + 0.2e-9, 0.0)]
        t += n * tck
    tstop = t + 4 * tck
    # sel for the lead edge of period j set in period j-1: alternately just after
    # lag falls and 0.2 ns before lead rises
    sel_changes = [(0.0, codes[0])]
    for j in range(1, len(ratios)):
        n_prev = ratios[j - 1]
        h_prev = 2 + n_prev % 2
        lead_prev = starts[j - 1] + tck
        early = lead_prev + (h_prev + 1) * tck + 0.15e-9
        late = starts[j] + tck - 0.2e-9
        tc = early if (j % 2 == 0 and early < late) else late
        sel_changes.append((tc, codes[j % len(codes)]))
    subs = dict(TCK="%gp" % (tck * 1e12), TSTEP="%gp" % (tck / 50 * 1e12), TSTOP="%gn" % (tstop * 1e9),
                DIV=pwl(dpts))
    for b in range(4):
        subs["S%d" % b] = bit_waveform(sel_changes, b, vdd)
    t, s = run_deck("phase_sel_tb.sp", subs, rundir, header, "phase_sel_" + a.corner)
    ck = s[:, 0]
    r_ck = bm.edges(t, ck, vdd)
    # edges before the first div pulse are the power-up state, not judged
    r_lead = bm.edges(t, s[:, 2], vdd)
    r_lead = r_lead[r_lead > t0]
    f_lead = bm.edges(t, s[:, 2], vdd, "falling")
    fails = 0
    if len(r_lead) != len(ratios):
        print("# lead edges: %d, expected %d" % (len(r_lead), len(ratios)))
        fails += 1
    delays, errs = [], 0
    fall_delays = []
    for i in range(4):
        r_ch = bm.edges(t, s[:, 3 + i], vdd)
        r_ch = r_ch[r_ch > t0]
        f_ch = bm.edges(t, s[:, 3 + i], vdd, "falling")
        # each ch_i rise at the ck edge 1 + sel_i cycles after lead's, high as long as lead
        msgs, dl_i, fd_i = bm.check_channel(r_ck, r_lead, f_lead, r_ch, f_ch, sel_changes, i, tck)
        for m in msgs:
            print("# " + m)
        errs += len(msgs)
        delays += [(i, j, seli, dd) for j, seli, dd in dl_i]
        fall_delays += fd_i
    fails += errs
    d = np.array([x[3] for x in delays])
    print("phase_sel_check_errors = %d" % errs)
    if d.size == 0:
        print("phase_sel_fail_count = %d" % (fails + 1))
        return 1
    print("ck_to_lead_rise_ps = %.1f" % (np.median(r_lead - bm.preceding(r_ck, r_lead)) * 1e12))
    fl = f_lead[f_lead >= r_ck[0]]     # a power-up fall before the first ck edge has no ck edge before it
    print("ck_to_lead_fall_ps = %.1f" % (np.median(fl - bm.preceding(r_ck, fl)) * 1e12))
    print("ck_to_ch_rise_ps = %.1f" % (np.median(d) * 1e12))
    print("ck_to_ch_fall_ps = %.1f" % (np.median(fall_delays) * 1e12))
    # skew: spread of ck->ch rising delay over the four channels, in one period
    per = {}
    for i, j, seli, dd in delays:
        per.setdefault(j, []).append(dd)
    try:
        print("ch_skew_max_ps = %.2f" % (bm.channel_skew_max(per, 4) * 1e12))
    except bm.BlockMeasError as e:
        print("# %s" % e)
        fails += 1
    lo, hi = bm.min_max(d, "ck -> ch delays")
    print("ck_to_ch_rise_spread_ps = %.2f" % ((hi - lo) * 1e12))
    print("lead_high_cycles_min = %.2f" % bm.min_max(bm.high_times(r_lead, f_lead) / tck, "lead high time")[0])
    qp = bm.charge_per_edge(t, s[:, 12], r_ck[r_ck > 5e-9][:-2] - 0.1e-9, tck / 2)
    r_ckb = bm.edges(t, s[:, 11], vdd)
    qb = bm.charge_per_edge(t, s[:, 13], r_ckb[r_ckb > 5e-9][:-2] - 0.1e-9, tck / 2)
    for name, q in (("phase_sel_ck", qp), ("phase_sel_ckb", qb)):
        c = bm.capacitance(q.mean(), vdd)
        print("cin_%s_fF = %.2f" % (name, c * 1e15))
        print("cin_%s_tau200_ps = %.2f" % (name, 200 * c * 1e12))
    print("phase_sel_fail_count = %d" % fails)
    return 1 if fails else 0



# ---------------------------------------------------------------- chain model
def chain_periods(seq, latch_delay=1, gate_cell3=True, nmax=20000):
    """Cycle model of the mmd chain, one step per ck rising edge. Each cell:
    q' = NOR(q, m AND p), m' = modin AND q on its fin rising edge; cell 2's m is
    div. The ratio register loads seq[j] at the j-th div rise and the chain sees it
    from latch_delay ck edges later. gate_cell3 stops cell 3's clock while r3 = 0.
    Returns the measured periods (ck cycles) between div rises; period j should be
    seq[j+1]."""
    q, m = [0, 0, 0], [0, 0, 0]
    prev, rises, reg, pend, j, k = 0, [], seq[0], None, 1, 0
    while j < len(seq) + 2 and k < nmax:
        if pend and k >= pend[0]:
            reg, pend = pend[1], None
        p = [(reg >> b) & 1 for b in range(3)]
        r3 = (reg >> 3) & 1
        modin = [m[1], int(m[2] or not r3), 1]
        clk = True
        for c in range(3):
            if not clk:
                break
            if c == 2 and gate_cell3 and not r3:
                break
            nq = int(not (q[c] or (m[c] and p[c])))
            nm = int(modin[c] and q[c])
            clk = nq == 1 and q[c] == 0
            q[c], m[c] = nq, nm
        if m[1] and not prev:
            rises.append(k)
            if j < len(seq):
                pend = (k + latch_delay, seq[j])
            j += 1
        prev = m[1]
        k += 1
    return [b - a for a, b in zip(rises, rises[1:])]


def chain_model(_a):
    """Every pair of ratios (after a period of 9) and 3000 random ratios."""
    import random
    random.seed(1)
    out = 0
    for d in (1, 2):
        bad = 0
        for x in range(4, 16):
            for y in range(4, 16):
                seq = [9] * 3 + [x] * 6 + [y] * 6 + [x] * 6
                per = chain_periods(seq, d)
                if per[2:19] != seq[3:20]:
                    bad += 1
        seq = [random.randint(4, 15) for _ in range(3000)]
        per = chain_periods(seq, d)
        rbad = sum(1 for i in range(2, len(per)) if per[i] != seq[i + 1])
        print("model_latch%d_pair_errors = %d" % (d, bad))
        print("model_latch%d_random_errors = %d" % (d, rbad))
        out += bad + rbad
    # without the clock gate the first 8..15 period after 4..7 is wrong
    bad = 0
    for x in range(4, 8):
        for y in range(8, 16):
            seq = [9] * 3 + [x] * 5 + [y] * 6
            if chain_periods(seq, 1, gate_cell3=False)[2:12] != seq[3:13]:
                bad += 1
    print("model_ungated_pair_errors = %d" % bad)
    if bad == 0:       # the model must be able to see the failure it guards
        out += 1
    return 1 if out else 0


# ---------------------------------------------------------------- self-test
def selftest(_a):
    """Known answers and bad inputs for the measurement functions this bench uses (ustapll.blockmeas);
    tests/test_block_benches.py holds the same checks for pytest."""
    import tempfile
    bad = 0

    def check(ok, what):
        nonlocal bad
        if not ok:
            bad += 1
            print("# selftest: %s" % what)

    def raises(fn, *args):
        try:
            fn(*args)
        except (bm.BlockMeasError, WaveError):
            return True
        except Exception as e:  # noqa: BLE001 -- any other failure is a wrong kind of error
            print("# selftest: %s raised %r" % (fn.__name__, e))
            return False
        return False

    t = np.linspace(0, 10e-9, 10001)
    # square wave, period 2 ns, rising at 0.5, 2.5, ...; known answer
    v = np.where(((t - 0.5e-9) % 2e-9) < 1e-9, 1.8, 0.0)
    r = bm.edges(t, v, 1.8)
    f = bm.edges(t, v, 1.8, "falling")
    check(len(r) == 5 and abs(r[0] - 0.5e-9) < 2e-12 and np.allclose(np.diff(r), 2e-9, atol=2e-12),
          "rising edges wrong")
    check(len(f) == 5 and abs(f[0] - 1.5e-9) < 2e-12, "falling edges wrong")  # a swapped edge gives 0.5 ns
    p = bm.periods_in_cycles(r, 1e-9)
    check(np.allclose(p, 2.0, atol=1e-3), "periods wrong")  # a factor of 2 error would give 1 or 4
    # charge: a source delivering 1 mA for 10 ps -> 10 fC (sign: into + is negative)
    ti = np.linspace(0, 100e-12, 101)
    ii = np.where((ti >= 20e-12) & (ti < 30e-12), -1e-3, 0.0)
    q = bm.charge_per_edge(ti, ii, [0.0], 100e-12)
    check(abs(q[0] - 10e-15) < 0.01e-15, "charge wrong (%g)" % q[0])
    check(raises(bm.charge_per_edge, ti, ii, [50e-12], 100e-12), "charge window past the end accepted")
    # preceding edge, unequal values in both orders
    check(np.allclose(bm.preceding([1.0, 3.0], [2.0, 3.5]), [1.0, 3.0]), "preceding wrong")
    check(np.allclose(bm.preceding([1.0, 3.0], [3.5, 2.0]), [3.0, 1.0]), "preceding wrong (reversed)")
    check(raises(bm.preceding, [1.0, 3.0], [0.5]), "time before the first edge accepted")
    # garbled and missing inputs must fail
    for args in ((t[:1], v[:1]), (t, v[:-1]), (t[::-1], v), (t, np.where(t > 5e-9, np.nan, v))):
        check(raises(bm.edges, args[0], args[1], 1.8), "garbled input accepted")
    check(raises(bm.periods_in_cycles, [1.0], 1.0), "single edge accepted")
    # the wrdata reader: a good file, then an empty, a truncated and a non-numeric one
    with tempfile.TemporaryDirectory() as d:
        good = os.path.join(d, "good.txt")
        with open(good, "w") as fh:
            fh.write(" 0 0.1 0 -1e-3\n 1e-12 0.2 1e-12 -2e-3\n 2e-12 0.3 2e-12 -3e-3\n")
        tt, ss = wave.read_wrdata_pairs(good, 2)
        check(np.allclose(tt, [0, 1e-12, 2e-12]) and np.allclose(ss[:, 1], [-1e-3, -2e-3, -3e-3]),
              "wrdata reader wrong")
        for name, text in (("empty", ""), ("truncated", " 0 0.1 0 -1e-3\n 1e-12 0.2 1e-12\n"),
                           ("garbled", " 0 0.1 0 -1e-3\n 1e-12 0.2x 1e-12 -2e-3\n")):
            path = os.path.join(d, name + ".txt")
            with open(path, "w") as fh:
                fh.write(text)
            check(raises(wave.read_wrdata_pairs, path, 2), "%s wrdata file accepted" % name)
    print("selftest_failures = %d" % bad)
    return 1 if bad else 0


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("bench", choices=["ratios", "sequence", "phase_sel", "hold", "selftest", "chain_model"])
    ap.add_argument("--corner", default="tt", choices=["tt", "ss", "ff"])
    ap.add_argument("--header", default=None)
    ap.add_argument("--rundir", default=None)
    ap.add_argument("--periods", type=int, default=4, help="periods per ratio (ratios bench)")
    ap.add_argument("--tck", type=float, default=0.8e-9, help="ck period in s (ratios bench; 0.8 ns = 1.25 GHz)")
    ap.add_argument("--cases", default="loop,fast", help="sequence cases: loop,fast,hold")
    ap.add_argument("--mismatch", type=int, default=None, help="device mismatch on, with this ngspice seed")
    ap.add_argument("--analog", default=None, help="folder with div23.sp, mmd.sp, phase_sel.sp (default analog/)")
    ap.add_argument("--temp", type=float, default=None, help="temperature in C (header made from the kit)")
    ap.add_argument("--freeze-ns", type=float, default=400.0, help="hold bench: ratio 4 frozen this long")
    a = ap.parse_args()
    global MISMATCH_SEED, ANALOG
    if a.analog:
        ANALOG = os.path.abspath(a.analog)
    MISMATCH_SEED = a.mismatch
    fn = dict(ratios=bench_ratios, sequence=bench_sequence, phase_sel=bench_phase_sel, hold=bench_hold,
              selftest=selftest, chain_model=chain_model)[a.bench]
    sys.exit(fn(a))


if __name__ == "__main__":
    main()
