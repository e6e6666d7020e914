#!/usr/bin/env python3
"""The model's parameters measured from the blocks as transistors at one corner (writes model_params.txt, the format of python/ustapll/paramfile.py).

measure(header, netlist, folder, vdd, corner, subset="all", codes=None) runs the block decks of benches/model/ in
`folder` with the corner's header and the leaf netlist that signoff gives a command bench ($SIGNOFF_HEADER,
$SIGNOFF_NETLIST; the levels mmd and vco are included from analog/), and writes `folder`/model_params.txt, which
python/ustapll/paramfile.py checks before it is written and when it is read. Each deck is one ngspice run with its
sweep in its own .control section; the deck files say what they hold and why:

  pump_dc.sp     DC: the pump slices' UP and DN currents at the cptrim codes asked for (the bias block, codes through
                 kit buffers) at out = 0.6 / 0.9 / 1.2 V; the preset taps' held cp (filter, four idle slices on cp).
  pfd_tran.sp    transient: the PFD and pump slices with the loop's edges and loads: the channels from phase_sel
                 (extracted) clocked at 930 MHz from kit inverters, the reference from a pwl source (pfd_reference)
                 through 50 ohm into a kit inv_2 driving the four PFD slices, the logic's kit buffer and the ref wire;
                 three measured slices (cptrim 8) with their pump outputs held at 0.6 / 0.9 / 1.2 V. One run holds
                 every offset in turn (pfd_schedule), after a first run that measures the reference path's error at
                 the pins. Here (pfd_sweep): each cycle's pin offset on each slice's own pins, the charge into out
                 in each reference cycle (charge_per_cycle), which must agree between the cycles of one offset
                 (settled_mean), and the UP/DN overlap at zero offset of the 0.9 V slice (overlap), the reset delay.
                 (Before: one PFD slice and its pump at 0.9 V, the reference and the channel from pulse sources
                 through 100 ohm and kit inverters, the other three PFD slices idle on the reference, one run per
                 offset. At tt its charge was 0.13 to 0.19 fC above this deck's at 0.9 V at every offset; see the
                 figures below.)
  lpf_ac.sp      AC: vctrl's admittance with cp held gives R3 and C3 with vctrl's load (the V2I gate, wire); cp's
                 admittance with vctrl loaded and cp loaded by its wire and the released preset switches gives,
                 once the R3 branch is taken off, R1, C1 and C2 with that load, to which the idle pumps' load on cp
                 (their capacitance over 10 kHz..1 MHz, measured apart: see the deck) is added; the model cannot tell
                 these loads from C2. Linear least-squares fits (fit_shunt_rc, fit_zero_branch) over
                 10 kHz .. 10 MHz; a misfit above 1 % fails.
  delays_tran.sp transient: mmd (ratio 9) and phase_sel, ck and ckb at 930 MHz from kit inverters, each output
                 into its next stage: ck rising -> lead rising and ck rising -> channel rising (delays_after).
  VCO curves     benches/vco/curves.py (vco_points): every band at the reset gain code at VCTRL_POINTS, then the
                 other gain codes at the band nearest 930 MHz at 0.9 V (the gain band).

subset = "loop" measures what the loop bench's comparison needs: no VCO curves, the pump at cptrim 8 and at each
code of `codes` (the trim code that calibration picks at the corner; trim_codes). subset "all" takes every code.
Every figure is from the schematic. Integration trap (the transients at most 10 ps a step, the delays deck 50 steps
a 930 MHz cycle); one thread an ngspice process, and with jobs > 1 (the model bench: 4) up to that many decks
side by side, each in a folder of its own (the bands in two decks then).

What reads what (model/*.sv through rnm_pkg, benches/model/model.py): every key that subset "all" writes is read by
the model: the VCO curves (all 16 bands and the four gain codes, each at every control voltage) by vco_rnm, the pump
at every code by bias_rnm and cp_slice_rnm, the PFD tables and the reset delay by pfd_rnm, the filter by lpf_rnm
(and model.py's linear loop), the taps by vctrl_preset_rnm, the delays by phase_sel_rnm; temp_c is the header's and
only recorded. The gain codes other than the reset code (the VCO run's 15 gain points and their scout) enter no
figure of the model bench (the logic changes the gain code only on a register write, which no scenario makes), but
vco_rnm requires them; nothing was dropped.

Time (ngspice seconds per deck, one core each, tt, on a machine that other runs shared, about 2 of 8 cores busy; the
same deck took up to 20 % longer from one run to the next): subset "all" 894 s in the run below (pump 38, PFD 281,
filter 6, delays 59, VCO bands 414 and gain codes 95 s; the bench 18.5 min in all); before the PFD deck took the
loop's edges, 622 s (pump 30, PFD 97, filter 5, delays 49, VCO bands 377, gain codes 65 s; the bench 13.1 min). The
two PFD decks one after the other at the same load: 127 s before, 323 s now. subset "loop" was not run as a
bench since: about 115 s before, and the PFD deck's difference more now.

Figures at tt (schematic; the model_params.txt of `signoff sim signoff/ustapll.toml model --corner tt`, which calls
measure() with subset "all"): pump at cptrim 0 / 8 / 15, out 0.9 V: UP 5.052 / 10.043 / 14.359 uA, DN 5.064 /
10.045 / 14.349 uA; PFD reset delay 188.0 ps; charge per cycle at -1.5 / 0 / +1.5 ns -15.52 / -0.502 / +14.85 fC
(cp 0.6 V), -15.49 / -0.357 / +15.20 fC (0.9 V), -15.14 / -0.224 / +15.14 fC (1.2 V); at 0.9 V the former deck's
-15.35 / -0.170 / +15.34 fC, 0.13 to 0.20 fC more at every offset (13 to 20 ps of a 10.04 uA slice); R1 6.388 kohm,
C1 157.87 pF, C2 3.378 pF (0.453 pF of it the idle pumps' load), R3 30.31 kohm, C3 1.001 pF; preset taps 0.7450 /
0.8943 / 1.0436 V; ck -> lead 178.8 ps, ck -> channel 111.3 ps; band 0 / 15 at 0.9 V 410.8 / 1427.9 MHz; gain band
7 (956.4 MHz at 0.9 V), 894.8..1000.9 MHz (gain code 0) to 895.0..1148.0 MHz (code 3) over 0.3..1.5 V. The linear
loop of that filter with the product it was sized for: 2.014 MHz, 1.04 dB.

Command use (a signoff command bench): `build/venv/bin/python benches/model/measure.py [--subset loop [--codes C
...]]` reads $SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR, $SIGNOFF_CORNER and $SIGNOFF_VDD, writes
model_params.txt there and prints its scalar parameters and the linear loop's bandwidth with the filter's design
product as `name = number`; it exits non-zero when a simulation or a measurement fails. `... measure.py --linear
FILE...` measures nothing and prints the linear loop's bandwidth and peaking for each parameter file (linear_loop).
"""
from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))
from ustapll import paramfile, wave  # noqa: E402

