"""The loop bench's start: the band, the control voltage, the initial state, the reference, the cycle count.

Each function is the bench's own rule, tested in tests/test_loop_start.py; benches/loop/loop.py calls them in order.
"""
from __future__ import annotations

import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "budget"))
import phase_step  # noqa: E402  (the linear loop after a phase step)

F_REF = 100e6
RATIO = 9.3                                  # N + alpha, step 1/4: K = 37, f = 200, MOD = 1000 (registers' reset)
F_TARGET = float(round(F_REF * RATIO))       # 930 MHz exactly (9.3 has no exact binary form)
T_REF = 1 / F_REF
MAX_STEP = 1 / (F_TARGET * 50)               # 50 steps a VCO cycle
KVCO = 2                                     # the logic's reset gain code (rtl/ustapll_regs.sv)
CPTRIM = 8                                   # the logic's reset pump trim (rtl/ustapll_regs.sv)
RESET_RATIO = 9                              # the divider ratio that the logic gives before its first update
RESET_PERIODS = 2                            # division periods at RESET_RATIO after the first channel edge
# The start runs hold vctrl by a source (start.inc) and run the loop for RUN_CYCLES reference cycles with the
# reference's first rising edge at RUN_REF (its source edge). The VCO is measured over cycles RUN_WINDOW, once
# its start has settled (about 3 cycles at ss, 125 C), with the PFDs and the pump at work (their activity slows
# the VCO by about 0.3 % against a quiet loop, development runs at tt). Run A, at the scan's control voltage,
# gives the frequency, the ring's rail and the reference path's delay; run B, at the corrected control voltage,
# gives the first channel edge and the frequency once more, which corrects the main run's control voltage.
RUN_CYCLES = 6
RUN_REF = 3.0e-9
RUN_WINDOW = (3, 6)
# The reference starts high and first falls at EARLIEST_FALL (after the reset release at 1.08 ns, loop.sp), the
# logic's first falling clk_ref edge, in the start run and in the main run alike; it then stays low for at least
# MIN_LOW before its first rising edge (the start run has none), and runs at 100 MHz from that edge on.
EARLIEST_FALL = 1.5e-9
MIN_LOW = 1.0e-9
EARLIEST_REF = EARLIEST_FALL + MIN_LOW
VCTRL_WINDOW = (0.6, 1.2)
SETTLE_MARGIN = 1.0
CYCLES_MIN = 60
CYCLES_MAX = 110
# The filter's load on vctrl beyond its own 10 fF of wire: pll_core's 10 fF and the V2I's gate (about 20 fF),
# as the filter's design took it (analog/lpf.sp).
VCTRL_LOAD_F = 30e-15


class StartError(ValueError):
    """The start cannot be set up from the given measurements."""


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
        raise StartError(f"930 MHz needs vctrl = {vc:.3f} V on the picked band, outside the control window")
    return vc, float(slope)


def state_ic(vdd: float, vctrl: float) -> dict[str, float]:
    """The defined initial state of the loop deck (instance names of loop.sp and pll_core):
    - the filter (C1's node n1, cp, vctrl) at the start's control voltage, no current in it;
    - one ring node low, which starts the ring;
    - the divider: its output div and every div23 cell's outputs low (storage nodes qb and mb high), the ratio
      register at the reset ratio 9 (p0 = 1, p1 = p2 = 0, r3 = 1);
    - the phase selector: lead, lag and the four channels low (stage-3 nodes leadb and chb_i high);
    - each PFD slice idle: up and dn low, their complements high, the reset line low, the reference half
      disarmed (the reference starts high) and the feedback half armed."""
    if not (vdd > 0 and 0 < vctrl < vdd):
        raise StartError(f"bad vdd {vdd} or vctrl {vctrl}")
    ic = {"xcore.cp": vctrl, "xcore.xlpf.n1": vctrl, "vctrl": vctrl, "xcore.xvco.xring.a0": 0.0}
    ic.update({"xcore.div": 0.0})
    for cell, fout, mout in (("xc1", "f1", "mo1"), ("xc2", "f2", "div"), ("xc3", "f3", "mo3")):
        ic[f"xcore.xmmd.{cell}.qb"] = vdd
        ic[f"xcore.xmmd.{cell}.mb"] = vdd
        ic[f"xcore.xmmd.{fout}"] = 0.0
        if mout != "div":
            ic[f"xcore.xmmd.{mout}"] = 0.0
    ratio_bits = [(RESET_RATIO >> i) & 1 for i in range(4)]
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
        # feedback half is armed (xd high, fb low) with yd high; q = inv(y) low, the gate node t high, rn high
        pfd = f"xcore.xpfd{i}"
        ic.update({f"{pfd}.xu": 0.0, f"{pfd}.yu": vdd, f"{pfd}.qu": 0.0, f"{pfd}.tu": vdd,
                   f"{pfd}.xd": vdd, f"{pfd}.yd": vdd, f"{pfd}.qd": 0.0, f"{pfd}.td": vdd,
                   f"{pfd}.rn": vdd, f"{pfd}.rst": 0.0})
    return ic


