#!/usr/bin/env python3
"""The model's parameters measured from the blocks as transistors at one corner (writes model_params.txt, the format of python/ustapll/paramfile.py).

measure(header, netlist, folder, vdd, corner, subset="all", codes=None, jobs=1, vco_gains=True) runs the block
decks of benches/model/ in `folder` with the corner's header and the leaf netlist that signoff gives a command bench
($SIGNOFF_HEADER, $SIGNOFF_NETLIST; the levels mmd and vco are included from analog/), and writes
`folder`/model_params.txt, which python/ustapll/paramfile.py checks before it is written and when it is read. Each
deck is one ngspice run with its sweep in its own .control section; the deck files say what they hold and why:

  pump_dc.sp     DC: the pump slices' UP and DN currents at the cptrim codes asked for (the bias block, codes through
                 kit buffers) at out = 0.3 / 0.6 / 0.9 / 1.2 V; the preset taps' held cp (filter, four idle slices on cp),
                 unloaded and with PRESET_HOLD_TEST_A sunk from cp: the hold's resistance at each tap.
  pfd_tran.sp    transient: the PFD and pump slices with the loop's edges and loads: the channels from phase_sel
                 (extracted) clocked at 930 MHz from kit inverters, the reference from a pwl source (pfd_reference)
                 through 50 ohm into a kit inv_2 driving the four PFD slices, the logic's kit buffer and the ref wire;
                 three measured slices (cptrim 8) with their pump outputs held at 0.6 / 0.9 / 1.2 V. One run holds
                 every offset in turn (pfd_schedule), after a first run that measures the reference path's error at
                 the pins. Here (pfd_sweep): each cycle's pin offset on each slice's own pins, the charge into out
                 in each reference cycle (charge_per_cycle), which must agree between the cycles of one offset
                 (settled_mean), and the UP/DN overlap at zero offset of the 0.9 V slice (overlap), the reset delay.
                 The offsets go in three decks (pfd_decks, PFD_DECKS; side by side with jobs >= 4: -1.5 / -0.5 / -0.1,
                 -0.03 / 0 / +0.03 and +0.1 / +0.5 / +1.5 ns), each with its own first run and its settling cycle
                 at its first offset; the three cp voltages are three slices of the one circuit in every run (not
                 a sequence of sweeps), so they are not split: a deck per voltage would hold the whole circuit
                 again, or change the measured slice's neighbours on the bias and the PFDs' loads. In one deck
                 every offset after the first follows the counted cycles of the one before; in three, -0.03 and
                 +0.1 ns follow a settling cycle at themselves. At tt the three decks' tables against the one
                 deck's (both `signoff sim signoff/ustapll.toml model --corner tt`'s header and netlist, schematic;
                 the three decks run apart from the bench, by measure.pfd_deck): the first deck's pin offsets
                 identical to the nine digits written and its charges within 1e-6 fC; the other decks' pin offsets
                 up to 0.25 ps apart (each deck corrects its reference path by its own first run) and their charges
                 up to 0.0034 fC apart, about what those 0.25 ps give on the curve; the reset delay 187.966 against
                 187.965 ps. Three decks side by side took 103 to 113 s each (beside two ngspice runs of the loop
                 bench), the one deck 259 s (the baseline bench run, beside two other benches).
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
  VCO curves     python/ustapll/curves.py (vco_points): every band at the reset gain code at VCTRL_POINTS (one
                 deck, or with jobs 2..3 two decks of eight bands, with jobs >= 4 four of four: vco_band_decks,
                 each deck with its own scout point), then with vco_gains the other gain codes at the band nearest
                 930 MHz at 0.9 V (the gain band). vco_gains=False (the model bench) measures no other gain code
                 and writes the file without gain-code curves and without vco_gain_band.

subset = "loop" measures what the loop bench's comparison needed before it measured subset "all": no VCO curves,
the pump at cptrim 8 and at each code of `codes` (the trim code that calibration picks at the corner; trim_codes).
subset "all" takes every code.
Every figure is from the schematic. Integration trap (the transients at most 10 ps a step, the delays deck 50 steps
a 930 MHz cycle); one thread an ngspice process, and with jobs > 1 (the model bench: 4) up to that many decks
side by side, each in a folder of its own (deck_counts: the VCO bands and, with jobs >= 4, the PFD's three decks
side by side). The loop bench (subset "all", vco_gains=False as the model bench, its band decks with the ring's
rail, jobs 2: benches/loop/loop.py, MEASURE_JOBS) and the budget bench (measure_pfd and the others directly) run
as many decks at a time as they ask for (the budget bench one). Every deck is simulated by the bench that asks for it, in its own run
folder, from the sources and the bench's own corner: no bench reads another bench's or an earlier run's outputs.

What reads what (model/*.sv through rnm_pkg, benches/model/model.py): every key that subset "all" writes is read by
the model: the VCO curves (all 16 bands and the four gain codes, each at every control voltage) by vco_rnm, the pump
at every code by bias_rnm and cp_slice_rnm, the PFD tables and the reset delay by pfd_rnm, the filter by lpf_rnm
(and model.py's linear loop), the taps by vctrl_preset_rnm, the delays by phase_sel_rnm; temp_c is the header's and
only recorded. The gain codes other than the reset code (the VCO run's 15 gain points and their scout) enter no
figure of the model bench (the logic changes the gain code only on a register write, which no scenario makes):
the bench measures them no longer (vco_gains=False), and vco_rnm, given a file without them, runs at the reset
code and stops on any other. benches/sweeps/run.py still measures and records them (the default).

Time (tt, schematic; ngspice seconds per deck, one core each; the same deck took up to 20 % longer from one run to
the next, and more with the machine's load). The model bench with the nine-point VCO curves (jobs 4,
vco_gains=False; `/usr/bin/time signoff sim signoff/ustapll.toml model --corner tt --out DIR`, 2026-12-21 from 05:03
UTC, on the 8 cores beside other benches, load about 7): VCO bands 260 to 353 s a deck of four bands, PFD 165 to
177 s a deck of three offsets, delays 86, pump 46, filter 11 s; the bench 568 s wall, 1685 s user CPU. With the
five-point curves (the same command on the code before, from 04:52 UTC that day, the same load): VCO bands 145 to
191 s a deck, PFD 134 s a deck, delays 68, pump 37, filter 8 s; the bench 382 s wall, 1198 s user CPU. Earlier runs
of the five-point bench with the machine near idle took 323 s (four band decks) and 514 s (two band decks and the
gain codes); the subset "all" with jobs 1, 894 s of ngspice in its decks. The model bench with MEASURE_JOBS set to
2 for the count (`/usr/bin/time -v signoff sim signoff/ustapll.toml model --corner tt`, 2026-12-21 from 23:06 and
23:22 UTC, the machine shared with other work at a load of 12 to 14): 1396 s of CPU (user + system) before the cuts
of the module texts here and of python/ustapll/curves.py (kit buffers on the VCO decks' code pins, a scout in each
band deck, Sparse and every vector saved in the PFD and delay decks), 1088 s after them; the measurement's decks
took 738 / 804 s (two band decks of eight bands), 92 s a PFD deck, delays 42, pump 46, filter 7 s of wall time
before, 507 / 517, 87 to 124, 95, 47 and 7 s after, and the rows' figures moved in their last printed digit at most.
With each VCO point after a deck's first halted once it holds what is read (python/ustapll/curves.py; the same command
with MEASURE_JOBS 2, 2026-12-22, before and after, one after the other): the two band decks and their repeat deck
wrote 125213 time points against 159133 (-21.3 %), and the parameter file was the same in every digit. Their CPU
is not comparable: 422 s before (scout 7.6 s, the three PFD decks 184 s, delays 36, pump 42, filter 6 s), 431 s and
716 s in two runs after, as the machine's load grew (the unchanged PFD decks took 251 s in the second).

Figures at tt (schematic; the model_params.txt of `signoff sim signoff/ustapll.toml model --corner tt`, the run of
05:03 UTC above; the 04:52 UTC run gave every figure below to all nine digits written, and the same band curves at
the five control voltages it measured): pump at cptrim 0 / 8 / 15, out 0.9 V: UP 5.052 / 10.043 / 14.359 uA, DN
5.064 / 10.045 / 14.349 uA; PFD reset delay 188.0 ps; charge per cycle at -1.5 / 0 / +1.5 ns -15.52 / -0.502 /
+14.85 fC (cp 0.6 V), -15.49 / -0.357 / +15.20 fC (0.9 V), -15.14 / -0.224 / +15.14 fC (1.2 V); R1 7.866 kOhm,
C1 142.21 pF, C2 1.855 pF (with the idle pumps' load, the wire and the released preset switches), R3 8.387 kOhm,
C3 1.890 pF (with the V2I's gate and wire); preset taps 0.7450 / 0.8943 / 1.0436 V (their hold 39.75 / 41.88 /
43.50 ohm, measured later: the model bench's tt run with the hold's sink in pump_dc.sp); ck -> lead 178.8 ps, ck ->
channel 111.3 ps; band 0 / 15 at 0.9 V 410.9 / 1414.9 MHz; band 7 911.9 / 931.1 / 953.3 MHz at 0.7 / 0.8 / 0.9 V.

Command use (a signoff command bench): `build/venv/bin/python -m ustapll.measure [--subset loop [--codes C ...]]` reads $SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR, $SIGNOFF_CORNER and $SIGNOFF_VDD, writes
model_params.txt there and prints its scalar parameters and the linear loop's bandwidth with the filter's design
product as `name = number`; it exits non-zero when a simulation or a measurement fails. `... -m ustapll.measure --linear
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

from ustapll import curves, linloop, paramfile, wave

ROOT = Path(__file__).resolve().parents[2]     # the project's root (the package is installed from python/ in place)
BENCH = ROOT / "benches" / "model"             # the model bench's block decks
KIT_CELLS_IN_KIT = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
LEVELS = ["mmd.sp", "vco.sp"]
F_REF = 100e6
KVCO_RESET = 2            # the logic's reset gain code (vco_kvco_code)
CPTRIM_LOOP = 8           # the pump code of the loop bench's start and of the PFD deck
# Control voltages of the VCO curves: the parameter file's 0.3..1.5 V, at 0.1 V steps over the control window 0.6..1.2 V
# where the loop locks (nine points, 144 band points at the reset gain code: the curves are most of the measurement's
# time). The model's interpolant (pchip) through 0.3 V steps put the local gain at lock 5.7 to 10.5 % above the
# transistors' (tt: 230.4 against 208.6 MHz/V on band 7 at 930 MHz, 252.8 against 238.9 on band 5 at 800 MHz),
# the curve bending between 0.6 and 0.9 V where the V2I turns on; through 0.1 V steps it is within 1 %
# (docs/failures/budget-model-two-bandwidths.md).
VCTRL_POINTS = (0.3, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.5)
# The pump's output voltages (pump_dc.sp's sweep): the control window 0.6..1.2 V and 0.3 V below it, where the loop's
# acquisition takes cp (ss, N + alpha = 9 + 1/3, the model on the nine-point VCO curves: vctrl down to 0.52 V and cp
# to 0.590 V after the release; docs/failures/model-acquisition-cp-below-compliance.md). 0.9 V stays the middle
# index (pump_nv // 2), which the model reads as the PFD table's voltage.
PUMP_VOUT = (0.3, 0.6, 0.9, 1.2)
# The current that pump_dc.sp sinks from cp held at each tap to take the hold's resistance: the order of the four
# slices' DN current at cptrim 8 (4 x 10 uA), which pulls the held node while calibration counts (the channels run
# faster than the reference at every tap, rtl/ustapll_seq.sv, Counting). The preset holds cp through an amplifier
# (analog/vctrl_preset.sp): a few mV for 57.6 uA, tens of ohms.
PRESET_HOLD_TEST_A = 40e-6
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
PFD_REF_EDGE = 100e-12    # the reference source's edges (the loop's pwl, python/ustapll/startpoint.py)
PFD_SETTLE = 1
PFD_NCYC = 2
# The pump outputs' held voltages of the three measured slices (the control window's ends and middle, on the pump's own
# axis PUMP_VOUT).
PFD_CP_V = (0.6, 0.9, 1.2)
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


def kit_cells() -> Path:
    """The kit's standard-cell SPICE ($PDK_ROOT/sky130A/...): MeasureError when $PDK_ROOT is not set."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MeasureError("$PDK_ROOT is not set: set it to the folder that holds the SKY130 kit sky130A (signoff sets "
                           "it for its benches)")
    return Path(root) / KIT_CELLS_IN_KIT


