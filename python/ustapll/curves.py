"""VCO frequency and clk_out duty cycle at a list of (band, kvco, vctrl) points, from one ngspice deck.

Used by the vco bench (benches/vco/vco_bench.py), the loop bench, the jitter budget and the model's measurement:

    from ustapll import curves
    res = curves.vco_points(header, netlist, folder, vdd, [(5, 2, 0.9), ...], "vco_tt")
    res[(5, 2, 0.9)] -> {"f_hz": ..., "duty_pct": ...}

The deck (`folder`/`name`.sp) holds the VCO level (analog/vco.sp: vco_v2i + vco_ring) with its own bias
(en = 1, the cptrim code), the four pump-slice reference pins of the bias loaded by a diode-connected PMOS each
(the slice's ib input), ck loaded by the divider's and the drawn phase selector's clock pins with the phase
selector's extracted wiring (CK_LOAD) plus pll_core's wire estimate (CK_WIRE), ckb by the phase selector's ckb pin
with its extracted wiring (CKB_LOAD) plus pll_core's estimate (CKB_WIRE) and clk_buf, clk_buf into 100 fF. vctrl
comes from a DC source through 5 kOhm (the loop filter's R3) with 2 pF at the pin; every code pin (en, cptrim, kvco,
band, fbyp) is held at its DC level through 1 kOhm (CODE_R). The pins are static in every run: a kit buffer on each
(12 sky130_fd_sc_hd__buf_2, 72 MOSFETs, 28 % of the deck's devices and a third of its ngspice time) changed no
measured figure: three points at tt, 125 C (band 2 at 0.6 V, 8 at 0.9 V, 14 at 1.2 V, scale 0.9; the schematic
netlist of `signoff sim signoff/ustapll.toml vco --corner tt`) gave 548.1309 / 1040.3753 / 1418.0572 MHz with the
buffers and 548.1324 / 1040.3749 / 1418.0542 MHz without (+2.7 / -0.4 / -2.1 ppm), the duty cycle within
0.001 %, in 12.6 s of ngspice CPU against 19.1 s; saving only the vectors written (.save) took it to 10.5 s
with every figure the same to all its digits. The .control section runs every point in
turn: `alter` of the band, kvco and vctrl sources, then one transient (trap, maximum step a fiftieth of the
period at the point's highest guessed frequency, started from the operating point with one ring node pulled
low), and `wrdata` of ck and clk_out.

How the deck is run (_run): one ngspice process in pipe mode (python/ustapll/ngpipe.py) on the circuit and the section's settings
(`name`_steered.sp), sent each point's lines of the deck in turn, with the same maximum step and stop time, and
halted after a count of time points (`stop after N`, stop_rows: the count at which the point should hold the
edges that its measurement reads, predicted from the deck's points before it, STOP_MARGIN above; a deck's first
point is not halted). A halted run that holds them (needed_rows) is done: its waveform is, row for row, the first
rows of the batch run of `name`.sp, and its figures are that run's in every digit. One that does not is run
again from its start to its stop time, unhalted. A run is never resumed: a resume, or a halt by time, moves the
later time steps (failure note "A VCO point halted and resumed by time gave other figures"). The run's end was
sized for the guess's error (GUESS_LOW, and the 2 extra cycles): in the clean-clone CI of commit e8b5982, 29 % of
the simulated time of the model bench's points at tt and 26 % of the vco bench's at tt, -40 C came after the last
row that their measurement read; the prediction, replayed on that CI's waveforms (the model bench's 429 points
at tt, ss and ff, the vco bench's 292 at the six corner points), halts them 23 % and 20 % of their simulated
time earlier, with no point run again. At tt (signoff sim ... --corner tt, the code before and after, 2026-12-22,
one after the other on the shared machine): the vco bench's waveforms held 89230 time points against 109607 and
it took 267 s of CPU against 318 s; the jitter budget's three VCO decks 14912 against 17909 points and 58 s of
ngspice CPU against 90 s; every figure of both benches the same in every digit (their headers).

Measurement (functions below, tested in tests/test_curves.py): the frequency is NCOUNT over the time from
rising edge NSETTLE to rising edge NSETTLE + NCOUNT of ck (edges at vdd/2 with 10 % of vdd hysteresis); the duty
cycle is the time clk_out spends above vdd/2 over the same count of whole clk_out periods that start at or after
ck's edge NSETTLE, as a share of their length. Every step inside the counted window must be at most a fiftieth
of the measured period. A point whose run held too few edges or too long steps is run once more in a
second deck (`name`_again.sp) sized by the frequency that the first run measured, and once more (`name`_last.sp)
if that still misses; a point still short, a failed run, or a missing or garbled waveform raises CurvesError.
With more than SCOUT_MIN_POINTS points a single point is run first (`name`_scout.sp, scout()) to scale the first
deck's frequency guesses to the corner and temperature; a bench that splits its points over several decks runs the
scout once (scout()) and gives each deck its scale (vco_points' `scale`) and, to the deck that holds the scout's
point, its result (`known`): one run of that point, not one a deck.
"""