BENCH = Path(__file__).resolve().parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
KIT_CELLS = KIT / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
LEVELS = ["mmd.sp", "vco.sp"]
F_REF = 100e6
KVCO_RESET = 2            # the logic's reset gain code (vco_kvco_code)
CPTRIM_LOOP = 8           # the pump code of the loop bench's start and of the PFD deck
# Control voltages of the VCO curves: the parameter file's 0.3..1.5 V at 0.3 V steps (five points, 95 VCO runs in all: the
# curves are most of the measurement's time).
VCTRL_POINTS = (0.3, 0.6, 0.9, 1.2, 1.5)
PUMP_VOUT = (0.6, 0.9, 1.2)
F_GAIN_BAND = 930e6       # the gain codes are measured at the band nearest this at 0.9 V
# PFD deck (pfd_tran.sp): the reference and the channels at the period of 9 ck cycles at 930 MHz (phase_sel's channel
# at divider ratio 9); the first channel edge near PFD_T_CH0 (tt; the deck's first run corrects the corner's delays).
# One run holds every offset: PFD_SETTLE cycles at the first offset, then PFD_NCYC counted cycles at each offset in
# turn, each cycle counted from half a period before its channel edge to half a period after (away from every edge
# that moves the pump: the reference edge lies within 1.5 ns of the channel's, the pulses end 0.3 ns after the later).
PFD_TCK = 1 / 930e6
PFD_PERIOD = 9 * PFD_TCK
PFD_T_CH0 = 2.664e-9
PFD_REF_PATH = 128e-12    # reference source edge (centre) -> pin rising at vdd/2, tt (50 ohm, inv_2 and its loads)
PFD_DREF0 = 0.3e-9        # the reference's delay in the deck's first run: room for the correction either way
PFD_REF_EDGE = 100e-12    # the reference source's edges (the loop's pwl, benches/loop/startpoint.py)
PFD_SETTLE = 1
PFD_NCYC = 2
# The pump outputs' held voltages of the three measured slices (the pump's own axis, PUMP_VOUT).
PFD_CP_V = PUMP_VOUT
# Offsets at the PFD pins (channel minus reference): the ends of the parameter file's range, the linear region, and the points
# near zero where the reset overlap and the switches' charge set the curve.
PFD_OFFSETS_NS = (-1.5, -0.5, -0.1, -0.03, 0.0, 0.03, 0.1, 0.5, 1.5)
# The pin offset may stray from the requested one by PFD_PIN_TOL, and move between the counted cycles of one offset by
# PFD_PIN_MOVE.
PFD_PIN_TOL = 5e-12
PFD_PIN_MOVE = 2e-12
# Cycle-to-cycle agreement the PFD charge must show to count as settled: 0.2 fC or 2 % of the largest.
PFD_SETTLE_ABS = 0.2e-15
PFD_SETTLE_REL = 0.02
# Filter fits: the largest relative misfit of the fitted admittance allowed over the AC sweep.
FIT_TOL = 0.01


class MeasureError(RuntimeError):
    """A simulation or a measurement of the model's parameters failed."""


# ---------------------------------------------------------------------------------------------------------------
# Measurement functions (known-answer tests: tests/test_measure_functions.py)
# ---------------------------------------------------------------------------------------------------------------

def rows(text: str, tag: str) -> list[list[float]]:
    """The numbers of every `ROW <tag> n1 n2 ...` line of an ngspice log, in order. A field that is not a number
    raises MeasureError."""
    out = []
    for line in text.splitlines():
        parts = line.split()
        if len(parts) >= 2 and parts[0] == "ROW" and parts[1] == tag:
            try:
                vals = [float(x) for x in parts[2:]]
            except ValueError:
                raise MeasureError(f"unparsed result line: {line.strip()!r}") from None
            if not all(math.isfinite(v) for v in vals):
                raise MeasureError(f"result line with a non-finite number: {line.strip()!r}")
            out.append(vals)
    return out


def pump_table(up_rows: list[list[float]], dn_rows: list[list[float]], codes, vouts) -> dict:
    """{(code, j): (i_up, i_dn)} from the ROW pump_up and ROW pump_dn lines (code, vout, current): every code at
    every vout exactly once in each list, every current positive (UP sourced into out, DN sunk from it), else
    MeasureError."""
    got: dict = {"up": {}, "dn": {}}
    for side, table in (("up", up_rows), ("dn", dn_rows)):
        for r in table:
            if len(r) != 3:
                raise MeasureError(f"pump {side} line with {len(r)} fields (3 expected): {r}")
            code, vo, cur = r
            js = [j for j, v in enumerate(vouts) if abs(v - vo) < 1e-6]
            if code != int(code) or int(code) not in codes or len(js) != 1:
                raise MeasureError(f"pump {side} line at an unexpected point: code {code:g}, out {vo:g} V")
            key = (int(code), js[0])
            if key in got[side]:
                raise MeasureError(f"pump {side} point code {key[0]}, out {vo:g} V given twice")
            if not cur > 0:
                raise MeasureError(f"pump {side} current at code {key[0]}, out {vo:g} V is {cur:g} A, not positive "
                                   "(UP is sourced into out, DN sunk from it)")
            got[side][key] = cur
    want = [(c, j) for c in codes for j in range(len(vouts))]
    missing = [(side, k) for side in ("up", "dn") for k in want if k not in got[side]]
    if missing:
        raise MeasureError(f"pump points missing: {missing[:5]}")
    return {k: (got["up"][k], got["dn"][k]) for k in want}