# ---------------------------------------------------------------------------------------------------------------
# Measurement functions (known-answer tests: tests/test_measure.py)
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
    edge and half a period after the last one (the pin falls), as the loop's reference (python/ustapll/startpoint.py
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
    """Closed-loop -3 dB bandwidth (Hz) and peaking (dB) of the linear loop (python/ustapll/linloop.py) with a
    parameter set's filter (lpf_*: C2 and C3 as measured, with their loads), an ideal PFD and a pump current times
    VCO gain of icp_kvco (A Hz/V; the pump trim holds this product), at N = n."""
    missing = [k for k in LPF_KEYS if k not in values]
    if missing:
        raise MeasureError(f"the parameter set has no {', '.join(missing)}")
    try:
        p = linloop.LoopParams(f_ref_hz=values.get("f_ref_hz", F_REF), n_div=n, kvco_hz_per_v=KVCO_DESIGN,
                               i_pump_a=icp_kvco / KVCO_DESIGN, pfd_gain=1.0,
                               **{k[4:]: values[k] for k in LPF_KEYS})
        return linloop.bandwidth_peaking(p)
    except linloop.LoopError as e:
        raise MeasureError(f"the linear loop: {e}") from None


LPF_KEYS = ("lpf_r1_ohm", "lpf_c1_f", "lpf_c2_f", "lpf_r3_ohm", "lpf_c3_f")