from __future__ import annotations

import math
import re
from pathlib import Path

import numpy as np

from ustapll.ngpipe import Pipe
from ustapll.wave import WaveError, read_wrdata

ROOT = Path(__file__).resolve().parents[2]     # the project's root (the package is installed from python/ in place)

NSETTLE = 4          # ck cycles left for the ring to start and settle
NCOUNT = 8           # ck cycles counted
# The ring's rail and the V2I's group drains, recorded with rails=True: their means over the counted window are the
# running ring's DC state, which a deck that starts the ring from an operating point (the ring stopped, vring near
# vdd) can take as its initial condition (the loop bench: the step from that state to the running one couples
# through the band groups' gate-drain capacitance into the V2I's filtered gate node).
RAIL_NODES = ["v(xvco.vring)"] + [f"v(xvco.xv2i.db{i})" for i in range(4)] + [f"v(xvco.xv2i.dk{i})" for i in range(2)]
# The first run of a point is sized by a guess of its frequency, from the tt/27 C band table at kvco code 2
# (Hz at vctrl 0.6 / 0.9 / 1.2 V, analog/vco.sp header): the run lasts NSETTLE + NCOUNT + 2 cycles at GUESS_LOW
# times the guess, with a maximum step of a fiftieth of a cycle at GUESS_HIGH times the guess. A point that ran
# outside that window (too few edges, or fewer than STEPS_PER_CYCLE steps a cycle) is run again in a second
# deck sized by the frequency the first run measured, and once more (third deck) if that still misses.
F_TABLE = (
    (0.3766e9, 0.4677e9, 0.5837e9), (0.4861e9, 0.5702e9, 0.6793e9), (0.5876e9, 0.6666e9, 0.7698e9),
    (0.6832e9, 0.7579e9, 0.8560e9), (0.7738e9, 0.8448e9, 0.9384e9), (0.8600e9, 0.9277e9, 1.0173e9),
    (0.9424e9, 1.0072e9, 1.0931e9), (1.0214e9, 1.0835e9, 1.1662e9), (1.0973e9, 1.1570e9, 1.2367e9),
    (1.1705e9, 1.2280e9, 1.3049e9), (1.2411e9, 1.2966e9, 1.3710e9), (1.3094e9, 1.3630e9, 1.4350e9),
    (1.3755e9, 1.4274e9, 1.4972e9), (1.4396e9, 1.4899e9, 1.5576e9), (1.5019e9, 1.5507e9, 1.6165e9),
    (1.5624e9, 1.6098e9, 1.6737e9))
GUESS_LOW, GUESS_HIGH = 0.85, 1.15
# With more than SCOUT_MIN_POINTS points, one point (band 8, vctrl 0.9 V, the first point's gain code) is run
# first in its own deck (`name`_scout.sp), and every guess is scaled by its frequency over its guess.
SCOUT_MIN_POINTS = 8
SCOUT = (8, 0.9)
STEPS_PER_CYCLE = 50
# A point's run halts once it should hold what its measurement reads (_run, stop_rows): the count of time points
# predicted from the points before it in its deck, STOP_MARGIN and STOP_EXTRA_ROWS above the prediction.
STOP_MARGIN = 0.06
STOP_EXTRA_ROWS = 5
# Loads (see the module text), from the ck/ckb load bench (`build/venv/bin/python benches/vco/ck_load.py --corner tt`,
# charge per edge over vdd at 1.0667 GHz, ratios 9 and 10, phase_sel extracted, C only): on ck the divider's first
# div23 cell 9.6 fF and the drawn phase_sel 66.6 fF (its extracted ck wiring alone 28.1 fF; largest single edge
# 68.6 fF), 76.2 fF in all, taken up to 80 fF; on ckb phase_sel's dummy gate load with its wiring 42.3 fF, taken up
# to 45 fF (clk_buf's input, 3.0 fF there, is in the deck as the block itself). At the other corners (--corner ss,
# 125 C, 1.71 V / --corner ff, -40 C, 1.89 V) ck's pins read 75.8 / 77.2 fF and ckb's 42.6 / 42.5 fF, under the same
# figures. The wires are pll_core's estimates between the blocks (c_w_ck, c_w_ckb).
CK_LOAD = "80f"
CK_WIRE = "20f"
CKB_LOAD = "45f"
CKB_WIRE = "15f"
CLK_OUT_LOAD = "100f"
R_VCTRL = "5k"
C_VCTRL = "2p"
CODE_R = "1k"           # each static code pin's source resistance (see the module text)


