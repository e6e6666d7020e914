#!/usr/bin/env python3
"""The loop bench: the whole ustapll loop as transistors, with the logic co-simulated, at one corner.

Run by signoff as a command bench (signoff sim signoff/ustapll.toml loop --corner tt, or `make loop CORNER=tt`).
It reads $SIGNOFF_HEADER (models, temperature, vdd of the corner) and $SIGNOFF_NETLIST (every leaf block), works
in $SIGNOFF_DIR, and prints its figures as `name = number`. It exits non-zero when a simulation or a measurement
fails. What it does, in order:

1. Builds the logic's d_cosim library from rtl/ with Verilator (make cosim, into this run's folder).
2. Measures the VCO at the corner: bias, V2I and ring with clk_buf into 100 fF, the control node held by the
   preset ladder through the loop filter exactly as at the loop's start; bands 0 and 15 at the middle tap, then the
   three bands around 930 MHz at each of the ladder's three taps. The start is the (band, preset code) whose
   frequency is nearest N * f_ref = 930 MHz.
3. Finds the operating point of the start: the bias, the V2I's reference input, the four pump slices, the filter
   and the preset ladder at en = 1 with the start codes and the pump idle (a DC run). The pump's reference gates
   take about 0.4 us to charge from a cold start (analog/bias.sp), which this bench does not spend: it starts near
   lock, and cold start is the model's.
4. Writes the loop deck of the corner: pll_core with every block as transistors, the reference from a pulse source
   through 50 Ohm and a kit inverter (100 ps edges), clk_out into 100 fF, the logic (ustapll_logic) in d_cosim, its
   clock inputs through kit buffers and adc_bridge, every output through dac_bridge and a kit buffer (sky130_fd_sc_hd
   buf_2) onto the pll_core pins. The start codes reach the logic through its register port: the start band, and
   N + alpha = 9.3 at step 1/4 is the registers' reset value (K = 37, f = 200, MOD = 1000). The logic's reset
   (rst_n falling at time 0) sets en and the reset codes at once; the writes then set the start's preset code and
   band. The loop starts with the bias, pump, filter and vctrl at the operating point of step 3 (cp and vctrl at the
   voltage that the ladder holds) and the preset switches on; the logic releases the preset after its preset count.
5. Places the reference phase: a probe run of the same deck gives the VCO's frequency and the PFDs' error (UP width
   minus DN width, ustapll.loopmeas.pfd_error) at the release. A tri-state PFD pairs edges by their order, so the
   error it acts on can be a whole period away from the channels' nearest edges; the reference is therefore
   shifted, before the release, by the step that takes the PFDs' error to the start error: its sign from
   start_sign, its size (1.3 to 3.5 ns) the one with which the linear loop (budget/phase_step.py, with the scan's
   Kvco and the probe's frequency error) locks soonest. The main run measures the start error it really had, from
   the PFDs and from the channels; lock is claimed only if both are at least 1 ns.
6. Runs the main deck for a count of reference cycles: RELEASE_CYCLES, then settle_cycles (at least 55, or 1.3
   times what the linear loop needs, at most 80), then HOLD_CYCLES; writes the waveforms of the reference, the four
   channels, the PFD outputs, clk_out, cp, vctrl and the core's supply current, and measures them with
   ustapll.loopmeas.

Lock criterion (ustapll.loopmeas, written out in its module docstring): over the last HOLD_CYCLES = 20 reference
cycles, the mean phase error (mean of the four channel edges minus the reference edge) lies within 150 ps, the means
of the first and second halves of those cycles differ by no more than 30 ps, and the VCO's mean frequency (a
least-squares fit of the clk_out edges) is within 0.1% of 930 MHz; and the start phase error was at least 1 ns.

Figures printed: locked, and only when locked = 1: static_phase_error_ps (magnitude of the mean offset at lock,
before trim), ref_spur_dbc (from the time-interval error of clk_out at f_ref over the hold cycles), power_mw (the
core's supply at lock, clk_buf into 100 fF included; the logic and the bench's reference and logic buffers are on another supply
and not counted), and the start facts (start_band, start_vco_mhz, start_phase_error_ps, settle_ns). Every figure is
from the schematic (no layout is drawn yet), and the run is noiseless: no jitter figure comes from it.

Integration: trap, at most 50 steps a VCO cycle (max step 21.5 ps), one thread.
"""
from __future__ import annotations

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))

import numpy as np  # noqa: E402

from ustapll import loopmeas, wave  # noqa: E402