# ---------------------------------------------------------------------------------------------------------------
# Running the decks
# ---------------------------------------------------------------------------------------------------------------

class Runner:
    """The run folder: its include and parameter files, and the decks' runs, each in a folder of its own under it
    (run(): benches/model/<deck>'s stem, or `work`), one ngspice process (one thread) a run. Runs in different
    folders may go side by side (measure() with jobs > 1)."""

    def __init__(self, header: Path, netlist: Path, folder: Path, vdd: float):
        self.header, self.netlist, self.folder, self.vdd = Path(header), Path(netlist), Path(folder), vdd
        self.seconds: dict[str, float] = {}
        self.notes: dict[str, float] = {}
        self.kit_cells = kit_cells()
        for p in (self.header, self.netlist, self.kit_cells):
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
        inc = ["* written by python/ustapll/measure.py: the corner, the leaves, kit cells and the levels",
               f".include {self.header.resolve()}", f".include {self.netlist.resolve()}",
               f".include {self.kit_cells}"] + [f".include {ROOT / 'analog' / n}" for n in LEVELS]
        (self.folder / "measure_include.sp").write_text("\n".join(inc) + "\n")

    def run(self, deck: str, csparams: dict, files: dict | None = None, work: str | None = None) -> str:
        """Copy benches/model/`deck` into its run folder (`work` under the folder; default the deck's stem) with its
        measure_params.sp (and `files`, {name: text}, written beside it), run it there, return the log. The run's
        seconds are kept under the run folder's name."""
        name = Path(deck).stem
        src = BENCH / deck
        if not src.is_file():
            raise MeasureError(f"missing deck {src}")
        if work is not None and not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", work):
            raise MeasureError(f"bad run folder name {work!r}")
        work = self.folder / (work or name)
        work.mkdir(exist_ok=True)
        shutil.copy(src, work / deck)
        shutil.copy(self.folder / ".spiceinit", work / ".spiceinit")
        shutil.copy(self.folder / "measure_include.sp", work / "measure_include.sp")
        lines = ["* written by python/ustapll/measure.py: this run's values for the deck's control section"]
        lines += [f".csparam {k}={v}" for k, v in csparams.items()]
        (work / "measure_params.sp").write_text("\n".join(lines) + "\n")
        for fname, body in (files or {}).items():
            (work / fname).write_text(body)
        t0 = time.monotonic()
        proc = subprocess.run(["ngspice", "-b", deck], cwd=work, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True, stdin=subprocess.DEVNULL)
        rc, out = proc.returncode, proc.stdout
        self.seconds[work.name] = time.monotonic() - t0
        (work / f"{name}.log").write_text(out)
        bad = [ln for ln in out.splitlines()
               if re.search(r"(^|\s)(error|Error|ERROR)\b|doAnalyses|Timestep too small|simulation\(s\) aborted|"
                            r"failed to load|[Cc]annot open|[Cc]ould not find|no such vector|unknown subckt",
                            ln) and "Warning" not in ln]
        if rc != 0 or bad:
            tail = "\n".join(bad[:5] or out.splitlines()[-10:])
            raise MeasureError(f"ngspice failed on {work / deck} (exit {rc}):\n{tail}")
        if not rows(out, "done"):
            raise MeasureError(f"{work / deck} did not reach the end of its control section")
        return out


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
    params = {"vd": run.vdd, "ncode": len(codes), "ihold": PRESET_HOLD_TEST_A}
    params.update({f"code{k}": c for k, c in enumerate(codes)})
    text = run.run("pump_dc.sp", params)
    table = pump_table(rows(text, "pump_up"), rows(text, "pump_dn"), codes, PUMP_VOUT)
    out = {"pump_nv": len(PUMP_VOUT)}
    for j, v in enumerate(PUMP_VOUT):
        out[f"pump_vout_v_{j}"] = v
    for c in codes:
        for j in range(len(PUMP_VOUT)):
            out[f"pump_i_up_a_c{c}_{j}"], out[f"pump_i_dn_a_c{c}_{j}"] = table[(c, j)]
    out.update(preset_values(rows(text, "preset"), rows(text, "preset_hold"), run.vdd))
    return out