class CurvesError(RuntimeError):
    """A simulation or a measurement of the VCO points failed."""


# ------------------------------------------------------------------------------------------------ measurement

def edges(t, v, threshold: float, hysteresis: float, kind: str) -> np.ndarray:
    """Crossing times of `threshold` (linear interpolation), with hysteresis: a rising edge counts once the signal
    has been at or below threshold - hysteresis/2 and then reaches threshold + hysteresis/2; its time is the last
    crossing of the threshold on that way. `kind` is "rising" or "falling"."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise CurvesError(f"edges: time and value must be 1-D arrays of the same length >= 2 ({t.shape}, {v.shape})")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise CurvesError("edges: a time or value is not a finite number")
    if np.any(np.diff(t) <= 0):
        raise CurvesError("edges: time does not increase")
    if kind == "falling":
        v, threshold = -v, -threshold
    elif kind != "rising":
        raise CurvesError(f"edges: kind must be 'rising' or 'falling', not {kind!r}")
    lo, hi = threshold - hysteresis / 2, threshold + hysteresis / 2
    out = []
    armed = False
    last_cross = None
    for i in range(1, t.size):
        if v[i - 1] <= lo:
            armed = True
        if v[i - 1] < threshold <= v[i]:
            last_cross = t[i - 1] + (threshold - v[i - 1]) * (t[i] - t[i - 1]) / (v[i] - v[i - 1])
        if armed and v[i] >= hi and last_cross is not None:
            out.append(last_cross)
            armed = False
            last_cross = None
        elif v[i] < threshold:
            last_cross = None
    return np.array(out)


def frequency(rises, nsettle: int = NSETTLE, ncount: int = NCOUNT) -> float:
    """ncount over the time from rising edge `nsettle` to rising edge `nsettle + ncount` (0-based)."""
    r = np.asarray(rises, dtype=float)
    if r.size < nsettle + ncount + 1:
        raise CurvesError(f"frequency: {r.size} rising edges, {nsettle + ncount + 1} needed")
    span = r[nsettle + ncount] - r[nsettle]
    if not span > 0:
        raise CurvesError("frequency: the rising edges do not increase")
    return ncount / span


def duty_pct(rises, falls, t_from: float, ncount: int = NCOUNT) -> float:
    """Share (percent) of `ncount` whole periods, rising edge to rising edge, starting at the first rising edge at or
    after t_from, that the signal spends high (rising edge to the next falling edge)."""
    r = np.asarray(rises, dtype=float)
    f = np.asarray(falls, dtype=float)
    r = r[r >= t_from]
    if r.size < ncount + 1:
        raise CurvesError(f"duty: {r.size} rising edges after {t_from:.4g} s, {ncount + 1} needed")
    high = 0.0
    for k in range(ncount):
        nxt = f[(f > r[k]) & (f < r[k + 1])]
        if nxt.size != 1:
            raise CurvesError(f"duty: {nxt.size} falling edges inside the period from {r[k]:.6g} s (one needed)")
        high += nxt[0] - r[k]
    return 100.0 * high / (r[ncount] - r[0])


def measure(t, ck, clk_out, vdd: float, nsettle: int = NSETTLE, ncount: int = NCOUNT) -> dict:
    """{"f_hz", "duty_pct"} of one point from its ck and clk_out waveforms (see the module text)."""
    th, hy = vdd / 2, 0.1 * vdd
    rck = edges(t, ck, th, hy, "rising")
    f = frequency(rck, nsettle, ncount)
    ro = edges(t, clk_out, th, hy, "rising")
    fo = edges(t, clk_out, th, hy, "falling")
    return {"f_hz": f, "duty_pct": duty_pct(ro, fo, rck[nsettle], ncount)}


def steps_ok(t, ck, vdd: float, f_hz: float, nsettle: int = NSETTLE, ncount: int = NCOUNT) -> None:
    """Raise unless every time step inside the counted window is at most a STEPS_PER_CYCLE-th of a cycle."""
    rck = edges(t, ck, vdd / 2, 0.1 * vdd, "rising")
    t = np.asarray(t, dtype=float)
    sel = (t >= rck[nsettle]) & (t <= rck[nsettle + ncount])
    dt = np.diff(t[sel])
    if dt.size == 0 or dt.max() > 1.001 / (STEPS_PER_CYCLE * f_hz):
        raise CurvesError(f"a time step of {dt.max() if dt.size else 0:.4g} s is longer than a "
                          f"{STEPS_PER_CYCLE}th of the {1 / f_hz:.4g} s cycle")


def rough_frequency(t, ck, vdd: float) -> float | None:
    """Mean frequency over the rising edges after the first one, or None with fewer than three edges."""
    r = edges(t, ck, vdd / 2, 0.1 * vdd, "rising")
    if r.size < 3:
        return None
    return (r.size - 2) / (r[-1] - r[1])


def rail_means(t, ck, waves: dict, vdd: float, nsettle: int = NSETTLE, ncount: int = NCOUNT) -> dict:
    """{node: time-averaged value} of every RAIL_NODES column of `waves` over the counted window (ck's rising
    edges nsettle to nsettle + ncount, as measure()); fails on too few edges or a missing column."""
    r = edges(t, ck, vdd / 2, 0.1 * vdd, "rising")
    if r.size < nsettle + ncount + 1:
        raise CurvesError(f"{r.size} rising edges of ck, {nsettle + ncount + 1} needed for the rail's window")
    a, b = r[nsettle], r[nsettle + ncount]
    t = np.asarray(t, dtype=float)
    inside = (t > a) & (t < b)
    out = {}
    for node in RAIL_NODES:
        if node not in waves:
            raise CurvesError(f"no column {node} for the rail's state")
        v = np.asarray(waves[node], dtype=float)
        tt = np.concatenate(([a], t[inside], [b]))
        vv = np.concatenate(([np.interp(a, t, v)], v[inside], [np.interp(b, t, v)]))
        out[node] = float(np.sum(0.5 * (vv[1:] + vv[:-1]) * np.diff(tt)) / (b - a))
    return out


def read_wave(path: Path, columns: list[str]) -> dict:
    """The columns of an ngspice wrdata file (wr_singlescale, wr_vecnames), read by the project's one wrdata reader
    (ustapll.wave.read_wrdata): {"time": array, name: array}. CurvesError on a file that reader rejects, on fewer
    than two rows or on a missing column."""
    try:
        w = read_wrdata(path, columns)
    except WaveError as exc:
        raise CurvesError(f"waveform {path}: {exc}") from exc
    if len(w) < 2:
        raise CurvesError(f"waveform {path} holds no data")
    out = {"time": w.time}
    for c in columns:
        out[c] = w[c]
    return out


# ------------------------------------------------------------------------------------------------ the deck

def _bits(value: int, width: int) -> list[int]:
    return [(value >> i) & 1 for i in range(width)]


def f_guess(band: int, kvco: int, vc: float) -> float:
    """Frequency guess (Hz) of a point: the tt/27 C table, its gain scaled by (2 + kvco)/4, linear beyond
    0.6..1.2 V (half the slope below 0.6 V, where the V2I's input device turns off)."""
    lo, mid, hi = F_TABLE[band]
    g = (2 + kvco) / 4
    if vc <= 0.9:
        f = mid - g * (mid - lo) * min(0.9 - vc, 0.3) / 0.3 - g * 0.5 * (mid - lo) * max(0.6 - vc, 0.0) / 0.3
    else:
        f = mid + g * (hi - mid) * (vc - 0.9) / 0.3
    return max(f, 0.1e9)


def _deck(header: Path, netlist: Path, folder: Path, vdd: float, points, name: str, cptrim: int,
          windows: list[tuple[float, float]], rails: bool = False) -> tuple[Path, list[str]]:
    """The deck for `points`; windows[i] = (lowest, highest) frequency that point i's run is sized for; with
    `rails` each point's waveform file holds RAIL_NODES as well."""
    codes = {"en": 1}
    codes.update({f"cptrim{i}": b for i, b in enumerate(_bits(cptrim, 4))})
    codes.update({f"kvco{i}": 0 for i in range(2)})
    codes.update({f"band{i}": 0 for i in range(4)})
    codes["fbyp"] = 1  # the V2I filter bypassed: the view of calibration (band search, gain measurement)
    lines = [
        f"* VCO points {name}: written by python/ustapll/curves.py (generated; do not edit)",
        "* Include",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'analog' / 'vco.sp'}",
        "* Options",
        ".option method=trap",
        # only the vectors that the wrdata files take (every node saved cost a sixth of the run's time)
        ".save v(ck) v(clk_out)" + (" " + " ".join(RAIL_NODES) if rails else ""),
        "* Parameters",
        f".param vc0={points[0][2]:g}",
        f"* Sources: core (bias + vco), clk_buf; each code pin at its DC level through {CODE_R}",
        f"vcore vdd 0 {vdd:g}",
        f"vbuf vddb 0 {vdd:g}",
    ]
    for pin, bit in codes.items():
        lines += [f"vs_{pin} s_{pin} 0 {vdd * bit:g}", f"rs_{pin} s_{pin} {pin} {CODE_R}"]
    lines += [
        f"vvc vcs 0 {points[0][2]:g}",
        f"r3 vcs vctrl {R_VCTRL}",
        f"cvc vctrl 0 {C_VCTRL}",
        "* DUT",
        "xbias vdd 0 en cptrim0 cptrim1 cptrim2 cptrim3 ib_v2i cp0 cp1 cp2 cp3 bias",
        "* the pump slices' ib inputs: a diode-connected PMOS each on its own supply",
        f"vpump vddp 0 {vdd:g}",
    ]
    lines += [f"xpd{c} cp{c} cp{c} vddp vddp sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58"
              for c in range(4)]
    lines += [
        "xvco vdd 0 vctrl ib_v2i kvco0 kvco1 band0 band1 band2 band3 fbyp ck ckb vco",
        f"c_in_ck ck 0 {CK_LOAD}", f"c_w_ck ck 0 {CK_WIRE}",
        f"c_in_ckb ckb 0 {CKB_LOAD}", f"c_w_ckb ckb 0 {CKB_WIRE}",
        "xbuf vddb 0 ckb clk_out clk_buf",
        f"c_out clk_out 0 {CLK_OUT_LOAD}",
        f".ic v(xvco.xring.a0)=0 v(xvco.xring.b0)={vdd:g}",
        "* Measures: in Python (python/ustapll/curves.py) from the wrdata files",
        "* Control",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
    ]
    files = []
    for i, ((band, kvco, vc), (f_lo, f_hi)) in enumerate(zip(points, windows)):
        tstop = 1e-9 + (NSETTLE + NCOUNT + 2) / f_lo
        tmax = 1.0 / (STEPS_PER_CYCLE * f_hi)
        lines.append(f"echo POINT {i} band {band} kvco {kvco} vctrl {vc:g}")
        for b, bit in enumerate(_bits(band, 4)):
            lines.append(f"alter vs_band{b} dc = {vdd * bit:g}")
        for b, bit in enumerate(_bits(kvco, 2)):
            lines.append(f"alter vs_kvco{b} dc = {vdd * bit:g}")
        lines.append(f"alter vvc dc = {vc:g}")
        fname = f"{name}_p{i}.txt"
        files.append(fname)
        saved = "v(ck) v(clk_out)" + (" " + " ".join(RAIL_NODES) if rails else "")
        lines += [f"tran {tmax:.4g} {tstop:.4g} 0 {tmax:.4g}", f"wrdata {fname} {saved}", "destroy all"]
    lines += ["echo POINTS DONE", "quit", ".endc", ".end"]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck, files