F_REF = 100e6
RATIO = 9.3                      # N + alpha
F_TARGET = float(round(F_REF * RATIO))   # 930 MHz exactly (9.3 has no exact binary form)
T_REF = 1 / F_REF
MAX_STEP = 1 / (F_TARGET * 50)   # 50 steps a VCO cycle
HOLD_CYCLES = 20
# Reference cycles from the release to the hold: at least SETTLE_CYCLES, else what the linear loop of the corner
# (budget/phase_step.py with the scan's Kvco) needs to meet the lock criterion, times SETTLE_MARGIN; at most
# SETTLE_CYCLES_MAX. At tt the linear loop meets it 0.49..0.63 us after a 1.3 ns start error with up to 3 MHz of
# start frequency error.
SETTLE_CYCLES = int(os.environ.get("USTAPLL_SETTLE_CYCLES", "55"))
SETTLE_MARGIN = 1.3
SETTLE_CYCLES_MAX = 80
# Start error magnitudes (ns) that the bench may choose from; the linear loop picks the one that locks soonest.
START_ERRORS_NS = (1.3, 1.6, 2.0, 2.5, 3.0, 3.5)
# Total pump current at the start's cptrim 8 (analog/bias.sp, tt), for the linear loop.
ICP_START = 40.33e-6
START_ERROR_NS = 1.3             # magnitude at the release (sign: start_error_sign); at least 1 ns is required
MIN_START_ERROR_NS = 1.0
MAX_EARLY_STEP = 4e-9           # the most that one reference cycle may be shortened by
LOCK_WINDOW_PS = 150.0
DRIFT_PS = 30.0
FREQ_TOL = 1e-3
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
KIT_CELLS = KIT / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
LEVELS = ["mmd.sp", "vco.sp", "pll_core.sp"]
# Clock-pin input capacitance of mmd plus phase_sel on ck, and of phase_sel on ckb (benches/div, tt), as the
# VCO scan's loads.
CK_LOAD_F = 30e-15
CKB_LOAD_F = 10e-15
# The ring node that the initial condition pulls low to start the ring (vco.sp instance xring of vco_ring).
RING_NODE = "xvco.xring.a0"
sys.path.insert(0, str(Path(__file__).resolve().parent))
import start  # noqa: E402  (register writes, d_cosim instance, initial state)
sys.path.insert(0, str(ROOT / "budget"))
import phase_step  # noqa: E402  (the linear loop after the start)


class BenchError(RuntimeError):
    """A simulation or measurement of the bench failed; the bench exits non-zero."""


def env(name: str) -> str:
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set: run this bench through signoff (make loop CORNER=tt)")
    return value


def run_ngspice(deck: Path, log: Path) -> str:
    """Run one ngspice deck in batch mode in its folder; fail on a non-zero exit or an error line.
    Its length is set by the deck's stop time (a count of cycles); signoff's bench time-out bounds the whole."""
    proc = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, stdin=subprocess.DEVNULL)
    log.write_text(proc.stdout)
    bad = [line for line in proc.stdout.splitlines()
           if re.search(r"(^|\s)(error|Error|ERROR)\b|doAnalyses|Timestep too small|simulation\(s\) aborted|"
                        r"failed to load|[Cc]annot open|[Cc]ould not find", line)
           and "Warning" not in line]
    if proc.returncode != 0 or bad:
        tail = "\n".join(bad[:5] or proc.stdout.splitlines()[-10:])
        raise BenchError(f"ngspice failed on {deck.name} (exit {proc.returncode}); see {log}:\n{tail}")
    return proc.stdout


def spiceinit(folder: Path) -> None:
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")


BEHAVIOURAL_DIR = Path(__file__).resolve().parent / "behavioural"
# mmd and phase_sel have no behavioural view: a second d_cosim instance beside the logic's crashes ngspice 45
# (docs/failures/loop-second-cosim-instance.md), and the logic must be co-simulated.
BLOCKS = ["bias", "vco", "clk_buf", "pfd", "cp_slice", "lpf", "vctrl_preset"]


def behavioural_blocks() -> list[str]:
    """Blocks kept behavioural for development (USTAPLL_BEHAVIOURAL=a,b); empty, as in signoff, for transistors."""
    names = [n for n in os.environ.get("USTAPLL_BEHAVIOURAL", "").replace(" ", "").split(",") if n]
    unknown = sorted(set(names) - set(BLOCKS))
    if unknown:
        raise BenchError(f"USTAPLL_BEHAVIOURAL names unknown blocks {unknown}; known: {BLOCKS}")
    return names


def common_includes(header: Path, netlist: Path, folder: Path) -> str:
    """The .include lines of a deck: models, the cells (less any behavioural ones, written to this run's folder),
    kit cells and the levels."""
    beh = behavioural_blocks()
    if beh:
        text = netlist.read_text()
        for name in beh:
            text = re.sub(rf"^\.subckt {name}\s.*?^\.ends[^\n]*\n", "", text, flags=re.S | re.M)
        netlist = folder / "cells-transistor-part.spice"
        netlist.write_text(text)
    lines = [f".include {header}", f".include {netlist}", f".include {KIT_CELLS}"]
    levels = [n for n in LEVELS if n[:-3] not in beh]
    lines += [f".include {ROOT / 'analog' / name}" for name in levels]
    lines += [f".include {BEHAVIOURAL_DIR / (name + '.sp')}" for name in beh]
    return "\n".join(lines)


def code_bits(value: int, width: int) -> list[int]:
    return [(value >> i) & 1 for i in range(width)]


# ---------------------------------------------------------------------------------------------------------------
# 2. The VCO at the corner
# ---------------------------------------------------------------------------------------------------------------

PRESET_CODES = (0b001, 0b010, 0b100)    # the ladder's three taps, one-hot