def preset_values(pre: list[list[float]], held: list[list[float]], vdd: float,
                  i_test: float = PRESET_HOLD_TEST_A) -> dict:
    """preset_v_c<C> (cp held by code C, no current) and preset_r_hold_ohm_c<C> ((that - cp with i_test sunk from
    it) / i_test) from pump_dc.sp's ROW preset and ROW preset_hold lines, one of each for every code 1, 2, 4.
    MeasureError on a missing, repeated or garbled line, a voltage outside 0..vdd, or a hold resistance that is not
    positive (the load must pull cp down) or above 10 kOhm (no hold)."""
    out = {}
    for tag, lines in (("preset", pre), ("preset_hold", held)):
        codes = [int(r[0]) for r in lines if len(r) == 2]
        if len(lines) != 3 or sorted(codes) != list(paramfile.PRESET_CODES):
            raise MeasureError(f"{tag} lines: {lines}")
    v0 = {int(r[0]): r[1] for r in pre}
    v1 = {int(r[0]): r[1] for r in held}
    for c in paramfile.PRESET_CODES:
        for v in (v0[c], v1[c]):
            if not 0 < v < vdd:
                raise MeasureError(f"preset code {c} holds cp at {v:g} V")
        r = (v0[c] - v1[c]) / i_test
        if not 0 < r <= 10e3:
            raise MeasureError(f"preset code {c}: a hold resistance of {r:g} ohm (cp {v0[c]:g} V unloaded, "
                               f"{v1[c]:g} V with {i_test:g} A sunk)")
        out[f"preset_v_c{c}"] = v0[c]
        out[f"preset_r_hold_ohm_c{c}"] = r
    return out


def consecutive_groups(n: int, groups: int) -> list[list[int]]:
    """0..n-1 in `groups` runs of consecutive indices, in order, as even as can be (the first groups one longer
    when `groups` does not divide n): every index in exactly one group. MeasureError unless 1 <= groups <= n."""
    if isinstance(n, bool) or isinstance(groups, bool) or not (isinstance(n, int) and isinstance(groups, int)) \
            or not 1 <= groups <= n:
        raise MeasureError(f"cannot split {n!r} items into {groups!r} groups")
    size, extra = divmod(n, groups)
    out, start = [], 0
    for g in range(groups):
        k = size + (1 if g < extra else 0)
        out.append(list(range(start, start + k)))
        start += k
    return out


# Decks side by side (measure() with `jobs`): with jobs >= 4 the VCO bands in four decks of four bands (after one
# scout) and the PFD offsets in three decks of three; with 2 or 3 the bands in two decks of eight and the PFD in
# three (the loop bench); with 1 one VCO deck and one PFD deck, one after another (the jitter budget).
# Split, the PFD costs more ngspice time than in one deck: each deck has its own first run and settling cycle
# (21 reference periods and three first runs against 19 and one), which buys the bench's wall time only when the
# decks run side by side.
PFD_DECKS = 3


def deck_counts(jobs: int) -> tuple[int, int]:
    """(VCO band decks, PFD decks) for `jobs` decks side by side (see above)."""
    if isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 1:
        raise MeasureError(f"jobs must be a whole number >= 1, not {jobs!r}")
    if jobs >= 4:
        return 4, PFD_DECKS
    return (2, PFD_DECKS) if jobs >= 2 else (1, 1)