def charge_per_cycle(t, i, t0: float, period: float, ncyc: int) -> np.ndarray:
    """Charge (C) of the current i(t) in each of ncyc windows [t0 + k period, t0 + (k+1) period], by the
    trapezoidal rule on the samples with the window ends interpolated. The samples must span every window."""
    t = np.asarray(t, float)
    i = np.asarray(i, float)
    if t.ndim != 1 or t.shape != i.shape or t.size < 2:
        raise MeasureError("charge_per_cycle: t and i must be one-dimensional and of the same length")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("charge_per_cycle: time must rise")
    t_end = t0 + ncyc * period
    if t[0] > t0 or t[-1] < t_end:
        raise MeasureError(f"charge_per_cycle: the samples ({t[0]:g}..{t[-1]:g} s) do not span "
                           f"{t0:g}..{t_end:g} s")
    # cumulative integral at every sample, then at the window edges by linear interpolation of the current
    q = np.concatenate(([0.0], np.cumsum(0.5 * (i[1:] + i[:-1]) * np.diff(t))))

    def q_at(x):
        k = int(np.searchsorted(t, x, side="right") - 1)
        k = min(max(k, 0), t.size - 2)
        dt = x - t[k]
        ix = i[k] + (i[k + 1] - i[k]) * dt / (t[k + 1] - t[k])
        return q[k] + 0.5 * (i[k] + ix) * dt

    edges = [q_at(t0 + k * period) for k in range(ncyc + 1)]
    return np.diff(edges)


def settled_mean(qs, abs_tol: float = PFD_SETTLE_ABS, rel_tol: float = PFD_SETTLE_REL, what: str = "charge"):
    """Mean of per-cycle values that agree within abs_tol + rel_tol * max|q|; MeasureError if they do not."""
    qs = np.asarray(qs, float)
    if qs.size < 2:
        raise MeasureError(f"{what}: at least two cycles are needed to judge settling")
    spread = float(qs.max() - qs.min())
    if spread > abs_tol + rel_tol * float(np.abs(qs).max()):
        raise MeasureError(f"{what} not settled: per-cycle values {', '.join(f'{q:.4g}' for q in qs)}")
    return float(qs.mean())


def overlap(up_rise, up_fall, dn_rise, dn_fall) -> float:
    """Time both UP and DN are high in one cycle: from the later rising edge to the earlier falling edge. Each
    falling edge must follow its own rising edge, and the two pulses must overlap (> 0), else MeasureError."""
    if not (up_fall > up_rise and dn_fall > dn_rise):
        raise MeasureError(f"overlap: a falling edge before its rising edge (UP {up_rise:g}..{up_fall:g}, "
                           f"DN {dn_rise:g}..{dn_fall:g})")
    ov = min(up_fall, dn_fall) - max(up_rise, dn_rise)
    if not ov > 0:
        raise MeasureError(f"overlap: UP ({up_rise:g}..{up_fall:g}) and DN ({dn_rise:g}..{dn_fall:g}) do not "
                           "overlap")
    return ov


def pulse_after(rises, falls, t_from: float) -> tuple[float, float]:
    """The first rising edge at or after t_from and the first falling edge after it."""
    r = [x for x in rises if x >= t_from]
    if not r:
        raise MeasureError(f"no rising edge after {t_from:g} s")
    f = [x for x in falls if x > r[0]]
    if not f:
        raise MeasureError(f"no falling edge after the rising edge at {r[0]:g} s")
    return r[0], f[0]


def delays_after(clock_rises, rises) -> np.ndarray:
    """For each rising edge, the time since the latest clock rising edge before it."""
    clock_rises = np.sort(np.asarray(clock_rises, float))
    out = []
    for t in np.asarray(rises, float):
        k = int(np.searchsorted(clock_rises, t, side="left")) - 1
        if k < 0:
            raise MeasureError(f"no clock edge before the edge at {t:g} s")
        out.append(t - clock_rises[k])
    return np.array(out)


def pfd_schedule(offsets, t_ch0: float, period: float, settle: int = PFD_SETTLE,
                 ncyc: int = PFD_NCYC) -> tuple[np.ndarray, np.ndarray]:
    """The PFD deck's reference pin edges for channel edges at t_ch0 + k period: `settle` cycles at offsets[0], then
    `ncyc` cycles at each offset in turn (offset = channel minus reference). Returns (the reference edge times,
    each cycle's offset index, -1 for a settling cycle). Offsets must be finite and within a third of a period."""
    offsets = np.asarray(offsets, float)
    if offsets.ndim != 1 or offsets.size < 1 or not np.all(np.isfinite(offsets)):
        raise MeasureError("pfd_schedule: the offsets must be a non-empty list of numbers")
    if np.any(np.abs(offsets) >= period / 3) or not period > 0 or settle < 0 or ncyc < 1:
        raise MeasureError(f"pfd_schedule: offsets {offsets} against a period of {period:g} s, settle {settle}, "
                           f"{ncyc} cycles")
    seg = np.concatenate([np.full(settle, -1), np.repeat(np.arange(offsets.size), ncyc)]).astype(int)
    off = offsets[np.maximum(seg, 0)]
    return t_ch0 + np.arange(seg.size) * period - off, seg


def pfd_reference(vdd: float, edges, period: float, edge: float = PFD_REF_EDGE, delay: str = "{dref}") -> str:
    """The reference source of the PFD deck (pfd_tran.sp's Vrs, before its kit inverter): a pwl that starts high (the
    pin low), falls over `edge` centred on each of `edges` (the pin rises) and rises half a period before each later
    edge and half a period after the last one (the pin falls), as the loop's reference (benches/loop/startpoint.py
    reference_pwl). `delay` is its td. The edges must rise, the first no earlier than `edge`, each at least half a
    period and two edges after the one before."""
    t = np.asarray(edges, float)
    if t.ndim != 1 or t.size < 1 or not np.all(np.isfinite(t)) or t[0] < edge or not 0 < edge < period / 4:
        raise MeasureError(f"pfd_reference: bad edges {t} (edge {edge:g} s, period {period:g} s)")
    if np.any(np.diff(t) < period / 2 + 2 * edge):
        raise MeasureError("pfd_reference: the edges are closer than half a period")
    h, e = period / 2, edge / 2
    pts = [(0.0, vdd)]
    for k, tk in enumerate(t):
        if k > 0:
            pts += [(tk - h - e, 0.0), (tk - h + e, vdd)]
        pts += [(tk - e, vdd), (tk + e, 0.0)]
    pts += [(t[-1] + h - e, 0.0), (t[-1] + h + e, vdd)]
    return "pwl(" + " ".join(f"{x:.6g} {v:.6g}" for x, v in pts) + f") td={delay}"