def code_ic(vdd: float, band: int) -> dict[str, float]:
    """The logic's outputs at the start codes, on both sides of their kit buffers (loop.sp: the bridges' outputs
    l_NAME and the core's pins NAME): ratio 9, sel 0, the band, KVCO, CPTRIM, preset 000, en 1. d_cosim gives
    no output before its first input event (the reset edge at 0.1 ps), so without these the core's codes would
    start at 0 and the bias would see en low at its start."""
    if not (vdd > 0 and 0 <= band <= 15):
        raise StartError(f"bad vdd {vdd} or band {band}")
    codes = {"ratio": (RESET_RATIO, 4), "sel": (0, 4), "band": (band, 4), "kvco": (KVCO, 2),
             "cptrim": (CPTRIM, 4), "preset": (0, 3)}
    ic = {}
    for name, (value, width) in codes.items():
        for i in range(width):
            level = vdd * ((value >> i) & 1)
            ic[f"l_{name}{i}"] = level
            ic[f"{name}{i}"] = level
    ic["l_en"] = vdd
    ic["en"] = vdd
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


def reference_pwl(vdd: float, t_ref0: float, cycles: int, edge: float = 100e-12) -> str:
    """The reference source's pwl: the kit inverter turns it over, so the source starts low (ref high), rises
    at EARLIEST_FALL and then half a period before each later rising edge of ref at t_ref0 + k T, and falls at
    each of them, for `cycles` + 1 rising edges of ref."""
    if cycles < 1 or not t_ref0 >= EARLIEST_REF:
        raise StartError(f"bad reference: {cycles} cycles from {t_ref0}")
    half = T_REF / 2
    pts = [(0.0, 0.0)]
    for k in range(cycles + 1):
        t = t_ref0 + k * T_REF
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


def loop_kvco(v_a: float, f_a: float, v_b: float, f_b: float, kvco_scan: float) -> float:
    """The VCO's gain in the running loop, from the two start runs (A at v_a, B at v_b); the scan's where the two
    control voltages lie within 2 mV (the difference would be the measurement's noise). Fails on a gain that
    differs from the scan's by more than a factor of 1.5 or does not rise."""
    if not (kvco_scan > 0 and f_a > 0 and f_b > 0):
        raise StartError(f"bad frequencies {f_a}, {f_b} or Kvco {kvco_scan}")
    if abs(v_b - v_a) < 2e-3:
        return float(kvco_scan)
    k = (f_b - f_a) / (v_b - v_a)
    if not kvco_scan / 1.5 <= k <= 1.5 * kvco_scan:
        raise StartError(f"the start runs give a VCO gain of {k / 1e6:.1f} MHz/V against the scan's "
                         f"{kvco_scan / 1e6:.1f} MHz/V")
    return float(k)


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


def pump_current(i_up: float, i_dn: float) -> float:
    """The pump's total current for the linear loop: four slices at the mean of one slice's UP and DN currents."""
    if not (i_up > 0 and i_dn > 0):
        raise StartError(f"pump currents must be positive: up {i_up}, dn {i_dn}")
    return 4 * 0.5 * (i_up + i_dn)


def effective_start(start_error: float) -> float:
    """The start error once the logic's RESET_PERIODS periods at RESET_RATIO have passed: each brings the
    channels (RATIO - RESET_RATIO) VCO cycles early."""
    return start_error - RESET_PERIODS * (RATIO - RESET_RATIO) / F_TARGET


def run_cycles(kvco: float, icp: float, start_error: float, hold: int, lpf=phase_step.LPF,
               load: float = VCTRL_LOAD_F) -> int:
    """Reference cycles to run: the end of the first `hold`-cycle window that meets the lock criterion in the
    linear loop (budget/phase_step.py: the filter with its load on vctrl, the pump current, Kvco, the effective
    start error, no frequency error), times SETTLE_MARGIN, within CYCLES_MIN .. CYCLES_MAX. The hold is counted
    once: it is the last part of that window."""
    if not (kvco > 0 and icp > 0 and hold >= 2):
        raise StartError(f"bad Kvco {kvco}, pump current {icp} or hold {hold}")
    t = np.linspace(0.0, CYCLES_MAX * T_REF, CYCLES_MAX * 100 + 1)
    e, ferr = phase_step.phase_error(t, lpf, load, icp, kvco, RATIO, F_REF, effective_start(start_error), 0.0)
    t_end = phase_step.first_lock(t, e, ferr, F_TARGET, T_REF, cycles=hold)
    if t_end is None:
        return CYCLES_MAX
    return int(min(CYCLES_MAX, max(CYCLES_MIN, math.ceil(SETTLE_MARGIN * t_end / T_REF))))
