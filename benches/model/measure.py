#!/usr/bin/env python3
"""The model's parameters measured from the blocks as transistors at one corner (writes model_params.txt, the format of python/ustapll/paramfile.py).

measure(header, netlist, folder, vdd, corner, subset) runs the block decks of benches/model/ in `folder` with the
corner's header and the leaf netlist that signoff gives a command bench ($SIGNOFF_HEADER, $SIGNOFF_NETLIST; the
levels mmd and vco are included from analog/), and writes `folder`/model_params.txt, which
python/ustapll/paramfile.py checks before it is written and when it is read. Each deck is one ngspice run with its
sweep in its own .control loop; the deck files say what they hold and why:

  pump_dc.sp     DC: the pump slices' UP and DN currents at every cptrim code (the bias block, codes through kit
                 buffers) at out = 0.6 / 0.9 / 1.2 V; the preset taps' held cp (filter, four idle slices on cp).
  pfd_tran.sp    transient: one PFD slice and its pump slice (cptrim 8, out held at 0.9 V), the reference and the
                 channel from pulse sources through 100 ohm and kit inverters (the reference's also drives the
                 other three PFD slices); `alterparam` of the channel source's delay per offset, the inverters'
                 skew measured in a first run and taken off. Here: the charge into out in each reference cycle
                 (charge_per_cycle), which must agree between cycles (settled_mean), and the UP/DN overlap at
                 zero offset (overlap), the reset delay.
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

subset = "loop" measures what the loop bench's comparison needs: no VCO curves, the pump at cptrim 8 only.
Every figure is from the schematic. Integration trap (the transients at most 10 ps a step, the delays deck 50 steps
a 930 MHz cycle); one ngspice process at a time, one thread.

Time (ngspice, one core, tt, the run below): subset "all" 406 s (pump 21, PFD 69, filter 4, delays 24, VCO bands
238 and gain codes 50 s); subset "loop" about 115 s (`signoff sim` of a scratch configuration that runs
`build/venv/bin/python benches/model/measure.py --subset loop` as a command bench, tt).

Figures at tt (schematic; the model_params.txt of `signoff sim signoff/ustapll.toml model --corner tt`, which calls
measure() with subset "all"): pump at cptrim 0 / 8 / 15, out 0.9 V: UP 5.052 / 10.043 / 14.359 uA, DN 5.064 /
10.045 / 14.349 uA; PFD reset delay 189.8 ps; charge per cycle -15.35 / -0.170 / +15.34 fC at -1.5 / 0 / +1.5 ns;
R1 6.388 kohm, C1 157.87 pF, C2 3.378 pF (0.453 pF of it the idle pumps' load), R3 30.31 kohm, C3 1.001 pF; preset
taps 0.7450 / 0.8943 / 1.0436 V; ck -> lead 174.1 ps, ck -> channel 109.5 ps; band 0 / 15 at 0.9 V 410.8 /
1427.9 MHz; gain band 7 (956.4 MHz at 0.9 V), 894.8..1000.9 MHz (gain code 0) to 895.0..1148.0 MHz (code 3) over
0.3..1.5 V. The linear loop of that filter with the product it was sized for: 2.014 MHz, 1.04 dB.

Command use (a signoff command bench): `build/venv/bin/python benches/model/measure.py [--subset loop]` reads
$SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR, $SIGNOFF_CORNER and $SIGNOFF_VDD, writes model_params.txt there and
prints its scalar parameters and the linear loop's bandwidth with the filter's design product as `name = number`;
it exits non-zero when a simulation or a measurement fails. `... measure.py --linear FILE...` measures nothing and
prints the linear loop's bandwidth and peaking for each parameter file (linear_loop).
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
# PFD deck timing (pfd_tran.sp): reference pin edges near 3 ns + k T_REF; charge counted over NCYC cycles from
# T_Q0 (each cycle from 5 ns after one edge to 5 ns after the next, away from every edge).
T_REF = 1 / F_REF
PFD_T_Q0 = 8e-9
PFD_NCYC = 2
# Offsets at the PFD pins (channel minus reference): the ends of the parameter file's range, the linear region, and the points
# near zero where the reset overlap and the switches' charge set the curve.
PFD_OFFSETS_NS = (-1.5, -0.5, -0.1, -0.03, 0.0, 0.03, 0.1, 0.5, 1.5)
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

    def run(self, deck: str, csparams: dict) -> str:
        """Copy benches/model/`deck` into the folder with its measure_params.sp, run it, return the log."""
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


def measure_pump_preset(run: Runner, codes) -> dict:
    if list(codes) != list(range(min(codes), max(codes) + 1)):
        raise MeasureError(f"pump codes must be a run of consecutive codes, not {codes}")
    text = run.run("pump_dc.sp", {"vd": run.vdd, "cmin": min(codes), "cmax": max(codes)})
    table = pump_table(rows(text, "pump_up"), rows(text, "pump_dn"), list(codes), PUMP_VOUT)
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
    """PFD + pump slice: charge into cp per reference cycle at each offset, and the reset delay at zero offset."""
    offs = [o * 1e-9 for o in PFD_OFFSETS_NS]
    params = {"vd": run.vdd, "noff": len(offs)}
    params.update({f"off{k}": f"{o:.6g}" for k, o in enumerate(offs)})
    text = run.run("pfd_tran.sp", params)
    work = run.folder / "pfd_tran"
    skew = rows(text, "skew")
    done = rows(text, "offset")
    if len(skew) != 1 or len(done) != len(offs):
        raise MeasureError(f"pfd_tran: {len(skew)} skew and {len(done)} offset lines ({len(offs)} expected)")
    half, hyst = run.vdd / 2, 0.1 * run.vdd
    out = {"pfd_noff": len(offs)}
    pin_offsets, charges, reset = [], [], None
    for k, want in enumerate(offs):
        w = wave.read_wrdata(work / f"pfd_{k}.txt")
        t = w.time
        r_ref = wave.find_edges(t, w["v(refi)"], half, hyst, "rising")
        r_ch = wave.find_edges(t, w["v(fbi)"], half, hyst, "rising")
        # the pin offset of the counted cycles: channel edge minus the nearest reference edge
        sel = (r_ref > PFD_T_Q0) & (r_ref < PFD_T_Q0 + PFD_NCYC * T_REF)
        if sel.sum() != PFD_NCYC:
            raise MeasureError(f"pfd run {k}: {sel.sum()} reference edges in the counted cycles "
                               f"({PFD_NCYC} expected)")
        d = [r_ch[np.argmin(np.abs(r_ch - tr))] - tr for tr in r_ref[sel]]
        if max(d) - min(d) > 2e-12:
            raise MeasureError(f"pfd run {k}: the pin offset moves between cycles ({min(d):g}..{max(d):g} s)")
        pin = float(np.mean(d))
        if abs(pin - want) > 5e-12:
            raise MeasureError(f"pfd run {k}: pin offset {pin * 1e12:.2f} ps, {want * 1e12:.2f} ps requested")
        q = charge_per_cycle(t, w["i(vout)"], PFD_T_Q0, T_REF, PFD_NCYC)
        charges.append(settled_mean(q, what=f"pfd charge at offset {want * 1e12:.0f} ps"))
        pin_offsets.append(pin)
        if want == 0.0:
            t_from = r_ref[sel][0] - 0.5e-9
            ur, uf = pulse_after(wave.find_edges(t, w["v(up)"], half, hyst, "rising"),
                                 wave.find_edges(t, w["v(up)"], half, hyst, "falling"), t_from)
            dr, df = pulse_after(wave.find_edges(t, w["v(dn)"], half, hyst, "rising"),
                                 wave.find_edges(t, w["v(dn)"], half, hyst, "falling"), t_from)
            reset = overlap(ur, uf, dr, df)
    if reset is None:
        raise MeasureError("pfd: no run at zero offset")
    for k, (p, q) in enumerate(zip(pin_offsets, charges)):
        out[f"pfd_offset_s_{k}"] = p
        out[f"pfd_charge_c_{k}"] = q
    out["pfd_reset_delay_s"] = reset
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


def measure_vco(run: Runner) -> dict:
    """VCO curves through benches/vco/curves.py: every band at the reset gain code at VCTRL_POINTS, then the
    other gain codes at the band nearest F_GAIN_BAND at 0.9 V (the reset code's curve there is the band's)."""
    sys.path.insert(0, str(ROOT / "benches" / "vco"))
    import curves  # noqa: E402  (benches/vco/curves.py: the VCO at (band, kvco, vctrl) points)
    folder = run.folder / "vco"
    t0 = time.monotonic()
    pts = [(b, KVCO_RESET, v) for b in range(paramfile.N_BANDS) for v in VCTRL_POINTS]
    res = curves.vco_points(run.header, run.netlist, folder, run.vdd, pts, "vco_bands", cptrim=CPTRIM_LOOP)
    run.seconds["vco_bands"] = time.monotonic() - t0
    gb = nearest_band({b: res[(b, KVCO_RESET, 0.9)]["f_hz"] for b in range(paramfile.N_BANDS)}, F_GAIN_BAND)
    t0 = time.monotonic()
    pts2 = [(gb, k, v) for k in range(paramfile.N_KVCO) if k != KVCO_RESET for v in VCTRL_POINTS]
    res.update(curves.vco_points(run.header, run.netlist, folder, run.vdd, pts2, "vco_gains", cptrim=CPTRIM_LOOP))
    run.seconds["vco_gains"] = time.monotonic() - t0
    out = {"vco_kvco_code": KVCO_RESET, "vco_nv": len(VCTRL_POINTS), "vco_gain_band": gb}
    for i, v in enumerate(VCTRL_POINTS):
        out[f"vco_vctrl_v_{i}"] = v
        for b in range(paramfile.N_BANDS):
            out[f"vco_f_hz_b{b}_{i}"] = res[(b, KVCO_RESET, v)]["f_hz"]
        for k in range(paramfile.N_KVCO):
            out[f"vco_f_hz_k{k}_{i}"] = res[(gb, k, v)]["f_hz"]
    return out


def measure(header: Path, netlist: Path, folder: Path, vdd: float, corner: str, subset: str = "all") -> Path:
    """Measure the model's parameters at the corner and write `folder`/model_params.txt; return its path."""
    if subset not in paramfile.SUBSETS:
        raise MeasureError(f"unknown subset {subset!r}")
    run = Runner(header, netlist, folder, vdd)
    values: dict = {"corner": corner, "source": "schematic", "vdd_v": vdd, "temp_c": run.temp, "f_ref_hz": F_REF}
    codes = range(16) if subset == "all" else (CPTRIM_LOOP,)
    try:
        values.update(measure_pump_preset(run, list(codes)))
        values.update(measure_pfd(run))
        values.update(measure_lpf(run))
        values.update(measure_delays(run))
        if subset == "all":
            values.update(measure_vco(run))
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
                       float(env["SIGNOFF_VDD"]), env["SIGNOFF_CORNER"], a.subset)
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