def pfd_sweep(t, v_ref, v_chs, i_outs, vdd: float, period: float, seg, offsets) -> list[tuple[list, list]]:
    """The PFD deck's run: for each measured slice j (channel v_chs[j], current i_outs[j] into cp), the pin offset
    (channel minus reference edge, rising at vdd/2) and the charge into cp per cycle (from half a period before the
    channel edge to half a period after), each the mean over the counted cycles of one offset. `seg` is each
    cycle's offset index (-1: not counted), `offsets` the requested offsets. Returns [(pin offsets, charges)] per
    slice. MeasureError when a reference or channel edge is missing or extra, the channels' period is not `period`,
    a pin offset strays from its request by more than PFD_PIN_TOL or moves between cycles by more than
    PFD_PIN_MOVE, or the charge is not settled (settled_mean)."""
    seg = np.asarray(seg, int)
    offsets = np.asarray(offsets, float)
    if len(v_chs) != len(i_outs) or not v_chs:
        raise MeasureError("pfd_sweep: one current is needed for each channel")
    if seg.ndim != 1 or seg.size < 1 or seg.max() != offsets.size - 1 or sorted(set(seg) - {-1}) != \
            list(range(offsets.size)):
        raise MeasureError("pfd_sweep: every offset needs its counted cycles")
    half, hyst = vdd / 2, 0.1 * vdd
    r_ref = wave.find_edges(t, v_ref, half, hyst, "rising")
    if r_ref.size != seg.size:
        raise MeasureError(f"pfd_sweep: {r_ref.size} reference edges, {seg.size} expected")
    out = []
    for j, (v_ch, i_out) in enumerate(zip(v_chs, i_outs)):
        r_ch = wave.find_edges(t, v_ch, half, hyst, "rising")
        if r_ch.size != seg.size:
            raise MeasureError(f"pfd_sweep: {r_ch.size} edges of channel {j}, {seg.size} expected")
        if np.any(np.abs(np.diff(r_ch) - period) > PFD_PIN_MOVE):
            raise MeasureError(f"pfd_sweep: channel {j}'s periods {np.round(np.diff(r_ch) * 1e12, 2)} ps are not "
                               f"{period * 1e12:.2f} ps")
        pins = r_ch - r_ref
        pin_tab, q_tab = [], []
        for s, want in enumerate(offsets):
            ks = np.flatnonzero(seg == s)
            d = pins[ks]
            if d.max() - d.min() > PFD_PIN_MOVE:
                raise MeasureError(f"pfd_sweep: slice {j}'s pin offset moves between the cycles at "
                                   f"{want * 1e12:.0f} ps ({d.min() * 1e12:.2f}..{d.max() * 1e12:.2f} ps)")
            pin = float(d.mean())
            if abs(pin - want) > PFD_PIN_TOL:
                raise MeasureError(f"pfd_sweep: slice {j}'s pin offset {pin * 1e12:.2f} ps, {want * 1e12:.2f} ps "
                                   "requested")
            qs = [charge_per_cycle(t, i_out, r_ch[k] - period / 2, period, 1)[0] for k in ks]
            q_tab.append(settled_mean(qs, what=f"pfd charge of slice {j} at offset {want * 1e12:.0f} ps"))
            pin_tab.append(pin)
        out.append((pin_tab, q_tab))
    return out


def _weighted_lstsq(a: np.ndarray, y: np.ndarray) -> np.ndarray:
    """Least squares of complex equations a x = y for real x, each equation weighted by 1/|y|."""
    w = 1.0 / np.abs(y)
    aw = a * w[:, None]
    yw = y * w
    ar = np.vstack([aw.real, aw.imag])
    yr = np.concatenate([yw.real, yw.imag])
    scale = np.abs(ar).max(axis=0)
    scale[scale == 0] = 1.0
    x, *_ = np.linalg.lstsq(ar / scale, yr, rcond=None)
    return x / scale


def fit_shunt_rc(f, y) -> tuple[float, float, float]:
    """G (S) and C (F) of y = G + j 2 pi f C fitted to an admittance y(f); returns (G, C, worst relative misfit)."""
    f = np.asarray(f, float)
    y = np.asarray(y, complex)
    s = 2j * np.pi * f
    g, c = _weighted_lstsq(np.stack([np.ones_like(s), s], axis=1), y)
    misfit = float(np.max(np.abs((g + s * c) - y) / np.abs(y)))
    return float(g), float(c), misfit


def fit_zero_branch(f, y) -> tuple[float, float, float, float, float]:
    """R1, C1, C2 and G0 of y = G0 + s C1 / (1 + s R1 C1) + s C2 (a series R1-C1 beside a C2 and a small shunt
    conductance G0) fitted to an admittance y(f); returns (R1, C1, C2, G0, worst relative misfit). With
    tau = R1 C1 the equation y (1 + s tau) = G0 (1 + s tau) + s (C1 + C2) + s^2 tau C2 is linear in
    (G0, G0 tau + C1 + C2, tau C2, tau): y = G0 + s A + s^2 P - s tau y."""
    f = np.asarray(f, float)
    y = np.asarray(y, complex)
    s = 2j * np.pi * f
    g0, a, p, tau = _weighted_lstsq(np.stack([np.ones_like(s), s, s * s, -s * y], axis=1), y)
    if not (tau > 0 and p > 0 and a > 0):
        raise MeasureError(f"filter fit gave a non-physical result (A = {a:g}, P = {p:g}, tau = {tau:g})")
    c2 = p / tau
    c1 = a - g0 * tau - c2
    if not c1 > 0:
        raise MeasureError(f"filter fit gave C1 = {c1:g} F")
    r1 = tau / c1
    model = g0 + s * c1 / (1 + s * r1 * c1) + s * c2
    misfit = float(np.max(np.abs(model - y) / np.abs(y)))
    return float(r1), float(c1), float(c2), float(g0), misfit


