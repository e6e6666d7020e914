"""The loop bench's start: the codes, the control voltage, the initial state, the reference.

Each function is the bench's own rule, tested in tests/test_startpoint.py; benches/loop/loop.py calls them in order.
"""
from __future__ import annotations

import math
import re
from fractions import Fraction
from pathlib import Path
from typing import NamedTuple

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
SEQ_RTL = ROOT / "rtl" / "ustapll_seq.sv"      # the sequencer: its TrimNum parameter is the trim's design point

F_REF = 100e6
RATIO = 9.3                                  # N + alpha, step 1/4: K = 37, f = 200, MOD = 1000 (registers' reset)
F_TARGET = float(round(F_REF * RATIO))       # 930 MHz exactly (9.3 has no exact binary form)
# RATIO, F_TARGET, MAX_STEP, RESET_RATIO, START_ERROR and MODULATOR_PERIOD are the jitter's bin 9.3 (the registers'
# reset; the jitter budget's band pick reads them); the loop bench takes its bin's own from SpeedBin (below).
T_REF = 1 / F_REF
MAX_STEP = 1 / (F_TARGET * 50)               # 50 steps a VCO cycle
KVCO = 2                                     # the logic's reset gain code (rtl/ustapll_regs.sv)
CPTRIM = 8                                   # the logic's reset pump trim (rtl/ustapll_regs.sv), band search's
RESET_RATIO = 9                              # the divider ratio that the logic gives before its first update (9.3)
RESET_PERIODS = 2                            # division periods at RESET_RATIO after the first channel edge
# The pre-run holds vctrl by a source (start.inc) and runs the loop deck for PRE_CYCLES reference cycles with the
# reference's first rising edge at PRE_REF (its source edge). The VCO is measured over reference edges PRE_WINDOW,
# once its start has settled, with the PFDs and the pump at work; the channels' first PRE_CYCLES edges give their
# positions in VCO cycles (channel_positions), from which the main run's reference is placed (placement).
PRE_CYCLES = 7
PRE_REF = 3.0e-9
PRE_WINDOW = (1, 7)
# The start transient of the ring (start_transient) is fitted to the clk_out edges up to this time of the pre-run.
TRANSIENT_FIT_END = 30e-9
# The channel edges from which the divider runs at the modulator's ratios (after the RESET_PERIODS at ratio 9).
STEADY_FROM = RESET_PERIODS
# The reference starts high and first falls at EARLIEST_FALL (after the reset release at 1.08 ns, loop.sp), the
# logic's first falling clk_ref edge, in the pre-run and in the main run alike; it then stays low for at least
# MIN_LOW before its first rising edge, and runs at 100 MHz from that edge on. MIN_LOW = 0.6 ns leaves room for the
# largest planned start error, 2.06 ns at 10 + 2/3 (planned_start_error), before the slow corner's first channel
# edge at 4.52 ns less the reference path's 0.14 ns (the pre-run of `signoff sim signoff/ustapll.toml loop --corner
# ss`, schematic with phase_sel extracted): the reference then rises at about 2.32 ns (1.0 ns, as before, put the
# earliest at 2.5 ns). The PFDs' reference halves re-arm at the falling edge within their shared reset's delay (0.26
# to 0.41 ns, the model's parameter files of the clean-clone CI of commit c2f9f86); the logic acts on the falling
# edges only, so a shorter low time does not move its updates.
EARLIEST_FALL = 1.5e-9
MIN_LOW = 0.6e-9
EARLIEST_REF = EARLIEST_FALL + MIN_LOW
VCTRL_WINDOW = (0.6, 1.2)
# The main run at 9.3: the reference's first rising edge START_ERROR before the first channel edge (the channels
# late); the logic's two reset periods at ratio 9 and the modulator's delayed start then bring the channels about
# 0.75 ns earlier (start_shift). Another bin plans its own (planned_start_error), for the same error after them.
START_ERROR = 1.25e-9
MODULATOR_PERIOD = 5                         # the modulator's pattern at 9.3 repeats every 5 cycles (modulator_period)
# Band search's coarse bands (band_scan): a quadratic through them guesses the band nearest the target.
COARSE_BANDS = (3, 8, 13)


class StartError(ValueError):
    """The start cannot be set up from the given measurements."""


# ---------------------------------------------------------------------------------------------------------------
# The speed bin that the bench runs (benches/loop/loop.py's header says which at each corner, and why)
# ---------------------------------------------------------------------------------------------------------------

# The bins by name: the register words K, f, MOD at step 1/4, N + alpha = (K + f / MOD) / 4. The names are those of
# LOOP_BIN and of the model bench (benches/model/model.py, BINS).
BINS = {"8": (32, 0, 1), "9+1/3": (37, 1, 3), "9.3": (37, 200, 1000), "10+2/3": (42, 2, 3)}
# Each corner's bin: the typical corner at the jitter's bin, the slow one at the top of the range (the slowest VCO at
# its highest frequency, the highest trim), the fast one at the bottom (the fastest VCO at its lowest frequency, the
# lowest trim).
CORNER_BINS = {"tt": "9.3", "ss": "10+2/3", "ff": "8"}
# The modulator's delayed start: the MASH 1-1-1's output is c = z^-2 f/MOD - (1 - z^-1)^3 e3/MOD
# (rtl/ustapll_mash111.sv), so its first MODULATOR_DELAY updates after the clear give no share of f/MOD, and the
# channels' mean error settles MODULATOR_DELAY (f/MOD) / Q VCO cycles earlier than the words' mean ratio gives (the
# rest, a second difference of a periodic sequence, has no mean over a period).
MODULATOR_DELAY = 2
# The start error that the loop sees once the logic's two reset periods and the modulator's delayed start are
# over, the same at every bin: the typical corner's planned 1.25 ns less what they take off at 9.3, (2 x 0.3 +
# 2 x 0.2 / 4) / 930 MHz = 0.753 ns, so 0.497 ns (design arithmetic; bin 9.3 keeps its planned START_ERROR);
# planned_start_error gives each bin's first-edge error from it.
START_ERROR_SEEN = START_ERROR - (RESET_PERIODS * (RATIO - RESET_RATIO) + MODULATOR_DELAY * 0.2 / 4) / F_TARGET
# The hold of the lock criterion: at least HOLD_MIN reference cycles, a whole number of the modulator's periods in
# each half (hold_cycles).
HOLD_MIN = 40
# The longest modulator period that the hold is fitted to (hold_cycles); a longer one leaves the hold at HOLD_MIN.
HOLD_PERIOD_MAX = 30