BAD_LINE = re.compile(r"(^|\s)(error|Error|ERROR)\b|Timestep too small|simulation\(s\) aborted|"
                      r"[Cc]annot open|[Cc]ould not find|no such (vector|device)")


def _ok(w: dict, vdd: float, rails: bool, n: int | None = None) -> bool:
    """Whether the first `n` rows (all with None) of a point's waveform give its measurement: measure, steps_ok
    and, with `rails`, rail_means all succeed."""
    t, ck, co = w["time"][:n], w["v(ck)"][:n], w["v(clk_out)"][:n]
    try:
        r = measure(t, ck, co, vdd)
        steps_ok(t, ck, vdd, r["f_hz"])
        if rails:
            rail_means(t, ck, {k: v[:n] for k, v in w.items()}, vdd)
    except CurvesError:
        return False
    return True


def _confirm_rows(t, v, threshold: float, hysteresis: float, kind: str) -> np.ndarray:
    """For each edge that edges() finds (same arguments), the index of the row at which it is confirmed (the
    signal has passed the far side of the hysteresis band): the edge is in every prefix longer than that row."""
    v = np.asarray(v, dtype=float)
    if kind == "falling":
        v, threshold = -v, -threshold
    lo, hi = threshold - hysteresis / 2, threshold + hysteresis / 2
    out, armed, crossed = [], False, False
    for i in range(1, v.size):
        if v[i - 1] <= lo:
            armed = True
        if v[i - 1] < threshold <= v[i]:
            crossed = True
        if armed and v[i] >= hi and crossed:
            out.append(i)
            armed = crossed = False
        elif v[i] < threshold:
            crossed = False
    return np.array(out, dtype=int)