def series_rc(f, r: float, c: float) -> np.ndarray:
    """Admittance of R in series with C at the frequencies f."""
    s = 2j * np.pi * np.asarray(f, float)
    return s * c / (1 + s * r * c)


def nearest_band(freqs: dict, f_target: float) -> int:
    """The band whose frequency is nearest f_target; of two equally near, the lower. freqs: {band: f_hz}, all at
    one control voltage."""
    if not freqs:
        raise MeasureError("no band frequencies to choose from")
    return min(sorted(freqs), key=lambda b: abs(freqs[b] - f_target))


def linear_loop(values: dict, icp_kvco: float, n: float = 9.3) -> tuple[float, float]:
    """Closed-loop -3 dB bandwidth (Hz) and peaking (dB) of the linear loop with a parameter set's filter
    (lpf_*: C2 and C3 as measured, with their loads) and a pump current times VCO gain of icp_kvco (A Hz/V; the
    pump trim holds this product), at N = n; budget/loop_filter.py's transfer function."""
    sys.path.insert(0, str(ROOT / "budget"))
    import loop_filter  # noqa: E402
    p = (values["lpf_r1_ohm"], values["lpf_c1_f"], values["lpf_c2_f"], values["lpf_r3_ohm"], values["lpf_c3_f"], 0.0)
    _, _, f3, peak = loop_filter.figures(p, icp_kvco, 1.0, n)
    return f3, peak


# ---------------------------------------------------------------------------------------------------------------
# Running the decks
# ---------------------------------------------------------------------------------------------------------------

class Runner:
    """The run folder: its include and parameter files, and one ngspice run at a time."""

    def __init__(self, header: Path, netlist: Path, folder: Path, vdd: float):
        self.header, self.netlist, self.folder, self.vdd = Path(header), Path(netlist), Path(folder), vdd
        self.seconds: dict[str, float] = {}
        self.notes: dict[str, float] = {}
        for p in (self.header, self.netlist, KIT_CELLS):
            if not p.is_file():
                raise MeasureError(f"missing file {p}")
        m = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", self.header.read_text(), re.M)
        if not m or abs(float(m.group(1)) - vdd) > 1e-9:
            raise MeasureError(f"the header {self.header} does not set .param vdd = {vdd}")
        m = re.search(r"^\s*\.temp\s+([0-9.eE+-]+)", self.header.read_text(), re.M)
        if not m:
            raise MeasureError(f"the header {self.header} sets no .temp")
        self.temp = float(m.group(1))
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
        inc = ["* written by benches/model/measure.py: the corner, the leaves, kit cells and the levels",
               f".include {self.header.resolve()}", f".include {self.netlist.resolve()}",
               f".include {KIT_CELLS}"] + [f".include {ROOT / 'analog' / n}" for n in LEVELS]
        (self.folder / "measure_include.sp").write_text("\n".join(inc) + "\n")

    def run(self, deck: str, csparams: dict, files: dict | None = None) -> str:
        """Copy benches/model/`deck` into the folder with its measure_params.sp (and `files`, {name: text}, written
        beside it), run it, return the log."""
        name = Path(deck).stem
        src = BENCH / deck
        if not src.is_file():
            raise MeasureError(f"missing deck {src}")
        work = self.folder / name
        work.mkdir(exist_ok=True)
        shutil.copy(src, work / deck)
        shutil.copy(self.folder / ".spiceinit", work / ".spiceinit")
        shutil.copy(self.folder / "measure_include.sp", work / "measure_include.sp")
        lines = ["* written by benches/model/measure.py: this run's values for the deck's control section"]
        lines += [f".csparam {k}={v}" for k, v in csparams.items()]
        (work / "measure_params.sp").write_text("\n".join(lines) + "\n")
        for fname, body in (files or {}).items():
            (work / fname).write_text(body)
        t0 = time.monotonic()
        proc = subprocess.run(["ngspice", "-b", deck], cwd=work, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True, stdin=subprocess.DEVNULL)
        self.seconds[name] = time.monotonic() - t0
        (work / f"{name}.log").write_text(proc.stdout)
        bad = [ln for ln in proc.stdout.splitlines()
               if re.search(r"(^|\s)(error|Error|ERROR)\b|doAnalyses|Timestep too small|simulation\(s\) aborted|"
                            r"failed to load|[Cc]annot open|[Cc]ould not find|no such vector|unknown subckt",
                            ln) and "Warning" not in ln]
        if proc.returncode != 0 or bad:
            tail = "\n".join(bad[:5] or proc.stdout.splitlines()[-10:])
            raise MeasureError(f"ngspice failed on {work / deck} (exit {proc.returncode}):\n{tail}")
        if not rows(proc.stdout, "done"):
            raise MeasureError(f"{work / deck} did not reach the end of its control section")
        return proc.stdout


def trim_codes(subset: str, codes=None) -> list[int]:
    """The cptrim codes at which measure() takes the pump currents, rising: every code 0..15 for subset "all";
    CPTRIM_LOOP and each of `codes` for subset "loop". `codes` (None, or an iterable of whole numbers 0..15, e.g.
    the trim code that calibration picks at the corner) adds to the loop's codes and is checked for the "all"
    subset too, which already holds every code. A code that is not a whole number 0..15 raises MeasureError."""
    if subset not in paramfile.SUBSETS:
        raise MeasureError(f"unknown subset {subset!r}")
    extra = []
    if codes is not None:
        if isinstance(codes, (str, bytes)):
            raise MeasureError(f"codes must be an iterable of cptrim codes, not {codes!r}")
        try:
            given = list(codes)
        except TypeError:
            raise MeasureError(f"codes must be an iterable of cptrim codes, not {codes!r}") from None
        for c in given:
            if isinstance(c, bool) or not isinstance(c, (int, np.integer)) or not 0 <= c < paramfile.N_CPTRIM:
                raise MeasureError(f"cptrim code {c!r} is not a whole number 0..{paramfile.N_CPTRIM - 1}")
            extra.append(int(c))
    if subset == "all":
        return list(range(paramfile.N_CPTRIM))
    return sorted({CPTRIM_LOOP, *extra})