def pfd_decks(n_decks: int) -> list[tuple[list[int], str]]:
    """(offset indices into PFD_OFFSETS_NS, run folder) of each PFD deck: one deck (folder pfd_tran) holds every
    offset; more hold consecutive runs of the sweep's order (consecutive_groups), folder
    pfd_tran_off<first>_<last>."""
    groups = consecutive_groups(len(PFD_OFFSETS_NS), n_decks)
    if len(groups) == 1:
        return [(groups[0], "pfd_tran")]
    return [(g, f"pfd_tran_off{g[0]}_{g[-1]}") for g in groups]


def pfd_deck(run: Runner, idx, work: str = "pfd_tran") -> dict:
    """One run of pfd_tran.sp (PFD + pump slices with the loop's edges and loads) in the run folder `work`, over the
    offsets PFD_OFFSETS_NS[i] for i in `idx` (consecutive indices, rising): PFD_SETTLE cycles at the first, then
    PFD_NCYC counted cycles at each in turn (pfd_schedule), after the deck's first run, which measures the reference
    path's error at the first offset. Returns {"idx": the indices, "tables": [(pin offsets, charges)] of each slice
    at PFD_CP_V (pfd_sweep), "reset_delay_s": the UP/DN overlap of the middle slice in the first counted cycle at
    zero offset (None when `idx` does not hold zero), "ref_error_s": the first run's error}."""
    idx = [int(i) for i in idx]
    if not idx or idx != list(range(idx[0], idx[0] + len(idx))) or idx[0] < 0 or idx[-1] >= len(PFD_OFFSETS_NS):
        raise MeasureError(f"PFD deck offsets {idx}: consecutive indices into the {len(PFD_OFFSETS_NS)} offsets")
    offs = [PFD_OFFSETS_NS[i] * 1e-9 for i in idx]
    ncp = len(PFD_CP_V)
    # the source's edges, for the pins at the requested offsets at tt once the source is delayed by PFD_DREF0
    edges, seg = pfd_schedule(offs, PFD_T_CH0 - PFD_REF_PATH - PFD_DREF0, PFD_PERIOD)
    t_cal = PFD_T_CH0 + max(0.0, -offs[0]) + 1e-9
    t_stop = PFD_T_CH0 + (seg.size - 0.5) * PFD_PERIOD + 0.3e-9
    params = {"vd": run.vdd, "off0": f"{offs[0]:.6g}", "dref0": f"{PFD_DREF0:.6g}", "tcal": f"{t_cal:.6g}",
              "tstop": f"{t_stop:.6g}"}
    params.update({f"cp{j}": v for j, v in enumerate(PFD_CP_V)})
    ref = "* written by python/ustapll/measure.py (pfd_reference): the reference source\n" + \
          f"Vrs rsrc 0 {pfd_reference(run.vdd, edges, PFD_PERIOD)}\n"
    text = run.run("pfd_tran.sp", params, files={"pfd_ref.sp": ref}, work=work)
    cp = rows(text, "cp")
    skew = rows(text, "skew")
    if len(cp) != 1 or len(cp[0]) != ncp or any(abs(a - b) > 1e-9 for a, b in zip(cp[0], PFD_CP_V)):
        raise MeasureError(f"pfd_tran: cp lines {cp}, {list(PFD_CP_V)} expected")
    if len(skew) != 1 or len(skew[0]) != 2 or abs(skew[0][0]) > 0.8 * PFD_DREF0:
        raise MeasureError(f"pfd_tran: skew lines {skew} (the first run's error must lie within "
                           f"{0.8 * PFD_DREF0 * 1e12:.0f} ps)")
    w = wave.read_wrdata(run.folder / work / "pfd_sweep.txt")
    t = w.time
    tables = pfd_sweep(t, w["v(ref)"], [w[f"v(ch{j})"] for j in range(ncp)], [w[f"i(vout{j})"] for j in range(ncp)],
                       run.vdd, PFD_PERIOD, seg, offs)
    delay = None
    if 0.0 in offs:
        # the reset delay: UP/DN overlap of the middle slice (channel 1) in the first counted cycle at zero offset
        k0 = int(np.flatnonzero(seg == offs.index(0.0))[0])
        half, hyst = run.vdd / 2, 0.1 * run.vdd
        t_from = wave.find_edges(t, w["v(ref)"], half, hyst, "rising")[k0] - 0.5e-9
        ur, uf = pulse_after(wave.find_edges(t, w["v(up1)"], half, hyst, "rising"),
                             wave.find_edges(t, w["v(up1)"], half, hyst, "falling"), t_from)
        dr, df = pulse_after(wave.find_edges(t, w["v(dn1)"], half, hyst, "rising"),
                             wave.find_edges(t, w["v(dn1)"], half, hyst, "falling"), t_from)
        delay = overlap(ur, uf, dr, df)
    return {"idx": idx, "tables": tables, "reset_delay_s": delay, "ref_error_s": skew[0][0], "work": work}