def vco_scan_deck(folder: Path, header: Path, netlist: Path, vdd: float, points: list[tuple[int, int]],
                  name: str) -> dict:
    """Frequency of ck (Hz) for each listed (band, preset code), one copy of the oscillator's surroundings a point
    in one deck: its own bias (en = 1, the start's cptrim), V2I and ring at the start's kvco, clk_buf into 100 fF,
    the divider's and phase selector's clock-pin capacitance on ck and ckb, and the filter held by the preset
    ladder at that code. Frequency from rising edges 5 to 20 (15 cycles) after start-up."""
    deck = folder / f"{name}.sp"
    codes = start.RESET
    lvl = {1: "hi", 0: "lo"}
    k = [lvl[b] for b in code_bits(codes["kvco"], 2)]
    c = [lvl[b] for b in code_bits(codes["cptrim"], 4)]
    beh = behavioural_blocks()
    body = [
        f"* ustapll loop bench, step 2: the VCO at the corner, (band, preset code) {points} "
        "(written by benches/loop/loop.py)",
        common_includes(header, netlist, folder),
        f"vcore vdd 0 {vdd}",
        f"vbench vddb 0 {vdd}",
        "* codes from DC levels through kit buffers, as the logic's outputs reach the blocks",
        f"vhi l_hi 0 {vdd}",
        "vlo l_lo 0 0",
        "xbhi l_hi 0 0 vddb vddb hi sky130_fd_sc_hd__buf_2",
        "xblo l_lo 0 0 vddb vddb lo sky130_fd_sc_hd__buf_2",
        ".subckt scan_env vdd hi lo band0 band1 band2 band3 preset0 preset1 preset2 ck",
        f"xbias vdd 0 hi {c[0]} {c[1]} {c[2]} {c[3]} ib_v2i ib_cp0 ib_cp1 ib_cp2 ib_cp3 bias",
        "* the pump slices' reference inputs (a diode-connected PMOS each) are left out: the pump lines are",
        "* mirrored apart from the V2I's and do not move its current",
        f"xvco vdd 0 vctrl ib_v2i {k[0]} {k[1]} band0 band1 band2 band3 ck ckb vco",
        "xbuf vdd 0 ckb clk_out clk_buf",
        "cload clk_out 0 100f",
        "* the divider's and the phase selector's clock pins as their measured input capacitance",
        f"c_in_ck ck 0 {CK_LOAD_F:.4g}", f"c_in_ckb ckb 0 {CKB_LOAD_F:.4g}",
        "xlpf 0 cp vctrl lpf",
        "xpre vdd 0 preset0 preset1 preset2 cp vctrl_preset",
        "c_w_ck ck 0 20f", "c_w_ckb ckb 0 15f",
        ".ends scan_env",
    ]
    ics = []
    tags = {}
    for band, code in points:
        tag = f"b{band}p{code}"
        tags[(band, code)] = tag
        bits = [lvl[b] for b in code_bits(band, 4)] + [lvl[b] for b in code_bits(code, 3)]
        # cp, n1 and vctrl start where the ladder holds them: the operating point, with the preset line on
        body.append(f"xs{tag} vdd hi lo {' '.join(bits)} ck{tag} scan_env")
        if "vco" not in beh:
            ics.append(f"v(xs{tag}.{RING_NODE})=0")
    body += [
        (".ic " + " ".join(ics)) if ics else "* no initial condition: the behavioural oscillator starts by itself",
        ".option method=trap",
        f".tran {MAX_STEP:.4g} 50n",
        ".control",
        "set num_threads=1",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "wrdata " + name + ".txt " + " ".join(f"v(ck{t}) v(xs{t}.vctrl)" for t in tags.values()),
        ".endc",
        ".end",
    ]
    deck.write_text("\n".join(body) + "\n")
    run_ngspice(deck, folder / f"{name}.log")
    data = wave.read_wrdata(folder / f"{name}.txt")
    freqs, vctrl = {}, {}
    for point, tag in tags.items():
        edges = wave.find_edges(data.time, data[f"v(ck{tag})"], vdd / 2, 0.1 * vdd, "rising")
        if len(edges) < 21:
            raise BenchError(f"the VCO at band {point[0]}, preset code {point[1]:03b} gave {len(edges)} rising "
                             "edges in 50 ns (21 needed)")
        freqs[point] = 15 / (edges[20] - edges[5])
        sel = (data.time >= edges[5]) & (data.time <= edges[20])
        vctrl[point] = float(np.mean(data[f"v(xs{tag}.vctrl)"][sel]))
    return freqs, vctrl


def vco_scan(folder: Path, header: Path, netlist: Path, vdd: float) -> tuple[dict, dict]:
    """The VCO's frequency (and the vctrl it ran at) at enough (band, preset code) points to pick the start: bands
    0 and 15 at the middle tap first, then the three bands around the one that a straight line between them puts
    at 930 MHz (the band current is linear in the code), each at the ladder's three taps, and the next band out if
    930 MHz lies beyond all of those. Fails if 930 MHz lies outside bands 0..15."""
    mid = 0b010
    freqs, vctrl = vco_scan_deck(folder, header, netlist, vdd, [(0, mid), (15, mid)], "vco_scan_ends")
    lo, hi = freqs[(0, mid)], freqs[(15, mid)]
    if not lo < F_TARGET < hi:
        raise BenchError(f"930 MHz is outside the bands at the middle preset voltage: band 0 {lo / 1e6:.1f} MHz, "
                         f"band 15 {hi / 1e6:.1f} MHz")
    guess = round(15 * (F_TARGET - lo) / (hi - lo))
    bands = sorted({min(15, max(0, guess + d)) for d in (-1, 0, 1)})
    near = [(b, code) for b in bands for code in PRESET_CODES if (b, code) not in freqs]
    f2, v2 = vco_scan_deck(folder, header, netlist, vdd, near, "vco_scan_near")
    freqs.update(f2)
    vctrl.update(v2)
    # 930 MHz below (above) every tap of the near bands: the band below (above) them, at its three taps, too
    nearf = [f2[p] for p in near]
    extra = None
    if min(nearf) > F_TARGET and bands[0] > 0:
        extra = bands[0] - 1
    elif max(nearf) < F_TARGET and bands[-1] < 15:
        extra = bands[-1] + 1
    if extra is not None:
        f3, v3 = vco_scan_deck(folder, header, netlist, vdd, [(extra, c) for c in PRESET_CODES], "vco_scan_next")
        freqs.update(f3)
        vctrl.update(v3)
    return freqs, vctrl