def measure_pump_preset(run: Runner, codes) -> dict:
    """The pump currents at each of `codes` (distinct cptrim codes) at PUMP_VOUT and the preset taps' voltages."""
    codes = [int(c) for c in codes]
    if not codes or len(set(codes)) != len(codes) or not all(0 <= c < paramfile.N_CPTRIM for c in codes):
        raise MeasureError(f"pump codes must be distinct codes 0..{paramfile.N_CPTRIM - 1}, not {codes}")
    params = {"vd": run.vdd, "ncode": len(codes)}
    params.update({f"code{k}": c for k, c in enumerate(codes)})
    text = run.run("pump_dc.sp", params)
    table = pump_table(rows(text, "pump_up"), rows(text, "pump_dn"), codes, PUMP_VOUT)
    out = {"pump_nv": len(PUMP_VOUT)}
    for j, v in enumerate(PUMP_VOUT):
        out[f"pump_vout_v_{j}"] = v
    for c in codes:
        for j in range(len(PUMP_VOUT)):
            out[f"pump_i_up_a_c{c}_{j}"], out[f"pump_i_dn_a_c{c}_{j}"] = table[(c, j)]
    pre = rows(text, "preset")
    got = {int(r[0]): r[1] for r in pre if len(r) == 2}
    if sorted(got) != list(paramfile.PRESET_CODES) or len(pre) != 3:
        raise MeasureError(f"preset lines: {pre}")
    for c in paramfile.PRESET_CODES:
        if not 0 < got[c] < run.vdd:
            raise MeasureError(f"preset code {c} holds cp at {got[c]:g} V")
        out[f"preset_v_c{c}"] = got[c]
    return out


def measure_pfd(run: Runner) -> dict:
    """PFD + pump slices with the loop's edges and loads (pfd_tran.sp): the charge into cp per reference cycle at
    each offset at each of PFD_CP_V, and the reset delay (UP/DN overlap) at zero offset of the slice at the middle
    voltage. The middle voltage's table keeps the keys pfd_offset_s_<i> / pfd_charge_c_<i>
    (python/ustapll/paramfile.py)."""
    offs = [o * 1e-9 for o in PFD_OFFSETS_NS]
    ncp = len(PFD_CP_V)
    # the source's edges, for the pins at the requested offsets at tt once the source is delayed by PFD_DREF0
    edges, seg = pfd_schedule(offs, PFD_T_CH0 - PFD_REF_PATH - PFD_DREF0, PFD_PERIOD)
    t_cal = PFD_T_CH0 + max(0.0, -offs[0]) + 1e-9
    t_stop = PFD_T_CH0 + (seg.size - 0.5) * PFD_PERIOD + 0.3e-9
    params = {"vd": run.vdd, "off0": f"{offs[0]:.6g}", "dref0": f"{PFD_DREF0:.6g}", "tcal": f"{t_cal:.6g}",
              "tstop": f"{t_stop:.6g}"}
    params.update({f"cp{j}": v for j, v in enumerate(PFD_CP_V)})
    ref = "* written by benches/model/measure.py (pfd_reference): the reference source\n" + \
          f"Vrs rsrc 0 {pfd_reference(run.vdd, edges, PFD_PERIOD)}\n"
    text = run.run("pfd_tran.sp", params, files={"pfd_ref.sp": ref})
    cp = rows(text, "cp")
    skew = rows(text, "skew")
    if len(cp) != 1 or len(cp[0]) != ncp or any(abs(a - b) > 1e-9 for a, b in zip(cp[0], PFD_CP_V)):
        raise MeasureError(f"pfd_tran: cp lines {cp}, {list(PFD_CP_V)} expected")
    if len(skew) != 1 or len(skew[0]) != 2 or abs(skew[0][0]) > 0.8 * PFD_DREF0:
        raise MeasureError(f"pfd_tran: skew lines {skew} (the first run's error must lie within "
                           f"{0.8 * PFD_DREF0 * 1e12:.0f} ps)")
    w = wave.read_wrdata(run.folder / "pfd_tran" / "pfd_sweep.txt")
    t = w.time
    tables = pfd_sweep(t, w["v(ref)"], [w[f"v(ch{j})"] for j in range(ncp)], [w[f"i(vout{j})"] for j in range(ncp)],
                       run.vdd, PFD_PERIOD, seg, offs)
    # the reset delay: UP/DN overlap of the middle slice (channel 1) in the first counted cycle at zero offset
    k0 = int(np.flatnonzero(seg == offs.index(0.0))[0])
    half, hyst = run.vdd / 2, 0.1 * run.vdd
    t_from = wave.find_edges(t, w["v(ref)"], half, hyst, "rising")[k0] - 0.5e-9
    ur, uf = pulse_after(wave.find_edges(t, w["v(up1)"], half, hyst, "rising"),
                         wave.find_edges(t, w["v(up1)"], half, hyst, "falling"), t_from)
    dr, df = pulse_after(wave.find_edges(t, w["v(dn1)"], half, hyst, "rising"),
                         wave.find_edges(t, w["v(dn1)"], half, hyst, "falling"), t_from)
    out = {"pfd_noff": len(offs), "pfd_ncp": ncp, "pfd_reset_delay_s": overlap(ur, uf, dr, df)}
    for j, (v, (off_stem, q_stem)) in enumerate(zip(PFD_CP_V, paramfile.pfd_stems({"pfd_ncp": ncp}))):
        out[f"pfd_cp_v_{j}"] = v
        for k, (p, q) in enumerate(zip(*tables[j])):
            out[f"{off_stem}{k}"] = p
            out[f"{q_stem}{k}"] = q
    run.notes["pfd_ref_error_s"] = skew[0][0]
    return out


# The band over which the idle pumps' load on cp is read as a capacitance (lpf_ac.sp, copy c; the bench's 1 Gohm
# taken off first), and how far it may stray from one there. Above it the dump followers' phase lag gives the load
# a small negative conductance growing with f^2 (-1.0 uS at 10 MHz beside 28 uS of capacitance, tt).
PUMP_LOAD_BAND = (10e3, 1e6)
PUMP_LOAD_TOL = 0.01
R_BIG = 1e9