def n_alpha(k: int, frac: int, mod: int, quarter: int = 4) -> Fraction:
    """N + alpha of the register words K, f, MOD at step 1 / `quarter` (4: step 1/4), exactly: (K + f / MOD) /
    quarter. Fails on words outside the registers' ranges (K 0..255, 0 <= f < MOD <= 4095) or a step not 1 or 4."""
    for name, v in (("K", k), ("f", frac), ("MOD", mod), ("step", quarter)):
        if isinstance(v, bool) or not isinstance(v, int):
            raise StartError(f"{name} = {v!r} is not a whole number")
    if not (0 <= k <= 255 and 0 <= frac < mod <= 4095 and quarter in (1, 4)):
        raise StartError(f"K/f/MOD = {k}/{frac}/{mod} at step 1/{quarter} are not register words")
    return (Fraction(k) + Fraction(frac, mod)) / quarter


def reset_ratio(k: int) -> int:
    """The divider ratio that the logic gives from its reset to its first update: floor(KRst / 4) at the reset step
    1/4, saturated to the divider's 4..15 (rtl/ustapll_logic.sv, RatioRst)."""
    if isinstance(k, bool) or not isinstance(k, int) or not 0 <= k <= 255:
        raise StartError(f"K = {k!r} is not a register word 0..255")
    return min(max(k // 4, 4), 15)


def modulator_period(frac: int, mod: int, limit: int = 100000) -> int:
    """The period, in reference cycles, of the MASH 1-1-1's output c (rtl/ustapll_mash111.sv) at f / MOD, and so
    of the channels' mean phase error pattern (the cumulative sum of c - f / MOD): the period of the accumulators'
    state (acc1, acc2, acc3) from the all-zero start, stage g adding the registered residue of stage g - 1 (an
    invertible map, so the state comes back to zero). 1 for f = 0; 5 at 200/1000; 9 at 1/3 and 2/3. Fails on
    words that are not f < MOD <= 4095, or a period longer than `limit`."""
    for name, v in (("f", frac), ("MOD", mod)):
        if isinstance(v, bool) or not isinstance(v, int):
            raise StartError(f"{name} = {v!r} is not a whole number")
    if not 0 <= frac < mod <= 4095:
        raise StartError(f"f/MOD = {frac}/{mod} are not register words (0 <= f < MOD <= 4095)")
    a1 = a2 = a3 = 0
    for n in range(1, limit + 1):
        a1, a2, a3 = (a1 + frac) % mod, (a2 + a1) % mod, (a3 + a2) % mod
        if a1 == a2 == a3 == 0:
            return n
    raise StartError(f"the modulator's period at {frac}/{mod} is longer than {limit} cycles")


def hold_cycles(period: int, minimum: int = HOLD_MIN, longest: int = HOLD_PERIOD_MAX) -> int:
    """The lock criterion's hold for a modulator pattern of `period` cycles: the smallest multiple of 2 x period
    that is at least `minimum`, so that each half holds whole periods (the halves' means then differ by no share of
    the pattern, and the hold's own mean holds none) and the hold an even number of them (the pattern's lines fall
    at even multiples of the spur fit's resolution, away from its floor's odd ones: ustapll.loopmeas.spur_floor);
    `minimum` when the period is longer than `longest`. Fails on a period or minimum below 1."""
    if isinstance(period, bool) or not isinstance(period, int) or period < 1 or minimum < 1:
        raise StartError(f"bad modulator period {period!r} or minimum hold {minimum!r}")
    if period > longest:
        return int(minimum)
    step = 2 * period
    return int(-(-minimum // step) * step)


class SpeedBin(NamedTuple):
    """One bin of the bench: its name, the register words (step 1/4) and what follows from them."""
    name: str
    k: int
    frac: int
    mod: int

    @property
    def n_alpha(self) -> float:
        return float(n_alpha(self.k, self.frac, self.mod))

    @property
    def f_target(self) -> float:
        """100 MHz x (N + alpha), Hz (exact to the float's rounding: 930e6, 1066.67e6, 800e6)."""
        return float(Fraction(F_REF) * n_alpha(self.k, self.frac, self.mod))

    @property
    def reset_ratio(self) -> int:
        return reset_ratio(self.k)

    @property
    def modulator_period(self) -> int:
        return modulator_period(self.frac, self.mod)

    @property
    def hold(self) -> int:
        return hold_cycles(self.modulator_period)

    @property
    def max_step(self) -> float:
        """The transient's largest step: 50 a VCO cycle at the bin's frequency."""
        return 1.0 / (self.f_target * 50)


def speed_bin(name: str) -> SpeedBin:
    """The bin of that name (BINS); StartError on another."""
    if name not in BINS:
        raise StartError(f"unknown speed bin {name!r} (one of {', '.join(BINS)})")
    k, fr, md = BINS[name]
    return SpeedBin(name, k, fr, md)


def bin_for(corner: str, text: str | None) -> SpeedBin:
    """The bench's bin: LOOP_BIN's value `text` when set (one of BINS' names, spaces around it aside), else the
    corner's (CORNER_BINS). StartError on an unknown name, or no LOOP_BIN at a corner with no bin."""
    if text is not None and text.strip() != "":
        return speed_bin(text.strip())
    if corner not in CORNER_BINS:
        raise StartError(f"corner {corner!r} has no speed bin of its own (one of {', '.join(CORNER_BINS)}); set "
                         "LOOP_BIN")
    return speed_bin(CORNER_BINS[corner])


def start_shift(b: SpeedBin) -> float:
    """What the logic's start takes off the start error (s; positive: the channels come earlier), design
    arithmetic: its RESET_PERIODS division periods at the bin's reset ratio, each N + alpha - ratio VCO cycles
    short of the bin's, and the modulator's delayed start, MODULATOR_DELAY (f/MOD) / 4 VCO cycles at step 1/4;
    (RESET_PERIODS (N + alpha - ratio) + MODULATOR_DELAY f / (4 MOD)) / f_target. 0.753 ns at 9.3, 1.5625 ns at
    10 + 2/3, 0 at 8."""
    cycles = (RESET_PERIODS * (n_alpha(b.k, b.frac, b.mod) - b.reset_ratio)
              + MODULATOR_DELAY * Fraction(b.frac, b.mod) / 4)
    return float(cycles) / b.f_target


def planned_start_error(b: SpeedBin, seen: float = START_ERROR_SEEN) -> float:
    """The first reference edge's start error (s, channel minus reference) that leaves `seen` once the logic's
    reset periods and the modulator's delayed start are over (start_shift): seen + start_shift. 1.25 ns at 9.3,
    2.060 ns at 10 + 2/3, 0.497 ns at 8 with the default `seen` (design arithmetic)."""
    if not math.isfinite(seen):
        raise StartError(f"bad start error {seen!r}")
    return round(float(seen + start_shift(b)), 15)        # to 1 fs: 1.25 ns exactly at 9.3


def codes_from_cold(figures: dict) -> tuple[int, int, int]:
    """(band, kvco, cptrim): the codes that calibration left, from the figures of the model's cold start
    (ustapll.rnm.run, scenario cold: band, kvco, cptrim at the end of the run, cal_done, cal_fail,
    cold_start_locked). StartError when calibration failed (cal_fail = 1, or cal_done not 1), the model did not
    lock (cold_start_locked not 1), or a code is missing, not a whole number or out of its range."""
    need = ("band", "kvco", "cptrim", "cal_done", "cal_fail", "cold_start_locked")
    missing = [k for k in need if k not in figures]
    if missing:
        raise StartError(f"the model's cold start printed no {', '.join(missing)}")
    vals = {}
    for k in need:
        v = figures[k]
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) or v != int(v):
            raise StartError(f"the model's cold start gave {k} = {v!r}, not a whole number")
        vals[k] = int(v)
    if vals["cal_fail"] != 0:
        raise StartError("the model's calibration failed (cal_fail = 1)")
    if vals["cal_done"] != 1:
        raise StartError("the model's calibration did not end (cal_done = 0)")
    if vals["cold_start_locked"] != 1:
        raise StartError("the model's cold start did not lock (cold_start_locked = 0)")
    for k, top in (("band", 15), ("kvco", 3), ("cptrim", 15)):
        if not 0 <= vals[k] <= top:
            raise StartError(f"the model's {k} code {vals[k]} is outside 0..{top}")
    return vals["band"], vals["kvco"], vals["cptrim"]


def pick_band(f_mid: dict[int, float], target: float) -> int:
    """The band whose frequency at the mid-window control voltage is nearest `target`, as band search by counting
    picks it; of two equally near, the lower band. Fails on no band or a non-positive frequency."""
    if not f_mid:
        raise StartError("no band was measured")
    if any(not (f > 0 and math.isfinite(f)) for f in f_mid.values()):
        raise StartError(f"a band's frequency is not a positive number: {f_mid}")
    return min(sorted(f_mid), key=lambda b: abs(f_mid[b] - target))


def vctrl_at(v, f, target: float) -> tuple[float, float]:
    """(vctrl, Kvco): the control voltage at which the measured curve (v rising, f) reaches `target`, by linear
    interpolation between the two points around it, and the curve's slope there (Hz/V). Only the points within
    0.1 V of the control window 0.6..1.2 V are used (below about 0.6 V the V2I's control path is off and the curve
    is flat); the curve must rise at every one of them. Fails if it does not, or if `target` lies outside it or
    outside the control window."""
    v = np.asarray(v, dtype=float)
    f = np.asarray(f, dtype=float)
    if v.ndim != 1 or v.shape != f.shape or v.size < 2 or not (np.isfinite(v).all() and np.isfinite(f).all()):
        raise StartError("the curve needs two or more finite (vctrl, f) points")
    if not np.all(np.diff(v) > 0):
        raise StartError("the curve's control voltages must rise")
    keep = (v >= VCTRL_WINDOW[0] - 0.1 - 1e-9) & (v <= VCTRL_WINDOW[1] + 0.1 + 1e-9)
    v, f = v[keep], f[keep]
    if v.size < 2:
        raise StartError("fewer than two curve points lie around the control window")
    if not np.all(np.diff(f) > 0):
        raise StartError("the VCO's curve must rise with vctrl at every point around the control window")
    if not f[0] <= target <= f[-1]:
        raise StartError(f"{target / 1e6:.1f} MHz lies outside the band's curve "
                         f"({f[0] / 1e6:.1f} .. {f[-1] / 1e6:.1f} MHz over {v[0]:.2f} .. {v[-1]:.2f} V)")
    k = int(np.searchsorted(f, target, side="right")) - 1
    k = min(max(k, 0), f.size - 2)
    slope = (f[k + 1] - f[k]) / (v[k + 1] - v[k])
    vc = float(v[k] + (target - f[k]) / slope)
    if not VCTRL_WINDOW[0] <= vc <= VCTRL_WINDOW[1]:
        raise StartError(f"{target / 1e6:.2f} MHz needs vctrl = {vc:.3f} V on the band, outside the control window")
    return vc, float(slope)


def state_ic(vdd: float, vctrl: float, ratio: int = RESET_RATIO) -> dict[str, float]:
    """The defined initial state of the loop deck (instance names of loop.sp and pll_core):
    - the filter (C1's node n1, cp, vctrl) at the start's control voltage, no current in it;
    - one ring node low, which starts the ring;
    - the divider: its output div and every div23 cell's outputs low (storage nodes qb and mb high), the ratio
      register at the logic's reset ratio `ratio` (9: p0 = 1, p1 = p2 = 0, r3 = 1);
    - the phase selector: lead, lag and the four channels low (stage-3 nodes leadb and chb_i high);
    - each PFD slice idle: up and dn low, their complements high, its ready line high, the reference half
      disarmed (the reference starts high) and the feedback half armed; the slices' shared reset released (rn
      high, rst low)."""
    if not (vdd > 0 and 0 < vctrl < vdd) or isinstance(ratio, bool) or ratio not in range(4, 16):
        raise StartError(f"bad vdd {vdd}, vctrl {vctrl} or ratio {ratio!r}")
    ic = {"xcore.cp": vctrl, "xcore.xlpf.n1": vctrl, "vctrl": vctrl, "xcore.xvco.xring.a0": 0.0}
    ic.update({"xcore.div": 0.0})
    for cell, fout, mout in (("xc1", "f1", "mo1"), ("xc2", "f2", "div"), ("xc3", "f3", "mo3")):
        ic[f"xcore.xmmd.{cell}.qb"] = vdd
        ic[f"xcore.xmmd.{cell}.mb"] = vdd
        ic[f"xcore.xmmd.{fout}"] = 0.0
        if mout != "div":
            ic[f"xcore.xmmd.{mout}"] = 0.0
    ratio_bits = [(ratio >> i) & 1 for i in range(4)]
    for i, node in enumerate(("p0", "p1", "p2", "r3q")):
        ic[f"xcore.xmmd.{node}"] = vdd * ratio_bits[i]
    ic["xcore.xmmd.r3n"] = vdd * (1 - ratio_bits[3])
    ic.update({"lead": 0.0, "xcore.xsel.leadb": vdd, "xcore.xsel.lag": 0.0})
    for i in range(4):
        ic[f"xcore.ch{i}"] = 0.0
        ic[f"xcore.xsel.chb{i}"] = vdd
        ic[f"xcore.up{i}"] = 0.0
        ic[f"xcore.dn{i}"] = 0.0
        ic[f"xcore.upb{i}"] = vdd
        ic[f"xcore.dnb{i}"] = vdd
        # the PFD's state elements (analog/pfd.sp): the reference starts high, so the ref half's arm node xu is
        # cleared (as after a reset while its clock is high) and its state node yu high (output low); the
        # feedback half is armed (xd high, fb low) with yd high; q = inv(y) low, the gate node t high, the
        # slice's ready line rdyn high (not ready)
        pfd = f"xcore.xpfd{i}"
        ic.update({f"{pfd}.xu": 0.0, f"{pfd}.yu": vdd, f"{pfd}.qu": 0.0, f"{pfd}.tu": vdd,
                   f"{pfd}.xd": vdd, f"{pfd}.yd": vdd, f"{pfd}.qd": 0.0, f"{pfd}.td": vdd,
                   f"xcore.rdyn{i}": vdd})
    # the slices' shared reset (analog/pfd_reset.sp) released: its NOR outputs low, rn high, rst low
    ic.update({"xcore.xpfdr.a": 0.0, "xcore.xpfdr.b": 0.0, "xcore.rn": vdd, "xcore.rst": 0.0})
    return ic


def code_ic(vdd: float, band: int, cptrim: int = CPTRIM, kvco: int = KVCO, ratio: int = RESET_RATIO) -> dict[str, float]:
    """The logic's outputs at the start codes, on both sides of their kit buffers (loop.sp: the bridges' outputs
    l_NAME and the core's pins NAME): the reset ratio, sel 0, the band, the gain code, the trim code, preset 000, en 1, and the logic's
    fbyp at 1 (its reset value) on l_fbyp and on its buffer's output fbyp_logic, which reaches no core pin (the
    deck holds the core's fbyp at 0 V by a source: the V2I's filter in, as after calibration). d_cosim gives no output before its
    first input event (the reset edge at 0.1 ps), so without these the core's codes would start at 0 and the bias
    would see en low at its start."""
    if not (vdd > 0 and 0 <= band <= 15 and 0 <= cptrim <= 15 and 0 <= kvco <= 3 and 4 <= ratio <= 15):
        raise StartError(f"bad vdd {vdd}, band {band}, trim code {cptrim}, gain code {kvco} or ratio {ratio}")
    codes = {"ratio": (ratio, 4), "sel": (0, 4), "band": (band, 4), "kvco": (kvco, 2),
             "cptrim": (cptrim, 4), "preset": (0, 3)}
    ic = {}
    for name, (value, width) in codes.items():
        for i in range(width):
            level = vdd * ((value >> i) & 1)
            ic[f"l_{name}{i}"] = level
            ic[f"{name}{i}"] = level
    ic["l_en"] = vdd
    ic["en"] = vdd
    ic["l_fbyp"] = vdd
    ic["fbyp_logic"] = vdd
    return ic


def first_channel_edge(channels) -> float:
    """The first rising edge common to the four channels in the start run (they agree within 50 ps while every
    channel takes the lead edge): its mean. Fails if a channel has no edge or they disagree."""
    firsts = []
    for c, edges in enumerate(channels):
        edges = np.asarray(edges, dtype=float)
        if edges.size == 0:
            raise StartError(f"channel {c} has no rising edge in the start run")
        firsts.append(float(edges[0]))
    if not firsts:
        raise StartError("no channel given")
    if max(firsts) - min(firsts) > 50e-12:
        raise StartError(f"the channels' first edges spread over {(max(firsts) - min(firsts)) * 1e12:.1f} ps")
    return float(np.mean(firsts))


def first_reference_edge(t_channel: float, start_error: float, path_delay: float = 0.0) -> float:
    """The reference source's first falling edge (ref's first rising edge, `path_delay` later through the kit
    inverter): so that ref rises `start_error` before the first channel edge (start error = channel edge minus
    reference edge; positive: the channels late). Fails if it comes too early for the reference's own first
    falling edge (EARLIEST_REF), or the error is more than half a period, or the delay is not a delay."""
    if not abs(start_error) < T_REF / 2:
        raise StartError(f"a start error of {start_error * 1e9:.3f} ns is not within half a reference period")
    if not 0.0 <= path_delay < 1e-9:
        raise StartError(f"the reference path's delay {path_delay * 1e12:.1f} ps is not between 0 and 1 ns")
    t = t_channel - start_error - path_delay
    if t < EARLIEST_REF:
        raise StartError(f"the reference would rise at {t * 1e9:.3f} ns, before {EARLIEST_REF * 1e9:.1f} ns")
    return float(t)


def reference_edges(t_ref0: float, cycles: int, step_cycle: int | None = None, step: float = 0.0) -> np.ndarray:
    """The rising edges of ref, `cycles` + 1 of them: t_ref0 + k T, and from edge `step_cycle` on `step` earlier
    (a reference phase step: the error, channel minus reference, `step` larger). Fails on a step outside a
    quarter of a period or a step edge that is not one of the run's."""
    if cycles < 1 or not t_ref0 >= EARLIEST_REF:
        raise StartError(f"bad reference: {cycles} cycles from {t_ref0}")
    k = np.arange(cycles + 1, dtype=float)
    t = t_ref0 + k * T_REF
    if step_cycle is not None:
        if not (1 <= step_cycle <= cycles and math.isfinite(step) and abs(step) <= 0.25 * T_REF):
            raise StartError(f"bad reference step {step!r} at edge {step_cycle} of {cycles}")
        t[step_cycle:] -= step
    return t


def reference_pwl(vdd: float, t_ref0: float, cycles: int, edge: float = 100e-12, step_cycle: int | None = None,
                  step: float = 0.0) -> str:
    """The reference source's pwl: the kit inverter turns it over, so the source starts low (ref high), rises
    at EARLIEST_FALL and then half a period before each later rising edge of ref (reference_edges), and falls at
    each of them, for `cycles` + 1 rising edges of ref."""
    edges = reference_edges(t_ref0, cycles, step_cycle, step)
    half = T_REF / 2
    pts = [(0.0, 0.0)]
    for k, t in enumerate(edges):
        t_fall = EARLIEST_FALL if k == 0 else t - half
        pts += [(t_fall - edge / 2, 0.0), (t_fall + edge / 2, vdd), (t - edge / 2, vdd), (t + edge / 2, 0.0)]
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in pts) + ")"


def window_frequency(rises, t0: float, t1: float) -> float:
    """Mean frequency (Hz) of the rising edges within [t0, t1]: whole periods from the first to the last there.
    Fails with fewer than 5 edges."""
    r = np.asarray(rises, dtype=float)
    r = r[(r >= t0) & (r <= t1)]
    if r.size < 5:
        raise StartError(f"only {r.size} edges between {t0 * 1e9:.2f} and {t1 * 1e9:.2f} ns (5 needed)")
    return float((r.size - 1) / (r[-1] - r[0]))


def window_mean(t, v, t0: float, t1: float) -> float:
    """Time average (trapezoidal) of v over [t0, t1]; fails on a window outside the samples."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if not (t.ndim == 1 and t.shape == v.shape and t.size >= 2 and t[0] <= t0 < t1 <= t[-1]):
        raise StartError(f"the window {t0} .. {t1} s is not inside the samples")
    inner = (t > t0) & (t < t1)
    tt = np.concatenate([[t0], t[inner], [t1]])
    vv = np.concatenate([[np.interp(t0, t, v)], v[inner], [np.interp(t1, t, v)]])
    return float(np.sum(0.5 * (vv[1:] + vv[:-1]) * np.diff(tt)) / (t1 - t0))


def corrected_vctrl(vctrl: float, f_measured: float, kvco: float, target: float = F_TARGET) -> float:
    """The control voltage moved along the band's local slope so that the frequency measured at `vctrl` becomes
    `target`; fails if the move leaves the control window or is larger than 50 mV (a start run that far off
    the scan is a fault, not a correction)."""
    if not (f_measured > 0 and kvco > 0):
        raise StartError(f"bad frequency {f_measured} or Kvco {kvco}")
    v = vctrl + (target - f_measured) / kvco
    if abs(v - vctrl) > 0.05 or not VCTRL_WINDOW[0] <= v <= VCTRL_WINDOW[1]:
        raise StartError(f"the start run at {vctrl:.4f} V ran {f_measured / 1e6:.2f} MHz: correcting it needs "
                         f"{v:.4f} V")
    return float(v)


def read_seq_int(name: str, path: Path | str = SEQ_RTL) -> int:
    """A positive integer parameter of the sequencer (rtl/ustapll_seq.sv: `parameter int NAME = N`), read from the
    RTL so that the bench's rule is the logic's. Fails unless exactly one such line with a positive decimal
    integer is there."""
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise StartError(f"cannot read the sequencer's RTL {path}: {e}") from None
    text = re.sub(r"//[^\n]*", "", text)
    found = re.findall(rf"\bparameter\s+int\s+{re.escape(name)}\s*=\s*([^,\s)]+)", text)
    if len(found) != 1:
        raise StartError(f"{path}: {len(found)} {name} parameters (one expected)")
    if not re.fullmatch(r"[0-9]+", found[0]) or int(found[0]) <= 0:
        raise StartError(f"{path}: {name} = {found[0]!r} is not a positive decimal integer")
    return int(found[0])


def read_trim_num(path: Path | str = SEQ_RTL) -> int:
    """The sequencer's TrimNum, the numerator of its trim rule (read_seq_int)."""
    return read_seq_int("TrimNum", path)


def read_trim_base(path: Path | str = SEQ_RTL) -> int:
    """The sequencer's TrimBase, the pump DAC's always-on units in its trim rule (read_seq_int)."""
    return read_seq_int("TrimBase", path)


def _trim_of_x(x: float, base: int | None = None) -> int:
    """The code of the rule for its ratio x: c steps up from 0 while base + c + 1/2 < x, clamped to 15; base is the
    sequencer's TrimBase (read_trim_base) unless given."""
    b = read_trim_base() if base is None else base
    if isinstance(b, bool) or not isinstance(b, int) or b <= 0:
        raise StartError(f"bad TrimBase {b!r}")
    c = 0
    while c < 15 and b + 0.5 + c < x:
        c += 1
    return c


def _trim_x(f_lo_tap: float, f_hi_tap: float, n_alpha: float, f_ref: float, trim_num: int | None) -> float:
    df = f_hi_tap - f_lo_tap
    if not df > 0:
        raise StartError(f"the VCO does not rise between the gain taps ({f_lo_tap:g} -> {f_hi_tap:g} Hz)")
    tn = read_trim_num() if trim_num is None else trim_num
    if isinstance(tn, bool) or not isinstance(tn, int) or tn <= 0:
        raise StartError(f"bad TrimNum {tn!r}")
    return 2.0 * tn * n_alpha * f_ref / (1024.0 * df)


def trim_code(f_lo_tap: float, f_hi_tap: float, n_alpha: float, f_ref: float, trim_num: int | None = None,
              trim_base: int | None = None) -> int:
    """The pump trim of the sequencer's rule (rtl/ustapll_seq.sv, TRIM) from the VCO's frequency at the two gain
    taps: with window sums sy = Wm Q (N + alpha) each and A = Q CountRatio (cnt_hi - cnt_lo) = Q Wm (f_hi - f_lo) /
    f_ref, the code steps up from 0 while (TrimBase + c + 1/2) 1024 A < TrimNum (sy_hi + sy_lo), i.e. while
    TrimBase + 1/2 + c < 2 TrimNum (N + alpha) f_ref / (1024 (f_hi - f_lo)); clamped to 15. The counts are taken at their expected
    values (trim_code_range gives the codes that their whole-edge quantization reaches). TrimNum and TrimBase are
    the sequencer's own (read_trim_num, read_trim_base) unless given."""
    return _trim_of_x(_trim_x(f_lo_tap, f_hi_tap, n_alpha, f_ref, trim_num), trim_base)


def trim_code_range(f_lo_tap: float, f_hi_tap: float, n_alpha: float, f_ref: float, trim_num: int | None = None,
                    gain_cycles: int | None = None, count_ratio: int | None = None,
                    counts: int = 2, trim_base: int | None = None) -> tuple[int, int, float]:
    """(lowest, highest, expected count difference): the codes that the sequencer's rule reaches when its count
    difference cnt_hi - cnt_lo, expected D = (f_hi - f_lo) GainCycles / (f_ref CountRatio), is off by up to
    `counts` edges. Each window counts the whole clk_div edges in a fixed time, its expected count less a fraction
    or plus one less that fraction, so the difference of two windows lies within 2 edges of D; the window sums
    sy of the modulator are exact to a few units in 10^4 (rtl/ustapll_seq.sv, Counting) and left out. The rule's
    x goes as 1 / D: the range is that of x D / (D + counts) .. x D / (D - counts). GainCycles and CountRatio are
    the sequencer's own (read_seq_int) unless given. StartError unless D > counts."""
    x = _trim_x(f_lo_tap, f_hi_tap, n_alpha, f_ref, trim_num)
    gc = read_seq_int("GainCycles") if gain_cycles is None else gain_cycles
    cr = read_seq_int("CountRatio") if count_ratio is None else count_ratio
    for name, v in (("GainCycles", gc), ("CountRatio", cr), ("counts", counts)):
        if isinstance(v, bool) or not isinstance(v, int) or v <= 0:
            raise StartError(f"bad {name} {v!r}")
    d = (f_hi_tap - f_lo_tap) * gc / (f_ref * cr)
    if not d > counts:
        raise StartError(f"the gain window's count difference {d:.2f} is within {counts} edges of 0")
    return _trim_of_x(x * d / (d + counts), trim_base), _trim_of_x(x * d / (d - counts), trim_base), d


def held_tap(v_tap: float, r_hold: float, i_sink: float) -> float:
    """The held node's voltage while calibration counts: the tap's voltage less the hold's resistance times the
    current the pump sinks from it (benches/model/pump_dc.sp measures both; the model holds cp so,
    model/vctrl_preset_rnm.sv). StartError on a resistance or current that is not a finite number >= 0."""
    for name, v in (("hold resistance", r_hold), ("sunk current", i_sink)):
        if not (isinstance(v, (int, float)) and math.isfinite(v) and v >= 0):
            raise StartError(f"bad {name} {v!r}")
    return v_tap - r_hold * i_sink


def band_scan(measure_bands, target: float = F_TARGET) -> dict:
    """The bands' frequencies at the middle tap, as many as it takes to bracket `target`, as band search would
    see them: `measure_bands(bands, tag)` returns {band: Hz} for a list of bands. COARSE_BANDS first, a quadratic
    through them for the nearest band, then that band's neighbours until a measured band at or below the target
    sits next to a measured band above it (or the target lies beyond band 0 or band 15). Fails after four rounds."""
    got: dict = {}

    def more(bands, tag):
        todo = [b for b in sorted(set(bands)) if b not in got and 0 <= b <= 15]
        if todo:
            res = measure_bands(todo, tag)
            missing = [b for b in todo if b not in res]
            if missing:
                raise StartError(f"the band scan returned no frequency for bands {missing}")
            got.update({b: float(res[b]) for b in todo})

    more(COARSE_BANDS, "bands")
    b = np.array(sorted(got), dtype=float)
    fit = np.polyfit(b, [got[int(x)] for x in b], 2)
    grid = np.arange(16)
    guess = int(grid[np.argmin(np.abs(np.polyval(fit, grid) - target))])
    for attempt in range(4):
        more([guess - 1, guess, guess + 1], f"bands_near{attempt}")
        below = [x for x in got if got[x] <= target]
        above = [x for x in got if got[x] > target]
        lo = max(below) if below else None
        hi = min(above) if above else None
        if (lo is None and 0 in got) or (hi is None and 15 in got) or (lo is not None and hi == lo + 1):
            return got
        guess = hi - 1 if lo is None else (lo + 1 if hi is None else (lo + hi) // 2)
    raise StartError(f"the band scan did not bracket {target / 1e6:.0f} MHz: {got}")


def vctrl_estimate(v_taps, f_taps, target: float = F_TARGET) -> tuple[float, float]:
    """(vctrl, Kvco): the control voltage at which the parabola through the band's three tap points (v rising, f)
    reaches `target`, and its slope there (Hz/V). Fails unless the three points rise, the target lies within the
    control window on the parabola's rising side, and the slope there is positive."""
    v = np.asarray(v_taps, dtype=float)
    f = np.asarray(f_taps, dtype=float)
    if v.shape != (3,) or f.shape != (3,) or not (np.isfinite(v).all() and np.isfinite(f).all()):
        raise StartError("the estimate needs three finite (vctrl, f) tap points")
    if not (np.all(np.diff(v) > 0) and np.all(np.diff(f) > 0)):
        raise StartError(f"the band's frequency must rise over the taps: {list(zip(v, f))}")
    a, b, c = np.polyfit(v, f, 2)
    roots = np.roots([a, b, c - target]) if abs(a) > 0 else np.array([(target - c) / b])
    good = [float(r.real) for r in np.atleast_1d(roots) if abs(r.imag) < 1e-12
            and VCTRL_WINDOW[0] <= r.real <= VCTRL_WINDOW[1] and 2 * a * r.real + b > 0]
    if not good:
        raise StartError(f"{target / 1e6:.1f} MHz is not reached within the control window on the band's taps "
                         f"({f[0] / 1e6:.1f} .. {f[-1] / 1e6:.1f} MHz over {v[0]:.3f} .. {v[-1]:.3f} V)")
    vc = min(good, key=lambda r: abs(r - v[1]))
    return vc, float(2 * a * vc + b)


def edge_positions(t_edges, t_out) -> np.ndarray:
    """The position of each edge in VCO cycles: the clk_out rising-edge index, interpolated linearly between the
    clk_out edges around it. Fails on an edge outside the clk_out edges."""
    t_edges = np.asarray(t_edges, dtype=float)
    t_out = np.asarray(t_out, dtype=float)
    if t_out.ndim != 1 or t_out.size < 2 or np.any(np.diff(t_out) <= 0) or not np.isfinite(t_out).all():
        raise StartError("clk_out's edges must be two or more rising times")
    if t_edges.size == 0 or not np.isfinite(t_edges).all() or t_edges.min() < t_out[0] or t_edges.max() > t_out[-1]:
        raise StartError("an edge lies outside clk_out's edges")
    return np.interp(t_edges, t_out, np.arange(t_out.size, dtype=float))


def channel_positions(channels, t_out, count: int) -> np.ndarray:
    """The mean position (VCO cycles, edge_positions) of the four channels' k-th rising edges, k = 0..count-1.
    Fails if a channel has fewer edges."""
    rows = []
    for c, edges in enumerate(channels):
        edges = np.asarray(edges, dtype=float)
        if edges.size < count:
            raise StartError(f"channel {c} has {edges.size} rising edges in the pre-run, {count} needed")
        rows.append(edge_positions(edges[:count], t_out))
    if not rows:
        raise StartError("no channel given")
    return np.mean(rows, axis=0)


def placement(positions, f_vco: float = F_TARGET, steady_from: int = STEADY_FROM) -> float:
    """Where the channels sit, on average once the divider's reset periods are past, against a reference grid of
    period T_REF through the first channel edge, for a VCO at f_vco: the mean over k >= steady_from of
    (P_k - P_0) / f_vco - k T (s; negative: the channels come early). The main run's reference starts this much
    (plus the wanted error) from the first channel edge (first_reference_edge). Fails on fewer than two steady
    edges or a division period outside 4..15 VCO cycles."""
    p = np.asarray(positions, dtype=float)
    if p.ndim != 1 or p.size < steady_from + 2 or not np.isfinite(p).all() or not f_vco > 0:
        raise StartError(f"the placement needs {steady_from + 2} or more channel positions")
    d = np.diff(p)
    if np.any(d < 4 - 0.5) or np.any(d > 15 + 0.5):
        raise StartError(f"a division period of {d.min():.2f} .. {d.max():.2f} VCO cycles is outside 4..15")
    k = np.arange(p.size, dtype=float)
    off = (p - p[0]) / f_vco - k * T_REF
    return float(off[steady_from:].mean())


def start_transient(t_out, f_steady: float, t_end: float = TRANSIENT_FIT_END) -> tuple[float, float]:
    """(df0, tau): the ring's start transient f(t) = f_steady + df0 exp(-t / tau) fitted to clk_out's rising edges
    up to t_end (the held pre-run), as phase: edge index i = c + f_steady t_i + df0 tau (1 - exp(-t_i / tau)),
    tau on a grid of 0.2 to 20 ns and (c, df0 tau) by least squares at each; the first edge is left out (the
    buffer's own start). Returns (0, 0) when the fit takes no more than 1e-3 cycles rms off the line without a
    transient (no transient to model). Fails on fewer than 6 edges."""
    t = np.asarray(t_out, dtype=float)
    t = t[(t <= t_end)][1:]
    if t.size < 6 or not f_steady > 0 or np.any(np.diff(t) <= 0):
        raise StartError(f"the start transient needs 6 or more clk_out edges before {t_end * 1e9:.0f} ns")
    i = np.arange(t.size, dtype=float)
    y = i - f_steady * t
    base = float(np.sqrt(np.mean((y - y.mean()) ** 2)))
    best = None
    for tau in np.geomspace(0.2e-9, 20e-9, 121):
        g = 1.0 - np.exp(-t / tau)
        a = np.column_stack([np.ones_like(t), g])
        coef, *_ = np.linalg.lstsq(a, y, rcond=None)
        r = float(np.sqrt(np.mean((a @ coef - y) ** 2)))
        if best is None or r < best[0]:
            best = (r, tau, coef[1] / tau)
    if base - best[0] < 1e-3:
        return 0.0, 0.0
    return float(best[2]), float(best[1])


def loop_kvco(t_out, t_ref, t, vctrl, from_edge: int = 3) -> tuple[float, float, float]:
    """(Kvco, f at the mean vctrl, mean vctrl): the VCO's gain in the running loop, the least-squares line through
    each reference cycle's mean VCO frequency (clk_out's edge positions at the cycle's two reference edges) against
    the cycle's time-averaged vctrl, from reference edge `from_edge` on (the ring's start transient is over).
    Fails on fewer than 10 cycles, a vctrl span below 5 mV (no slope to read) or a gain that does not rise."""
    t_ref = np.asarray(t_ref, dtype=float)[from_edge:]
    if t_ref.size < 11:
        raise StartError(f"the gain needs 10 or more reference cycles, not {max(t_ref.size - 1, 0)}")
    pos = edge_positions(t_ref, t_out)
    f = np.diff(pos) / np.diff(t_ref)
    v = np.array([window_mean(t, vctrl, a, b) for a, b in zip(t_ref[:-1], t_ref[1:])])
    if v.max() - v.min() < 5e-3:
        raise StartError(f"vctrl spans only {(v.max() - v.min()) * 1e3:.2f} mV over the run: no gain to read")
    k, f0 = np.polyfit(v - v.mean(), f, 1)
    if not k > 0:
        raise StartError(f"the VCO's gain in the running loop is {k / 1e6:.1f} MHz/V")
    return float(k), float(f0), float(v.mean())


def rail_at(vctrl: float, points) -> dict[str, float]:
    """{node: value} at `vctrl` of the running ring's rail state, linear between the (vctrl, {node: value})
    `points` (the VCO decks' means at the preset taps; at least two, distinct voltages, the same nodes in each;
    beyond them the end segment's line). Fails on fewer than two points, a repeated voltage or unequal nodes."""
    pts = sorted(((float(v), dict(d)) for v, d in points), key=lambda p: p[0])
    if len(pts) < 2:
        raise StartError(f"the rail's state needs two or more points, not {len(pts)}")
    vs = np.array([v for v, _ in pts])
    if np.any(np.diff(vs) <= 0):
        raise StartError(f"the rail's points repeat a control voltage: {vs.tolist()}")
    nodes = set(pts[0][1])
    if not nodes or any(set(d) != nodes for _, d in pts):
        raise StartError("the rail's points do not hold the same nodes")
    i = int(np.clip(np.searchsorted(vs, vctrl) - 1, 0, len(vs) - 2))
    w = (vctrl - vs[i]) / (vs[i + 1] - vs[i])
    return {n: float(pts[i][1][n] + w * (pts[i + 1][1][n] - pts[i][1][n])) for n in sorted(nodes)}