def pick_start(freqs: dict[tuple[int, int], float]) -> tuple[int, int]:
    """The (band, preset code) whose frequency is nearest 930 MHz; of two equally near, the lower band."""
    if not freqs:
        raise BenchError("no VCO point was measured")
    return min(sorted(freqs), key=lambda point: abs(freqs[point] - F_TARGET))


# ---------------------------------------------------------------------------------------------------------------
# 3. The operating point of the start
# ---------------------------------------------------------------------------------------------------------------

# Nodes that the loop deck starts at their operating point: the bias's, the V2I's and the pump slices' own nodes and
# the reference lines between them. The pump's reference gates take about 0.4 us to charge from a cold start
# (analog/bias.sp, Figures), which the transistor loop does not spend; cold start is the model's.
# Nodes inside devices (a resistor's own internal node) are taken too, and so is the V2I, whose reference mirror
# sits on ib_v2i; the ring's nodes are not (their operating point is not the oscillation's).
OP_NODE = re.compile(r"^(xcore\.(?:xbias|xcp[0-3]|xvco\.xv2i)\.[A-Za-z0-9_.]+|xcore\.ib_(?:v2i|cp[0-3]))$")


def operating_point(folder: Path, header: Path, netlist: Path, vdd: float, band: int, code: int) -> dict:
    """Node voltages at the start: the bias, the V2I's reference input, the four pump slices, the filter and the
    preset ladder at en = 1 with the start's band, kvco, cptrim and preset code, the pump idle (up and dn low). The
    instance and net names are pll_core's, under the loop deck's instance name xcore, so that they serve as its
    .ic; cp, the filter's node n1 and vctrl come out at the voltage that the ladder really holds."""
    name = "start_op"
    lvl = {1: "hi", 0: "lo"}
    bits = ([lvl[b] for b in code_bits(band, 4)] + [lvl[b] for b in code_bits(start.RESET["kvco"], 2)] +
            [lvl[b] for b in code_bits(start.RESET["cptrim"], 4)] + [lvl[b] for b in code_bits(code, 3)])
    body = [
        "* ustapll loop bench, step 3: the operating point of the start (written by benches/loop/loop.py)",
        common_includes(header, netlist, folder),
        f"vcore vdd 0 {vdd}",
        f"vhi hi 0 {vdd}",
        "vlo lo 0 0",
        ".subckt op_env vdd hi lo band0 band1 band2 band3 kvco0 kvco1 cptrim0 cptrim1 cptrim2 cptrim3 "
        "preset0 preset1 preset2",
        "xbias vdd 0 hi cptrim0 cptrim1 cptrim2 cptrim3 ib_v2i ib_cp0 ib_cp1 ib_cp2 ib_cp3 bias",
        "xvco vdd 0 vctrl ib_v2i kvco0 kvco1 band0 band1 band2 band3 ck ckb vco",
    ]
    body += [f"xcp{i} vdd 0 ib_cp{i} lo hi lo hi cp cp_slice" for i in range(4)]
    body += [
        "xlpf 0 cp vctrl lpf",
        "xpre vdd 0 preset0 preset1 preset2 cp vctrl_preset",
        ".ends op_env",
        f"xcore vdd hi lo {' '.join(bits)} op_env",
        ".control",
        "set num_threads=1",
        "op",
        f"print all > {name}.txt",
        ".endc",
        ".end",
    ]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(body) + "\n")
    run_ngspice(deck, folder / f"{name}.log")
    values = {}
    for line in (folder / f"{name}.txt").read_text().splitlines():
        parts = line.split("=")
        if len(parts) == 2 and (OP_NODE.match(parts[0].strip()) or parts[0].strip() in FILTER_NODES):
            values[parts[0].strip()] = float(parts[1])
    needed = ["xcore.ib_v2i"] + [f"xcore.ib_cp{i}" for i in range(4)] + list(FILTER_NODES)
    missing = [n for n in needed if n not in values]
    if missing:
        raise BenchError(f"the start's operating point lacks {missing}; see {folder / name}.log")
    return values


# The filter's nodes in the operating-point deck, and their names in the loop deck (vctrl is a pin of pll_core).
FILTER_NODES = {"xcore.cp": "xcore.cp", "xcore.xlpf.n1": "xcore.xlpf.n1", "xcore.vctrl": "vctrl"}


# ---------------------------------------------------------------------------------------------------------------
# 4. The loop deck
# ---------------------------------------------------------------------------------------------------------------

LOGIC_IN = ["clk_ref", "clk_div", "rst_n", "reg_we"] + [f"reg_addr{i}" for i in range(4)] + \
           [f"reg_wdata{i}" for i in range(8)]
LOGIC_OUT = [f"ratio{i}" for i in range(4)] + [f"sel{i}" for i in range(4)] + [f"band{i}" for i in range(4)] + \
            [f"kvco{i}" for i in range(2)] + [f"cptrim{i}" for i in range(4)] + [f"preset{i}" for i in range(3)] + \
            ["en", "lock", "lol", "cal_done", "cal_fail"]
TO_CORE = LOGIC_OUT[:-4]   # lock, lol, cal_done and cal_fail stay in the logic's domain