def needed_rows(w: dict, vdd: float, rails: bool = False) -> int | None:
    """The fewest leading rows of a point's waveform (read_wave) from which its measurement gives its result (_ok),
    or None when the whole waveform does not. The edges are found causally (an edge counts once the signal has
    passed the hysteresis band, and its time is the crossing before that), so every prefix that holds the edges
    the measurement reads gives the whole waveform's figures to the last digit: the rows up to the confirmation
    of ck's rising edge NSETTLE + NCOUNT and of clk_out's NCOUNT-th rising edge after ck's edge NSETTLE (checked:
    that prefix gives the result and one row fewer does not; else the shortest prefix is searched for)."""
    if not _ok(w, vdd, rails):
        return None
    t, ck, co = w["time"], w["v(ck)"], w["v(clk_out)"]
    th, hy = vdd / 2, 0.1 * vdd
    rck, cck = edges(t, ck, th, hy, "rising"), _confirm_rows(t, ck, th, hy, "rising")
    ro, cro = edges(t, co, th, hy, "rising"), _confirm_rows(t, co, th, hy, "rising")
    n = None
    if rck.size == cck.size and ro.size == cro.size and rck.size > NSETTLE + NCOUNT:
        after = np.flatnonzero(ro >= rck[NSETTLE])
        if after.size > NCOUNT:
            n = int(max(cck[NSETTLE + NCOUNT], cro[after[NCOUNT]])) + 1
    if n is not None and _ok(w, vdd, rails, n) and not _ok(w, vdd, rails, n - 1):
        return n
    lo, hi = 2, t.size
    while lo < hi:
        mid = (lo + hi) // 2
        if _ok(w, vdd, rails, mid):
            hi = mid
        else:
            lo = mid + 1
    return lo