def pfd_values(parts) -> dict:
    """The parameter file's PFD keys from pfd_deck results that hold every offset of PFD_OFFSETS_NS exactly once
    between them (in any order; the tables are joined in the offsets' order), one of them zero's reset delay.
    The middle voltage's table keeps the keys pfd_offset_s_<i> / pfd_charge_c_<i> (python/ustapll/paramfile.py)."""
    parts = sorted(parts, key=lambda p: p["idx"][0])
    idx = [i for p in parts for i in p["idx"]]
    if idx != list(range(len(PFD_OFFSETS_NS))):
        raise MeasureError(f"the PFD decks hold the offsets {idx}, each of 0..{len(PFD_OFFSETS_NS) - 1} once needed")
    delays = [p["reset_delay_s"] for p in parts if p["reset_delay_s"] is not None]
    if len(delays) != 1:
        raise MeasureError(f"{len(delays)} PFD decks measured the reset delay, one expected")
    ncp = len(PFD_CP_V)
    if any(len(p["tables"]) != ncp or any(len(tb[0]) != len(p["idx"]) or len(tb[1]) != len(p["idx"])
                                          for tb in p["tables"]) for p in parts):
        raise MeasureError("a PFD deck's tables do not hold one entry per slice and offset")
    out = {"pfd_noff": len(idx), "pfd_ncp": ncp, "pfd_reset_delay_s": delays[0]}
    for j, (v, (off_stem, q_stem)) in enumerate(zip(PFD_CP_V, paramfile.pfd_stems({"pfd_ncp": ncp}))):
        out[f"pfd_cp_v_{j}"] = v
        pins = [x for p in parts for x in p["tables"][j][0]]
        qs = [x for p in parts for x in p["tables"][j][1]]
        for k, (pin, q) in enumerate(zip(pins, qs)):
            out[f"{off_stem}{k}"] = pin
            out[f"{q_stem}{k}"] = q
    return out


def measure_pfd(run: Runner, decks: int = 1) -> dict:
    """PFD + pump slices with the loop's edges and loads (pfd_tran.sp): the charge into cp per reference cycle at
    each offset at each of PFD_CP_V, and the reset delay (UP/DN overlap) at zero offset of the slice at the middle
    voltage. `decks` > 1 splits the offsets into that many decks (pfd_decks), run here one after another (measure()
    runs them side by side). The middle voltage's table keeps the keys pfd_offset_s_<i> / pfd_charge_c_<i>
    (python/ustapll/paramfile.py)."""
    parts = [pfd_deck(run, idx, work) for idx, work in pfd_decks(decks)]
    return pfd_parts_done(run, parts)


def pfd_parts_done(run: Runner, parts) -> dict:
    """pfd_values of the decks' results, with each deck's reference path error kept in run.notes."""
    for p in parts:
        key = "pfd_ref_error_s" if p["work"] == "pfd_tran" else f"pfd_ref_error_s_{p['work']}"
        run.notes[key] = p["ref_error_s"]
    return pfd_values(parts)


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


def vco_band_decks(n_decks: int) -> list[tuple[list[int], str]]:
    """(bands, run folder) of each VCO band deck: one deck (folder vco) holds every band; more hold consecutive
    bands (consecutive_groups), folder vco_b<first>_<last>."""
    groups = consecutive_groups(paramfile.N_BANDS, n_decks)
    if len(groups) == 1:
        return [(groups[0], "vco")]
    return [(g, f"vco_b{g[0]}_{g[-1]}") for g in groups]


def _curves():
    return curves  # python/ustapll/curves.py: the VCO at (band, kvco, vctrl) points


def vco_scout(run: Runner) -> tuple[float, tuple, dict | None]:
    """The VCO decks' one scout (curves.scout: band 8 at 0.9 V at the reset gain code, its own deck in the run
    folder vco_scout): (scale of the guesses, point, its result or None). measure() runs it once before the band
    decks that it sizes."""
    t0 = time.monotonic()
    out = _curves().scout(run.header, run.netlist, run.folder / "vco_scout", run.vdd, KVCO_RESET, "vco_bands",
                          cptrim=CPTRIM_LOOP)
    run.seconds["vco_scout"] = time.monotonic() - t0
    return out


def vco_band_deck(run: Runner, bands, work: str = "vco", scout=None, rails: bool = False) -> dict:
    """The bands `bands` at the reset gain code at VCTRL_POINTS: one curves.vco_points deck (vco_bands.sp, with its
    repeat decks) in the run folder `work`; with `scout` (vco_scout's result) its scale and, when the deck holds the
    scout's point and no rails are asked for, its result (that point is not run again), else the deck's own scout
    first. `rails`: every point records the ring's rail and the V2I's group drains (curves.RAIL_NODES). Returns
    vco_points' {(band, kvco, vctrl): {"f_hz", ...}} (with "rail" when `rails`)."""
    t0 = time.monotonic()
    pts = [(b, KVCO_RESET, v) for b in bands for v in VCTRL_POINTS]
    kw = {}
    if scout is not None:
        scale, sp, r = scout
        kw = {"scale": scale, "known": {sp: r} if r is not None and sp in pts and not rails else None}
    res = _curves().vco_points(run.header, run.netlist, run.folder / work, run.vdd, pts, "vco_bands",
                               cptrim=CPTRIM_LOOP, rails=rails, **kw)
    run.seconds["vco_bands" if work == "vco" else f"vco_bands_{work[4:]}"] = time.monotonic() - t0
    return res