def pwl(points: list[tuple[float, float]]) -> str:
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def register_writes(band: int, code: int) -> list[tuple[int, int]]:
    """(address, data) pairs that set the start codes; each is written in its own reference cycle."""
    return start.writes(band=band, preset_code=code)


def step_parts(step: float) -> int:
    """Reference cycles over which the phase step is spread: a cycle must not be shorter than 6 ns (the source's
    high time is 5 ns), so a step earlier than -4 ns is taken in equal parts of at most 4 ns."""
    return max(1, math.ceil(-step / MAX_EARLY_STEP - 1e-9)) if step < 0 else 1


def reference_pwl(vdd: float, ref_delay: float, cycles: int, step: float, step_cycle: int) -> str:
    """The reference source: inverted 100 MHz with 100 ps edges, so that ref (after the kit inverter) rises at
    ref_delay + k T for k < step_cycle and at ref_delay + k T + step from cycle step_cycle + n - 1 on, where n is
    step_parts(step); in between the step is taken in n equal parts, one a cycle."""
    pts = [(0.0, vdd)]
    half, edge = T_REF / 2, 100e-12
    n = step_parts(step)
    for k in range(cycles + 1):
        shift = step * min(1.0, max(0.0, (k - step_cycle + 1) / n))
        t = ref_delay + k * T_REF + shift
        pts += [(t - edge / 2, vdd), (t + edge / 2, 0.0), (t + half - edge / 2, 0.0), (t + half + edge / 2, vdd)]
    return pwl(pts)


def loop_deck(folder: Path, header: Path, netlist: Path, lib: Path, vdd: float, band: int, code: int,
              ref_delay: float, cycles: int, op: dict, name: str, step: float = 0.0) -> Path:
    """Write the whole transistor loop deck. The reference rises at ref_delay + k T; from cycle STEP_CYCLE on
    (after the register writes, before the release, while the preset holds cp) it is shifted by step."""
    writes = register_writes(band, code)
    # reset: rst_n falls at time 0 in 2 ps (Verilator is two-state: an asynchronous reset needs an edge, and at
    # time 0 its registers hold zeros), so that en and the reset codes reach the core within about 50 ps; it stays
    # low through the first falling edge of clk_ref. Until then the core sees en = 0, as at the operating point.
    t_rst = ref_delay + 0.75 * T_REF
    # Register writes: values change at the reference's rising edges, so they are steady around the falling
    # edges on which the logic acts; write n is held during cycle n + 1.
    # reg_we is high over the consecutive write cycles; address and data change at the rising edges between.
    edge = 80e-12
    t_first = ref_delay + T_REF
    t_last = ref_delay + (len(writes) + 1) * T_REF
    we = [(0, 0), (t_first, 0), (t_first + edge, vdd), (t_last, vdd), (t_last + edge, 0)]
    addr = {i: [(0, 0)] for i in range(4)}
    data = {i: [(0, 0)] for i in range(8)}
    for n, (a, d) in enumerate(writes):
        t0 = ref_delay + (n + 1) * T_REF
        for bits, value, width in ((addr, a, 4), (data, d, 8)):
            for i in range(width):
                lvl = vdd if (value >> i) & 1 else 0
                bits[i] += [(t0, bits[i][-1][1]), (t0 + edge, lvl)]
    t_stop = ref_delay + (cycles + 0.6) * T_REF + step
    lines = [
        f"* ustapll loop bench: the whole loop as transistors at the corner, {name} (written by benches/loop/loop.py)",
        common_includes(header, netlist, folder),
        f"vcore vdd 0 {vdd}",
        "* the bench's own supply: the reference's kit inverter and the logic's kit buffers (not counted as power)",
        f"vbench vddb 0 {vdd}",
        "* reference: 100 MHz from a source through 50 Ohm, 100 ps edges, into a kit inverter; the source is",
        f"* inverted so that ref rises at {ref_delay:.4g} + k * 10 ns, shifted by {step:.4g} s from cycle {start.STEP_CYCLE}",
        f"vrefsrc refsrc 0 {reference_pwl(vdd, ref_delay, cycles + 1, step, start.STEP_CYCLE)}",
        "rrefsrc refsrc refin 50",
        "xrefinv refin 0 0 vddb vddb ref sky130_fd_sc_hd__inv_2",
        "* the logic's clock inputs: kit buffers (its input pins) and adc_bridge",
        "xbclkref ref 0 0 vddb vddb l_clk_ref sky130_fd_sc_hd__buf_1",
        "xbclkdiv lead 0 0 vddb vddb l_clk_div sky130_fd_sc_hd__buf_1",
        f"vrstn l_rst_n 0 {pwl([(0, vdd), (2e-12, 0), (t_rst, 0), (t_rst + edge, vdd)])}",
        f"vwe l_reg_we 0 {pwl(we)}",
    ]
    for i in range(4):
        lines.append(f"vaddr{i} l_reg_addr{i} 0 {pwl(addr[i])}")
    for i in range(8):
        lines.append(f"vdata{i} l_reg_wdata{i} 0 {pwl(data[i])}")
    lines += [
        f".model adc_logic adc_bridge(in_low={0.4 * vdd:.4g} in_high={0.6 * vdd:.4g} rise_delay=1e-12 fall_delay=1e-12)",
        f".model dac_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} input_load=1e-15 "
        "t_rise=10e-12 t_fall=10e-12)",
        "aadc [" + " ".join(f"l_{n}" for n in LOGIC_IN) + "] [" + " ".join(f"d_{n}" for n in LOGIC_IN) + "] adc_logic",
        start.cosim_instance(lib, [f"d_{n}" for n in LOGIC_IN], [f"d_{n}" for n in LOGIC_OUT]),
        "adac [" + " ".join(f"d_{n}" for n in TO_CORE) + "] [" + " ".join(f"l_{n}" for n in TO_CORE) + "] dac_logic",
        "* each logic output reaches the core through a kit buffer",
    ]
    for n in TO_CORE:
        lines.append(f"xb_{n} l_{n} 0 0 vddb vddb {n} sky130_fd_sc_hd__buf_2")
    ports = " ".join(["vdd", "0", "ref"] + TO_CORE[:4] + TO_CORE[4:8] + TO_CORE[8:12] + TO_CORE[12:14] +
                     TO_CORE[14:18] + TO_CORE[18:21] + ["en", "lead", "clk_out", "vctrl"])
    lines += [
        f"xcore {ports} pll_core",
        "cload clk_out 0 100f",
        "* start: cp and the filter at the preset voltage, as the preset switches hold them; the bias and the",
        "* pump slices at their operating point (step 3)",
        start.initial_conditions({FILTER_NODES.get(n, n): v for n, v in op.items()},
                                 "" if "vco" in behavioural_blocks() else "xcore." + RING_NODE),
        ".option method=trap",
        ".save v(ref) v(xcore.ch0) v(xcore.ch1) v(xcore.ch2) v(xcore.ch3) v(clk_out) v(vctrl) v(xcore.cp) "
        "v(lead) v(preset0) v(preset1) v(preset2) i(vcore) " + PFD_VECTORS,
        f".tran {MAX_STEP:.4g} {t_stop:.6g}",
        ".control",
        "set num_threads=1",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"wrdata {name}.txt v(ref) v(xcore.ch0) v(xcore.ch1) v(xcore.ch2) v(xcore.ch3) v(clk_out) v(vctrl) "
        "v(xcore.cp) v(lead) v(preset0) v(preset1) v(preset2) i(vcore) " + PFD_VECTORS,
        "rusage all",
        ".endc",
        ".end",
    ]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