def measure_lpf(run: Runner) -> dict:
    """The filter's R1, C1, C2 (with cp's load), R3, C3 (with vctrl's load) from lpf_ac.sp's admittances."""
    text = run.run("lpf_ac.sp", {"vd": run.vdd})
    ys = {k: np.array(rows(text, k)) for k in ("ya", "yb", "yc")}
    n = len(ys["ya"])
    if n < 20 or any(y.ndim != 2 or y.shape != (n, 3) for y in ys.values()):
        raise MeasureError(f"lpf_ac: {', '.join(f'{len(y)} {k}' for k, y in ys.items())} admittance lines")
    f = ys["ya"][:, 0]
    if any(np.any(np.abs(y[:, 0] - f) > 1e-6 * f) for y in ys.values()):
        raise MeasureError("lpf_ac: the admittances are not at the same frequencies")
    y_a, y_b, y_c = (y[:, 1] + 1j * y[:, 2] for y in (ys["ya"], ys["yb"], ys["yc"]))
    g3, c3, mis_a = fit_shunt_rc(f, y_a)
    if not (g3 > 0 and c3 > 0) or mis_a > FIT_TOL:
        raise MeasureError(f"lpf_ac: vctrl's admittance is not R3 || C3 (G {g3:g} S, C {c3:g} F, misfit "
                           f"{mis_a:.3g})")
    r3 = 1 / g3
    r1, c1, c2, g0, mis_b = fit_zero_branch(f, y_b - series_rc(f, r3, c3))
    if mis_b > FIT_TOL:
        raise MeasureError(f"lpf_ac: cp's admittance misfits R1-C1 || C2 by {mis_b:.3g}")
    band = (f >= PUMP_LOAD_BAND[0] * 0.999) & (f <= PUMP_LOAD_BAND[1] * 1.001)
    g_p, c_p, mis_c = fit_shunt_rc(f[band], y_c[band] - 1 / R_BIG)
    if not c_p > 0 or mis_c > PUMP_LOAD_TOL:
        raise MeasureError(f"lpf_ac: the idle pumps' load on cp is not a capacitance over 10 kHz..1 MHz "
                           f"(C {c_p:g} F, G {g_p:g} S, misfit {mis_c:.3g})")
    run.notes.update({"lpf_fit_misfit_vctrl": mis_a, "lpf_fit_misfit_cp": mis_b, "lpf_cp_shunt_s": g0,
                      "lpf_pump_load_f": c_p, "lpf_pump_load_misfit": mis_c})
    return {"lpf_r1_ohm": r1, "lpf_c1_f": c1, "lpf_c2_f": c2 + c_p, "lpf_r3_ohm": r3, "lpf_c3_f": c3}


def measure_delays(run: Runner) -> dict:
    """ck rising -> lead rising and ck rising -> channel rising (mean over the saved periods and channels)."""
    run.run("delays_tran.sp", {"vd": run.vdd})
    w = wave.read_wrdata(run.folder / "delays_tran" / "delays.txt")
    half, hyst = run.vdd / 2, 0.1 * run.vdd
    t = w.time
    ck = wave.find_edges(t, w["v(ck)"], half, hyst, "rising")
    lead = wave.find_edges(t, w["v(lead)"], half, hyst, "rising")
    if len(ck) < 20 or len(lead) < 3:
        raise MeasureError(f"delays: {len(ck)} ck and {len(lead)} lead rising edges saved")
    tck = float(np.median(np.diff(ck)))
    periods = np.diff(lead) / tck
    if np.any(np.abs(periods - 9) > 0.05):
        raise MeasureError(f"delays: lead periods {np.round(periods, 3)} ck cycles, 9 expected")
    d_lead = delays_after(ck, lead)
    d_ch = []
    for i in range(4):
        ch = wave.find_edges(t, w[f"v(ch{i})"], half, hyst, "rising")
        if len(ch) < 3:
            raise MeasureError(f"delays: {len(ch)} rising edges of ch{i}")
        d_ch.extend(delays_after(ck, ch))
    d_ch = np.array(d_ch)
    for name, d in (("lead", d_lead), ("channel", d_ch)):
        if not (np.all(d > 0) and np.all(d < tck)) or d.max() - d.min() > 5e-12:
            raise MeasureError(f"delays: ck -> {name} delays {np.round(d * 1e12, 2)} ps are not one steady value "
                               "within a ck period")
    return {"lead_delay_s": float(d_lead.mean()), "ch_delay_s": float(d_ch.mean())}