def vco_gain_deck(run: Runner, gain_band: int) -> dict:
    """The gain codes other than the reset code at the band `gain_band` at VCTRL_POINTS (vco_gains.sp, run folder
    vco). Returns vco_points' dict."""
    t0 = time.monotonic()
    pts = [(gain_band, k, v) for k in range(paramfile.N_KVCO) if k != KVCO_RESET for v in VCTRL_POINTS]
    res = _curves().vco_points(run.header, run.netlist, run.folder / "vco", run.vdd, pts, "vco_gains",
                               cptrim=CPTRIM_LOOP)
    run.seconds["vco_gains"] = time.monotonic() - t0
    return res


def gain_band_of(res: dict) -> int:
    """The band nearest F_GAIN_BAND at 0.9 V in the band decks' results."""
    return nearest_band({b: res[(b, KVCO_RESET, 0.9)]["f_hz"] for b in range(paramfile.N_BANDS)}, F_GAIN_BAND)


def vco_values(res: dict, gain_band: int | None) -> dict:
    """The parameter file's VCO keys from the decks' results: every band's curve at the reset gain code, and with a
    gain band the four gain codes' curves there (the reset code's is the band's); without one (None) no gain-code
    curves and no vco_gain_band (the file's form without gain curves, python/ustapll/paramfile.py)."""
    out = {"vco_kvco_code": KVCO_RESET, "vco_nv": len(VCTRL_POINTS)}
    if gain_band is not None:
        out["vco_gain_band"] = gain_band
    for i, v in enumerate(VCTRL_POINTS):
        out[f"vco_vctrl_v_{i}"] = v
        for b in range(paramfile.N_BANDS):
            out[f"vco_f_hz_b{b}_{i}"] = res[(b, KVCO_RESET, v)]["f_hz"]
        if gain_band is not None:
            for k in range(paramfile.N_KVCO):
                out[f"vco_f_hz_k{k}_{i}"] = res[(gain_band, k, v)]["f_hz"]
    return out


def measure_vco(run: Runner, jobs: int = 1, gains: bool = True, rails: dict | None = None) -> dict:
    """VCO curves through python/ustapll/curves.py: every band at the reset gain code at VCTRL_POINTS, then (gains)
    the other gain codes at the band nearest F_GAIN_BAND at 0.9 V (the reset code's curve there is the band's).
    The bands go in deck_counts(jobs)[0] decks (vco_band_decks), side by side when more than one, each in a folder
    of its own, one ngspice thread each. `rails` (a dict): the points record the rails too (vco_band_deck), and
    the dict receives them (rails_of)."""
    decks = vco_band_decks(deck_counts(jobs)[0])
    res: dict = {}
    with_rails = rails is not None
    kw = {"rails": True} if with_rails else {}
    if len(decks) == 1:
        res.update(vco_band_deck(run, *decks[0], **kw))
    else:
        from concurrent.futures import ThreadPoolExecutor
        with ThreadPoolExecutor(max_workers=len(decks)) as pool:
            for part in pool.map(lambda d: vco_band_deck(run, *d, **kw), decks):
                res.update(part)
    if with_rails:
        rails.update(rails_of(res))
    gb = gain_band_of(res) if gains else None
    if gains:
        res.update(vco_gain_deck(run, gb))
    return vco_values(res, gb)


def rails_of(res: dict) -> dict:
    """{(band, vctrl): {node: mean}} of the band decks' results at the reset gain code (vco_points' "rail");
    MeasureError when a point holds no rail means."""
    out = {}
    for (b, k, v), r in res.items():
        if k != KVCO_RESET:
            continue
        if "rail" not in r:
            raise MeasureError(f"the VCO point band {b} at {v} V holds no rail means")
        out[(b, v)] = dict(r["rail"])
    return out


def pump_codes_in(values: dict) -> list[int]:
    """The cptrim codes whose pump currents measure_pump_preset's `values` hold, rising."""
    return sorted({int(m.group(1)) for k in values for m in [re.fullmatch(r"pump_i_up_a_c(\d+)_0", k)] if m})