CH = "v(xcore.ch0),v(xcore.ch1),v(xcore.ch2),v(xcore.ch3)"
PFD_VECTORS = " ".join(f"v(xcore.up{i}) v(xcore.dn{i})" for i in range(4))


def pfd_error_at(data, vdd: float, t_edge: float) -> float:
    """The four PFD slices' mean (UP width - DN width) at the reference edge t_edge: the error the pump acts on."""
    slices = []
    for i in range(4):
        up, dn = data[f"v(xcore.up{i})"], data[f"v(xcore.dn{i})"]
        slices.append(tuple(wave.find_edges(data.time, v, vdd / 2, 0.1 * vdd, kind)
                            for v, kind in ((up, "rising"), (up, "falling"), (dn, "rising"), (dn, "falling"))))
    return loopmeas.pfd_error(t_edge, slices, F_REF)


def release_time(data, vdd: float, code: int, after: float) -> float:
    """The release: the first falling edge, after time `after` (the restart), of the preset line of the start's
    one-hot code (that line rises at the code's write and falls when the logic releases the preset)."""
    line = f"v(preset{code.bit_length() - 1})"
    falls = wave.find_edges(data.time, data[line], vdd / 2, 0.1 * vdd, "falling")
    falls = falls[falls > after]
    if len(falls) == 0:
        raise BenchError(f"the preset was never released ({line} never fell after {after * 1e9:.1f} ns)")
    return float(falls[0])


def restart_time(ref_delay: float, writes: int) -> float:
    """The falling reference edge at which the last register write (the restart) shows at the logic's outputs:
    write n (from 0) is held during cycle n + 1 and its code reaches the outputs at the falling edge of cycle n + 2
    (loop deck, the preset code's line rises at ref_delay + 2.5 T)."""
    return ref_delay + (writes + 1.5) * T_REF


def probe(folder, header, netlist, lib, vdd, band, code, ref_delay, op, tag) -> tuple[float, float, float, float]:
    """Run the start of the loop and return (release time, the channels' phase error at the first reference edge
    after it or None where it is undefined, the VCO's mean frequency over the two reference cycles before the
    release, the PFDs' error at that edge)."""
    cycles = start.RELEASE_CYCLES + 1
    deck = loop_deck(folder, header, netlist, lib, vdd, band, code, ref_delay, cycles, op, tag)
    run_ngspice(deck, folder / f"{tag}.log")
    data = wave.read_wrdata(folder / f"{tag}.txt")
    t_rel = release_time(data, vdd, code, restart_time(ref_delay, len(register_writes(band, code))))
    t_ref = wave.find_edges(data.time, data["v(ref)"], vdd / 2, 0.1 * vdd, "rising")
    t_lead = wave.find_edges(data.time, data["v(lead)"], vdd / 2, 0.1 * vdd, "rising")
    t_ch = [wave.find_edges(data.time, data[c], vdd / 2, 0.1 * vdd, "rising") for c in CH.split(",")]
    t_out = wave.find_edges(data.time, data["v(clk_out)"], vdd / 2, 0.1 * vdd, "rising")
    f_rel = loopmeas.vco_frequency(t_out, t_rel - 2 * T_REF, t_rel)
    first = t_ref[t_ref >= t_rel]
    if first.size == 0:
        raise BenchError("the probe run ends before the first reference edge after the release")
    try:   # the channels' nearest-edge error, printed beside the PFDs'; near half a period it is undefined
        nearest = loopmeas.open_loop_phase(t_ref, t_lead, t_ch, t_rel, F_REF)
    except loopmeas.MeasError as error:
        print(f"note: probe: no nearest-edge phase error ({error})")
        nearest = None
    return t_rel, nearest, f_rel, pfd_error_at(data, vdd, float(first[0]))