def measure_vco(run: Runner, jobs: int = 1) -> dict:
    """VCO curves through benches/vco/curves.py: every band at the reset gain code at VCTRL_POINTS, then the
    other gain codes at the band nearest F_GAIN_BAND at 0.9 V (the reset code's curve there is the band's). With
    jobs >= 2 the bands are measured in two decks side by side (bands 0..7 and 8..15, each in a folder of its own,
    one ngspice thread each)."""
    sys.path.insert(0, str(ROOT / "benches" / "vco"))
    import curves  # noqa: E402  (benches/vco/curves.py: the VCO at (band, kvco, vctrl) points)
    t0 = time.monotonic()
    groups = ([range(paramfile.N_BANDS)] if jobs < 2 else
              [range(0, paramfile.N_BANDS // 2), range(paramfile.N_BANDS // 2, paramfile.N_BANDS)])

    def bands(group, tag):
        pts = [(b, KVCO_RESET, v) for b in group for v in VCTRL_POINTS]
        return curves.vco_points(run.header, run.netlist, run.folder / f"vco{tag}", run.vdd, pts, "vco_bands",
                                 cptrim=CPTRIM_LOOP)

    res: dict = {}
    if len(groups) == 1:
        res.update(bands(groups[0], ""))
    else:
        from concurrent.futures import ThreadPoolExecutor
        with ThreadPoolExecutor(max_workers=2) as pool:
            for part in pool.map(bands, groups, ("_lo", "_hi")):
                res.update(part)
    run.seconds["vco_bands"] = time.monotonic() - t0
    gb = nearest_band({b: res[(b, KVCO_RESET, 0.9)]["f_hz"] for b in range(paramfile.N_BANDS)}, F_GAIN_BAND)
    t0 = time.monotonic()
    pts2 = [(gb, k, v) for k in range(paramfile.N_KVCO) if k != KVCO_RESET for v in VCTRL_POINTS]
    res.update(curves.vco_points(run.header, run.netlist, run.folder / "vco", run.vdd, pts2, "vco_gains",
                                 cptrim=CPTRIM_LOOP))
    run.seconds["vco_gains"] = time.monotonic() - t0
    out = {"vco_kvco_code": KVCO_RESET, "vco_nv": len(VCTRL_POINTS), "vco_gain_band": gb}
    for i, v in enumerate(VCTRL_POINTS):
        out[f"vco_vctrl_v_{i}"] = v
        for b in range(paramfile.N_BANDS):
            out[f"vco_f_hz_b{b}_{i}"] = res[(b, KVCO_RESET, v)]["f_hz"]
        for k in range(paramfile.N_KVCO):
            out[f"vco_f_hz_k{k}_{i}"] = res[(gb, k, v)]["f_hz"]
    return out


def measure(header: Path, netlist: Path, folder: Path, vdd: float, corner: str, subset: str = "all",
            codes=None, jobs: int = 1) -> Path:
    """Measure the model's parameters at the corner and write `folder`/model_params.txt; return its path.
    `codes`: cptrim codes at which the pump is measured beside CPTRIM_LOOP in subset "loop" (trim_codes). `jobs`:
    how many decks run side by side (each deck in a folder of its own, one ngspice thread each; 1: one at a time).
    The decks do not depend on one another; the VCO's gain codes follow its bands (measure_vco)."""
    pump_codes = trim_codes(subset, codes)
    if not (isinstance(jobs, int) and 1 <= jobs <= 8):
        raise MeasureError(f"jobs must be a whole number 1..8, not {jobs!r}")
    run = Runner(header, netlist, folder, vdd)
    values: dict = {"corner": corner, "source": "schematic", "vdd_v": vdd, "temp_c": run.temp, "f_ref_hz": F_REF}
    tasks = [(measure_pump_preset, (run, pump_codes)), (measure_pfd, (run,)), (measure_lpf, (run,)),
             (measure_delays, (run,))]
    if subset == "all":
        tasks.insert(0, (measure_vco, (run, jobs)))         # the longest first
    try:
        if jobs == 1:
            for fn, args in tasks:
                values.update(fn(*args))
        else:
            from concurrent.futures import ThreadPoolExecutor
            with ThreadPoolExecutor(max_workers=max(1, jobs - (1 if subset == "all" else 0))) as pool:
                futures = [pool.submit(fn, *args) for fn, args in tasks]
                for f in futures:
                    values.update(f.result())
    except (wave.WaveError, ValueError) as e:       # a missing or garbled waveform, a bad number
        raise MeasureError(f"model measurement at {corner}: {e}") from e
    path = Path(folder) / "model_params.txt"
    comments = [f"Generated by benches/model/measure.py (subset {subset}) at corner {corner}: block decks of the",
                "schematic at the corner; not to be edited.",
                "ngspice seconds: " + ", ".join(f"{k} {v:.1f}" for k, v in run.seconds.items())]
    paramfile.write(path, values, subset, comments)
    return path


# The pump current times VCO gain that the filter was sized for (analog/lpf.sp: 4 x 10.083 uA at cptrim 8 and
# 284.3 MHz/V, tt, schematic), which the pump trim holds: the product for --linear.
ICP_KVCO_DESIGN = 40.33e-6 * 284.3e6


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--subset", default="all", choices=paramfile.SUBSETS)
    ap.add_argument("--codes", type=int, nargs="+", metavar="CPTRIM",
                    help="cptrim codes at which the pump is measured beside 8 (subset loop)")
    ap.add_argument("--linear", nargs="+", metavar="PARAMFILE",
                    help="measure nothing: print the linear loop's bandwidth and peaking with each file's filter "
                         "and --icp-kvco (budget/loop_filter.py's transfer function, N = 9.3)")
    ap.add_argument("--icp-kvco", type=float, default=ICP_KVCO_DESIGN,
                    help="pump current times VCO gain, A Hz/V (default: the filter's design product)")
    a = ap.parse_args(argv)
    if a.linear:
        try:
            for n, f in enumerate(a.linear):
                vals = paramfile.read(Path(f), a.subset)
                bw, peak = linear_loop(vals, a.icp_kvco)
                tag = f"{vals['corner']}_{n}"
                print(f"# {f}: corner {vals['corner']}, R1 {vals['lpf_r1_ohm']:.5g} ohm, C1 {vals['lpf_c1_f']:.5g} F,"
                      f" C2 {vals['lpf_c2_f']:.5g} F, R3 {vals['lpf_r3_ohm']:.5g} ohm, C3 {vals['lpf_c3_f']:.5g} F")
                print(f"linear_bw_mhz_{tag} = {bw / 1e6:.4g}")
                print(f"linear_peaking_db_{tag} = {peak:.4g}")
        except (paramfile.ParamFileError, ValueError) as e:
            print(f"measure: {e}", file=sys.stderr)
            return 1
        return 0
    env = {}
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        if not os.environ.get(k):
            print(f"measure: ${k} is not set (run through signoff)", file=sys.stderr)
            return 2
        env[k] = os.environ[k]
    try:
        path = measure(Path(env["SIGNOFF_HEADER"]), Path(env["SIGNOFF_NETLIST"]), Path(env["SIGNOFF_DIR"]),
                       float(env["SIGNOFF_VDD"]), env["SIGNOFF_CORNER"], a.subset, a.codes)
        vals = paramfile.read(path, a.subset)
    except (MeasureError, paramfile.ParamFileError, wave.WaveError, RuntimeError) as e:
        print(f"measure: {e}", file=sys.stderr)
        return 1
    scalars = ("pfd_reset_delay_s", "lpf_r1_ohm", "lpf_c1_f", "lpf_c2_f", "lpf_r3_ohm", "lpf_c3_f", "preset_v_c1",
               "preset_v_c2", "preset_v_c4", "lead_delay_s", "ch_delay_s", "vco_gain_band")
    for k in scalars:
        if k in vals:
            print(f"{k} = {vals[k]:.6g}")
    i = vals["pump_nv"] // 2
    print(f"pump_i_up_a_c8_{i} = {vals[f'pump_i_up_a_c8_{i}']:.6g}")
    print(f"pump_i_dn_a_c8_{i} = {vals[f'pump_i_dn_a_c8_{i}']:.6g}")
    bw, peak = linear_loop(vals, ICP_KVCO_DESIGN)
    print(f"linear_bw_design_gain_mhz = {bw / 1e6:.4g}")
    print(f"linear_peaking_design_gain_db = {peak:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