def stop_rows(prev: dict | None, same: dict | None, tmax: float, tstop: float) -> int | None:
    """The count of time points after which a point's run halts (ngspice `stop after`), predicted from the points
    that this deck has run: None (no halt: the run goes to its tstop) for a deck's first point. The point's
    frequency is predicted as its guess (from its window, the tstop that _deck wrote) times the smaller ratio of
    measured frequency to guess of the point just run and of the last point at the same vctrl; its needed time as
    1 ns plus the previous point's count of cycles from 1 ns to its last needed row, at that frequency; its rows
    at the previous point's rows per maximum step; then STOP_MARGIN more and STOP_EXTRA_ROWS."""
    if prev is None:
        return None
    ratios = [q["f_hz"] / q["guess_hz"] for q in (prev, same) if q is not None]
    guess = (NSETTLE + NCOUNT + 2) / (tstop - 1e-9) / GUESS_LOW
    f_pred = min(ratios) * guess
    cycles = (prev["t_need"] - 1e-9) * prev["f_hz"]
    t_pred = 1e-9 + cycles / f_pred
    density = prev["rows"] / (prev["t_need"] / prev["tmax"])
    return int(math.ceil(density * t_pred / tmax * (1 + STOP_MARGIN))) + STOP_EXTRA_ROWS


def _point_blocks(text: str) -> tuple[str, list[str], list[list[str]]]:
    """(circuit, settings, points) of a deck that _deck wrote: the text before .control, the .control lines
    before the first point, and each point's lines (echo POINT .. destroy all)."""
    head, sep, rest = text.partition("\n.control\n")
    if not sep:
        raise CurvesError("the deck has no .control section")
    ctrl = rest.split("\n.endc")[0].split("\n")
    settings, points = [], []
    for line in ctrl:
        if line.startswith("echo POINT "):
            points.append([line])
        elif points and points[-1][-1] != "destroy all":
            points[-1].append(line)
        elif not points:
            settings.append(line)
    for block in points:
        kinds = [ln.split()[0] for ln in block]
        if kinds.count("tran") != 1 or kinds.count("wrdata") != 1 or kinds[-1] != "destroy":
            raise CurvesError(f"a point of the deck is garbled: {block}")
    return head, settings, points