def start_error_sign(f_release: float) -> float:
    """Sign of the start phase error (mean channel edge minus reference edge) that settles fastest. A VCO fast at
    the release needs vctrl lower, so the channels start early (error < 0): the pump's first pulses then lower
    vctrl, and the filter's integrating capacitor takes the charge that the frequency error needs. With the other
    sign the loop first drives vctrl the wrong way and settles through the filter's zero: `python3
    budget/phase_step.py --kvco-mhz-per-v 284.3 --icp-ua 40.33 --n 9.3 --df-mhz 0.9 --step-ns S` gives the lock
    criterion met 489 ns after the release for S = -1.3 and 1093 ns for S = +1.6 (linear model, tt)."""
    if not f_release > 0:
        raise BenchError(f"the VCO's frequency at the release is not a frequency: {f_release}")
    return -1.0 if f_release > F_TARGET else 1.0


def start_sign(pfd_probe: float, f_release: float) -> float:
    """Sign of the PFDs' error that the reference step aims at: the one that settles fastest (start_error_sign).
    The step is computed from the PFDs' own error, which a tri-state PFD keeps consistent with the order of the
    edges, so it may take that error through zero; it must only start within one period."""
    if not abs(pfd_probe) < T_REF:
        raise BenchError(f"the probe's PFD error {pfd_probe * 1e9:.3f} ns is not within one reference period")
    return start_error_sign(f_release)


def linear_lock_time(kvco: float, df: float, e0: float) -> float | None:
    """When the linear loop (budget/phase_step.py: analog/lpf.sp, ICP_START, the corner's Kvco) meets the lock
    criterion after a start error e0 (s) with the VCO df (Hz) above 930 MHz; None if not within 3 us."""
    t = np.linspace(0.0, 3e-6, 15001)
    e, ferr = phase_step.phase_error(t, phase_step.LPF, 30e-15, ICP_START, kvco, RATIO, F_REF, e0, df)
    return phase_step.first_lock(t, e, ferr, F_TARGET, T_REF)


def choose_start(sign: float, kvco: float, df: float) -> tuple[float, float | None]:
    """(start error in s, its linear lock time in s or None): of START_ERRORS_NS with the given sign, the smallest
    whose linear lock time is within 10 % of the soonest (a larger error moves the transistor loop further from
    the linear model for little gain)."""
    if sign not in (1.0, -1.0) or not kvco > 0:
        raise BenchError(f"bad start sign {sign} or Kvco {kvco}")
    times = []
    for mag in sorted(START_ERRORS_NS):
        t_lock = linear_lock_time(kvco, df, sign * mag * 1e-9)
        times.append((mag, t_lock if t_lock is not None else float("inf")))
    best = min(t for _, t in times)
    for mag, t_lock in times:
        if t_lock <= 1.1 * best:
            return sign * mag * 1e-9, (None if t_lock == float("inf") else t_lock)
    raise BenchError("no start error was chosen")


def settle_cycles(t_lock: float | None) -> int:
    """Reference cycles from the release to the hold (see SETTLE_CYCLES)."""
    if t_lock is None:
        return SETTLE_CYCLES_MAX
    return int(min(SETTLE_CYCLES_MAX, max(SETTLE_CYCLES, math.ceil(SETTLE_MARGIN * t_lock / T_REF))))


def start_kvco(freqs: dict[tuple[int, int], float], vctrl: dict[tuple[int, int], float], band: int) -> float:
    """Kvco (Hz/V) of the start band from the scan: its frequencies at the ladder's outer taps over the vctrl
    that each ran at."""
    lo, hi = (band, 0b001), (band, 0b100)
    if any(p not in freqs or p not in vctrl for p in (lo, hi)):
        raise BenchError(f"the scan lacks band {band} at the outer preset taps")
    dv = vctrl[hi] - vctrl[lo]
    if not dv > 0:
        raise BenchError(f"the outer taps gave no vctrl difference at band {band}: {dv:.4f} V")
    k = (freqs[hi] - freqs[lo]) / dv
    if not k > 0:
        raise BenchError(f"the VCO's frequency does not rise with vctrl at band {band}: {k / 1e6:.1f} MHz/V")
    return k