def measure(header: Path, netlist: Path, folder: Path, vdd: float, corner: str, subset: str = "all",
            codes=None, jobs: int = 1, vco_gains: bool = True, pump: dict | None = None,
            vco_rails: dict | None = None) -> Path:
    """Measure the model's parameters at the corner and write `folder`/model_params.txt; return its path.
    `codes`: cptrim codes at which the pump is measured beside CPTRIM_LOOP in subset "loop" (trim_codes). `jobs`:
    how many decks run side by side (1..8; each deck in a folder of its own, one ngspice thread each; 1: one at a
    time; the split of the VCO bands and the PFD offsets into decks: deck_counts). `vco_gains` (subset "all"):
    False measures no gain code but the reset code and writes the file without gain-code curves. `pump`: the
    values of measure_pump_preset that the calling bench has already taken with the same header, netlist and supply
    at exactly the codes that this measurement needs (a bench's own pump deck): the pump deck is then not run
    again (MeasureError when the codes differ). `vco_rails` (a dict, subset "all"): the band decks' points also
    record the ring's rail and the V2I's group drains, and the dict receives {(band, vctrl): {node: mean}} (the
    loop bench's start). The decks do not depend on one another; the VCO's gain codes follow its bands."""
    pump_codes = trim_codes(subset, codes)
    if pump is not None and pump_codes_in(pump) != pump_codes:
        raise MeasureError(f"the pump values given hold codes {pump_codes_in(pump)}, {pump_codes} needed")
    pump_task = (lambda r, c: dict(pump)) if pump is not None else measure_pump_preset
    if isinstance(jobs, bool) or not (isinstance(jobs, int) and 1 <= jobs <= 8):
        raise MeasureError(f"jobs must be a whole number 1..8, not {jobs!r}")
    if not isinstance(vco_gains, bool):
        raise MeasureError(f"vco_gains must be True or False, not {vco_gains!r}")
    n_vco, n_pfd = deck_counts(jobs)
    run = Runner(header, netlist, folder, vdd)
    values: dict = {"corner": corner, "source": "schematic", "vdd_v": vdd, "temp_c": run.temp, "f_ref_hz": F_REF}
    # (kind, function, arguments), in the order started: one at a time the former order (the VCO with its gain
    # codes, pump, PFD, filter, delays); side by side the longest first (tt: a band deck of four bands and a PFD
    # deck of three offsets each about 100 s, the delays, the pump, the filter)
    if jobs == 1:
        tasks = [("pump", pump_task, (run, pump_codes)), ("pfd", measure_pfd, (run, n_pfd)),
                 ("other", measure_lpf, (run,)), ("other", measure_delays, (run,))]
        if subset == "all":
            tasks.insert(0, ("vco_all", measure_vco, (run, 1, vco_gains)
                             + ((vco_rails,) if vco_rails is not None else ())))
    else:
        # with the VCO: its one scout beside the PFD decks first; the band decks (the longest) as soon as the scout
        # has ended, then the delays, the pump and the filter (held back until then: the pool starts its tasks in
        # the order submitted)
        tasks, later = [], []
        if subset == "all":
            tasks.append(("scout", vco_scout, (run,)))
        tasks += [("pfd_deck", pfd_deck, (run, idx, work)) for idx, work in pfd_decks(n_pfd)]
        (later if subset == "all" else tasks).extend(
            [("other", measure_delays, (run,)), ("pump", pump_task, (run, pump_codes)),
             ("other", measure_lpf, (run,))])
    from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
    pool = ThreadPoolExecutor(max_workers=jobs)
    try:
        kinds = {pool.submit(fn, *args): kind for kind, fn, args in tasks}
        order = list(kinds)
        results = {}
        gb = None
        pending = set(kinds)
        while pending:
            done, pending = wait(pending, return_when=FIRST_COMPLETED)
            for f in done:
                results[f] = f.result()         # the first failure stops the measurement (queued decks cancelled)
                if kinds[f] == "scout":
                    # the band decks, sized by the scout, then the tasks held back
                    for kind, fn, args in [("vco", vco_band_deck, (run, bands, work, results[f])
                                            + ((True,) if vco_rails is not None else ()))
                                           for bands, work in vco_band_decks(n_vco)] + later:
                        g = pool.submit(fn, *args)
                        kinds[g] = kind
                        order.append(g)
                        pending.add(g)
            vco = [f for f in order if kinds[f] == "vco"]
            if vco and vco_gains and gb is None and all(f in results for f in vco):
                # the gain codes follow the bands: their band is the bands' nearest F_GAIN_BAND at 0.9 V
                gb = gain_band_of({k: v for f in vco for k, v in results[f].items()})
                g = pool.submit(vco_gain_deck, run, gb)
                kinds[g] = "vco"
                order.append(g)
                pending.add(g)
        vco_res: dict = {}
        pfd_parts = []
        for f in order:
            if kinds[f] == "vco":
                vco_res.update(results[f])
            elif kinds[f] == "pfd_deck":
                pfd_parts.append(results[f])
            elif kinds[f] != "scout":
                values.update(results[f])
        if vco_res:
            values.update(vco_values(vco_res, gb))
            if vco_rails is not None and jobs > 1:
                vco_rails.update(rails_of(vco_res))
        if pfd_parts:
            values.update(pfd_parts_done(run, pfd_parts))
    except (wave.WaveError, ValueError) as e:       # a missing or garbled waveform, a bad number
        raise MeasureError(f"model measurement at {corner}: {e}") from e
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    path = Path(folder) / "model_params.txt"
    comments = [f"Generated by python/ustapll/measure.py (subset {subset}, jobs {jobs}"
                + ("" if subset != "all" or vco_gains else ", no gain-code curves")
                + f") at corner {corner}: block decks of the", "schematic at the corner; not to be edited.",
                "ngspice seconds: " + ", ".join(f"{k} {v:.1f}" for k, v in run.seconds.items())]
    paramfile.write(path, values, subset, comments)
    return path


# The pump current times VCO gain that the filter was sized for (analog/lpf.sp: 4 x 10.06 uA at cptrim 8 and
# the trim's design point Kvco0 = 163.7 MHz/V, TrimNum 323 and TrimBase 4 in the sequencer), which the pump trim
# holds: the product for --linear.
KVCO_DESIGN = 163.7e6
ICP_KVCO_DESIGN = 40.24e-6 * KVCO_DESIGN


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--subset", default="all", choices=paramfile.SUBSETS)
    ap.add_argument("--codes", type=int, nargs="+", metavar="CPTRIM",
                    help="cptrim codes at which the pump is measured beside 8 (subset loop)")
    ap.add_argument("--linear", nargs="+", metavar="PARAMFILE",
                    help="measure nothing: print the linear loop's bandwidth and peaking with each file's filter "
                         "and --icp-kvco (python/ustapll/linloop.py, N = 9.3)")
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
        except (paramfile.ParamFileError, MeasureError, ValueError) as e:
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