def _run(deck: Path, vdd: float, rails: bool = False) -> str:
    """Run the deck's points (_deck) in one ngspice process, point by point through its pipe mode (the circuit and
    the .control section's settings as `name`_steered.sp): each point's own lines as in the deck, its tran with the
    deck's maximum step and stop time, halted (`stop after`, stop_rows) once it should hold what the point's
    measurement reads. A point whose halted run does not (_ok) is run again from its start to its stop time, with
    no halt. A run that halts is never resumed: every waveform written is, row for row, the leading rows of the
    deck's batch run (ngspice -b on `name`.sp), and each point's figures are those of that run. The log (every
    line printed) goes to `name`.log. Raises CurvesError on a failed run."""
    text = deck.read_text()
    head, settings, points = _point_blocks(text)
    init = deck.parent / ".spiceinit"
    if not init.exists():  # a caller's own .spiceinit stays; the deck sets num_threads itself as well
        init.write_text("set num_threads=1\n")
    steered = deck.with_name(deck.stem + "_steered.sp")
    steered.write_text(head + "\n.control\n" + "\n".join(settings) + "\n.endc\n.end\n")
    log = deck.with_suffix(".log")
    pipe = Pipe(steered, mark="vco_points_mark", error=CurvesError)
    saved_cols = None
    try:
        prev, by_vctrl, halts, again = None, {}, 0, 0
        for block in points:
            i_tran = next(k for k, ln in enumerate(block) if ln.startswith("tran "))
            tran = block[i_tran]
            wr = next(ln for ln in block if ln.startswith("wrdata "))
            fname, cols = wr.split()[1], wr.split()[2:]
            saved_cols = cols
            _, tmax, tstop = tran.split()[:3]
            tmax, tstop = float(tmax), float(tstop)
            vc = float(block[0].split()[-1])
            pipe.command("\n".join(block[1:i_tran]))
            n_stop = stop_rows(prev, by_vctrl.get(vc), tmax, tstop)
            out = pipe.command("delete all\n" + (f"stop after {n_stop}\n" if n_stop else "") + tran)
            pipe.command(wr)
            w = read_wave(deck.parent / fname, cols)
            if "condition met: stop" in out:
                halts += 1
                if not _ok(w, vdd, rails):
                    again += 1
                    pipe.command("delete all\n" + tran)
                    pipe.command(wr)
                    w = read_wave(deck.parent / fname, cols)
            pipe.command("destroy all")
            n_need = needed_rows(w, vdd, rails)
            if n_need is None:
                prev = None
                continue
            f = measure(w["time"], w["v(ck)"], w["v(clk_out)"], vdd)["f_hz"]
            prev = {"f_hz": f, "guess_hz": (NSETTLE + NCOUNT + 2) / (tstop - 1e-9) / GUESS_LOW,
                    "t_need": float(w["time"][n_need - 1]), "rows": n_need, "tmax": tmax}
            by_vctrl[vc] = prev
        pipe.command(f"echo POINTS HALTED {halts} RUN AGAIN {again}\necho POINTS DONE")
    finally:
        rc = pipe.close()
        out = "".join(pipe.out)
        log.write_text(out)
    bad = [ln for ln in out.splitlines() if BAD_LINE.search(ln) and "Warning" not in ln]
    if rc != 0 or bad or "POINTS DONE" not in out or saved_cols is None:
        tail = "\n".join(bad[:5] or out.splitlines()[-10:])
        raise CurvesError(f"ngspice failed on {deck} (exit {rc}); see {log}:\n{tail}")
    return out


def scout(header: Path, netlist: Path, folder: Path, vdd: float, kvco: int, name: str,
          cptrim: int = 8) -> tuple[float, tuple[int, int, float], dict | None]:
    """The scout point (SCOUT: band 8 at 0.9 V, gain code `kvco`) alone in its own deck `folder`/`name`_scout.sp,
    run over a wide window (half to twice its guess): (scale, point, result). scale is its measured frequency over
    its guess (f_guess), by which every guess of the decks that follow is scaled; result is the point's
    measurement ({"f_hz", "duty_pct"}), or None when the wide run missed it (the scale is then the rough frequency
    of its edges over the guess, or 1.0 without edges)."""
    header, netlist, folder = Path(header).resolve(), Path(netlist).resolve(), Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sp = (SCOUT[0], int(kvco), SCOUT[1])
    deck, files = _deck(header, netlist, folder, vdd, [sp], name + "_scout", int(cptrim),
                        [(0.5 * f_guess(*sp), 2.0 * f_guess(*sp))])
    _run(deck, vdd)
    w = read_wave(folder / files[0], ["v(ck)", "v(clk_out)"])
    try:
        r = measure(w["time"], w["v(ck)"], w["v(clk_out)"], vdd)
        steps_ok(w["time"], w["v(ck)"], vdd, r["f_hz"])
    except CurvesError:
        f_seen = rough_frequency(w["time"], w["v(ck)"], vdd)
        return (f_seen / f_guess(*sp) if f_seen else 1.0), sp, None
    return r["f_hz"] / f_guess(*sp), sp, {k: float(v) for k, v in r.items()}