def main() -> int:
    header = Path(env("SIGNOFF_HEADER"))
    netlist = Path(env("SIGNOFF_NETLIST"))
    folder = Path(env("SIGNOFF_DIR"))
    corner = env("SIGNOFF_CORNER")
    vdd = float(env("SIGNOFF_VDD"))
    spiceinit(folder)

    # 1. the logic's co-simulation library, from the sources
    build = folder / "build"
    proc = subprocess.run(["make", "--no-print-directory", "-C", str(ROOT), "cosim", f"BUILD={build}"],
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "cosim.log").write_text(proc.stdout)
    if proc.returncode != 0:
        raise BenchError(f"building the logic's d_cosim library failed; see {folder / 'cosim.log'}")
    lib = start.cosim_library(build)
    if behavioural_blocks():
        print(f"note: development run, behavioural blocks: {','.join(behavioural_blocks())}")

    # 2. the VCO at the corner, and the start: the (band, preset tap) nearest 930 MHz
    freqs, vctrl = vco_scan(folder, header, netlist, vdd)
    for (b, code), f in sorted(freqs.items()):
        print(f"vco_band{b}_preset{code:03b}_mhz = {f / 1e6:.2f}")
    band, code = pick_start(freqs)
    print(f"start_band = {band}")
    print(f"start_preset_code = {code}")
    print(f"start_vco_mhz = {freqs[(band, code)] / 1e6:.2f}")

    # 3. the operating point of the start
    op = operating_point(folder, header, netlist, vdd, band, code)
    print(f"start_vctrl_v = {op['xcore.vctrl']:.4f}")
    print(f"start_ib_cp0_v = {op['xcore.ib_cp0']:.4f}")

    # 5. place the reference: a probe run of the start gives the phase error and the VCO's frequency at the
    # release; a phase step of the reference before the release then sets the start error.
    ref_delay = 2e-9
    t_rel, err, f_rel, pfd_probe = probe(folder, header, netlist, lib, vdd, band, code, ref_delay, op, "probe")
    if t_rel < ref_delay + (start.STEP_CYCLE + 1) * T_REF:
        raise BenchError(f"the preset was released at {t_rel * 1e9:.1f} ns, before the reference's phase step")
    kvco = start_kvco(freqs, vctrl, band)
    target, t_lock = choose_start(start_sign(pfd_probe, f_rel), kvco, f_rel - F_TARGET)
    step = pfd_probe - target          # the reference moves later by step: the PFDs' error falls by step
    if start.STEP_CYCLE + step_parts(step) > start.RELEASE_CYCLES - 3:
        raise BenchError(f"the reference step {step * 1e9:.3f} ns does not fit before the release")
    settle = settle_cycles(t_lock)
    print(f"start_kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"probe_vco_mhz_at_release = {f_rel / 1e6:.2f}")
    if err is not None:
        print(f"probe_phase_error_ps = {err * 1e12:.1f}")
    print(f"probe_pfd_error_ps = {pfd_probe * 1e12:.1f}")
    print(f"start_target_ps = {target * 1e12:.1f}")
    if t_lock is not None:
        print(f"linear_lock_ns = {t_lock * 1e9:.0f}")
    print(f"settle_cycles = {settle}")
    print(f"reference_step_ps = {step * 1e12:.1f}")

    # 6. the main run
    cycles = start.RELEASE_CYCLES + settle + HOLD_CYCLES
    deck = loop_deck(folder, header, netlist, lib, vdd, band, code, ref_delay, cycles, op, "loop", step=step)
    text = run_ngspice(deck, folder / "loop.log")
    m = re.search(r"Total analysis time \(seconds\) = (\S+)", text)
    if m:
        print(f"loop_sim_seconds = {float(m.group(1)):.1f}")
    data = wave.read_wrdata(folder / "loop.txt")
    t_rel = release_time(data, vdd, code, restart_time(ref_delay, len(register_writes(band, code))))
    result, failures = loopmeas.measure_file(
        folder / "loop.txt", f_ref=F_REF, ratio=RATIO, release=t_rel, ref="v(ref)", channels=CH.split(","),
        out="v(clk_out)", ivdd="i(vcore)", vdd=vdd, hold=HOLD_CYCLES, window=LOCK_WINDOW_PS * 1e-12,
        drift=DRIFT_PS * 1e-12, f_tol=FREQ_TOL)
    for failure in failures:
        print(f"note: {failure}")
    first = [t for t in wave.find_edges(data.time, data["v(ref)"], vdd / 2, 0.1 * vdd, "rising") if t >= t_rel]
    if not first:
        raise BenchError("the main run has no reference edge after the release")
    pfd_start = pfd_error_at(data, vdd, float(first[0]))
    print(f"start_pfd_error_ps = {pfd_start * 1e12:.1f}")
    # the start error that counts is the one the pump acts on (the PFDs'), and the channels' must agree with it
    start_ok = (abs(pfd_start) >= MIN_START_ERROR_NS * 1e-9 and
                abs(result["start_phase_error_ps"]) >= MIN_START_ERROR_NS * 1e3)
    locked = int(result["locked"] == 1 and start_ok and not failures)
    if not start_ok:
        print(f"note: the start phase error ({result['start_phase_error_ps']:.0f} ps from the channels, "
              f"{abs(pfd_start) * 1e12:.0f} ps from the PFDs) is below 1 ns, so this run does not show "
              "acquisition: locked = 0")
    print(f"locked = {locked}")
    # the figures that the specification takes at lock are printed only when the loop is locked; the others always
    at_lock = ("static_phase_error_ps", "static_phase_error_signed_ps", "ref_spur_dbc", "power_mw")
    for key in at_lock + ("start_phase_error_ps", "start_phase_error_signed_ps", "settle_ns", "vco_freq_mhz",
                          "phase_drift_ps", "cycles_measured"):
        if key in result:
            if key in at_lock and not locked:
                print(f"note: {key} is a figure at lock and the loop is not locked: hold-window value "
                      f"{result[key]:.6g}, not given as the figure")
                continue
            print(f"{key} = {result[key]:.6g}")
    try:
        import plot_lock
        plot_lock.plot(data, folder / "lock-transient.png", corner=corner, release=t_rel, f_ref=F_REF,
                       threshold=vdd / 2, channels=CH.split(","))
    except Exception as error:  # the plot is a by-product; its failure is reported, not hidden
        print(f"note: the lock-transient plot failed: {error}")
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, wave.WaveError, loopmeas.MeasError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