def vco_points(header: Path, netlist: Path, folder: Path, vdd: float,
               points: list[tuple[int, int, float]], name: str, cptrim: int = 8, rails: bool = False,
               scale: float | None = None, known: dict | None = None) -> dict:
    """One ngspice deck in `folder` (named `name`.sp): the VCO (vco_v2i + vco_ring, analog/vco.sp) with its
    own bias (en = 1, cptrim code), the divider's and phase selector's clock-pin load on ck/ckb, clk_buf into
    100 fF; vctrl from a DC source through the bench's source resistance; codes at DC levels through CODE_R. A
    .control loop runs every (band, kvco, vctrl_v) point (alter of the code and vctrl sources), each a short
    transient at >= 50 steps a VCO cycle, frequency from a fixed count of rising edges after a fixed count of
    settling cycles. Returns {(band, kvco, vctrl_v): {"f_hz": float, "duty_pct": float}}, with `rails` also
    "rail": {node: mean over the counted window} of RAIL_NODES (rail_means). `scale` (a factor) sizes the first
    deck's windows with that scale of the guesses and runs no scout (a bench's shared scout, or a frequency the
    bench measured itself); without it, more than SCOUT_MIN_POINTS points run their own scout first. `known`:
    {point: result} of points of `points` that this bench has already simulated (its shared scout's point), which
    are not run again. Every deck is simulated here, in `folder`, one ngspice process (one thread). Raises
    RuntimeError (or a subclass) on a failed run, a missing edge or a missing measure."""
    header, netlist, folder = Path(header).resolve(), Path(netlist).resolve(), Path(folder).resolve()
    points = [(int(b), int(k), float(v)) for b, k, v in points]
    if not points:
        raise CurvesError("vco_points: no points")
    for b, k, v in points:
        if not (0 <= b <= 15 and 0 <= k <= 3 and 0.0 <= v <= vdd):
            raise CurvesError(f"vco_points: point {(b, k, v)} is out of range")
    if not 0 <= int(cptrim) <= 15:
        raise CurvesError(f"vco_points: cptrim {cptrim} is out of range")
    if len(set(points)) != len(points):
        raise CurvesError("vco_points: a point is listed twice")
    for p in (header, netlist):
        if not p.is_file():
            raise CurvesError(f"vco_points: {p} does not exist")
    folder.mkdir(parents=True, exist_ok=True)
    result = {}
    if known:
        if rails:
            raise CurvesError("vco_points: known results hold no rail means (rails=True)")
        extra = [p for p in known if p not in points]
        if extra:
            raise CurvesError(f"vco_points: known results for points not asked for: {extra}")
        result.update({p: dict(r) for p, r in known.items()})
    if scale is None:
        scale = 1.0
        if len(points) > SCOUT_MIN_POINTS:
            # one point first (its own deck), to scale the guesses to the corner and temperature
            scale, sp, r = scout(header, netlist, folder, vdd, points[0][1], name, cptrim)
            if r is not None and sp in points and not rails:
                result[sp] = r
    elif not (isinstance(scale, (int, float)) and not isinstance(scale, bool) and 0.05 < scale < 20):
        raise CurvesError(f"vco_points: scale {scale!r} is not a factor between 0.05 and 20")
    windows = {p: (GUESS_LOW * scale * f_guess(*p), GUESS_HIGH * scale * f_guess(*p)) for p in points}
    todo = [p for p in points if p not in result]
    for attempt, tag in enumerate((name, name + "_again", name + "_last")):
        if not todo:
            break
        deck, files = _deck(header, netlist, folder, vdd, todo, tag, int(cptrim), [windows[p] for p in todo], rails)
        _run(deck, vdd, rails)
        missed = []
        for p, fname in zip(todo, files):
            w = read_wave(folder / fname, ["v(ck)", "v(clk_out)"] + (RAIL_NODES if rails else []))
            try:
                result[p] = measure(w["time"], w["v(ck)"], w["v(clk_out)"], vdd)
                steps_ok(w["time"], w["v(ck)"], vdd, result[p]["f_hz"])
                if rails:
                    result[p]["rail"] = rail_means(w["time"], w["v(ck)"], w, vdd)
            except CurvesError as exc:
                if attempt == 2:
                    raise CurvesError(f"VCO point band {p[0]} kvco {p[1]} vctrl {p[2]:g}: {exc}") from exc
                f_seen = rough_frequency(w["time"], w["v(ck)"], vdd)
                windows[p] = (0.9 * f_seen, 1.1 * f_seen) if f_seen else (windows[p][0] / 3, windows[p][1])
                missed.append(p)
        if not missed:
            break
        todo = missed
    return {p: {k: (v if isinstance(v, dict) else float(v)) for k, v in result[p].items()} for p in points}
