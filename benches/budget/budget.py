#!/usr/bin/env python3
"""The jitter budget: ustapll's integrated jitter, 10 kHz to 50 MHz at N + alpha = 9.3 (alpha = 0.3, step 1/4),
an ESTIMATE from simulated sensitivities and device noise combined through the closed loop of the model's
parameters at one corner. ngspice has no periodic noise analysis and its devices are silent in a transient: every
figure here is an estimate, not a simulation of a noisy loop.

Run by signoff as a command bench (`signoff sim signoff/ustapll.toml budget --corner tt`, or `make budget
CORNER=tt`). It reads $SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR, $SIGNOFF_CORNER and $SIGNOFF_VDD, prints its
figures as `name = number`, and exits non-zero when a simulation, a measurement or a figure fails. At tt it also
writes phase-noise.png (the phase noise by source) in $SIGNOFF_DIR.

Steps (transistors, schematic, at the corner; one ngspice run at a time, one thread):
1. The loop's parameters as the model's measurement takes them (python/ustapll/measure.py's functions): the pump
   slices' currents and the preset ladder's taps (pump_dc.sp), the filter (lpf_ac.sp: C2 with the idle slices, the
   wire and the released preset switches on cp, C3 with the V2I's gate and wire), the PFD and pump slice's charge
   against offset with the loop's own edges and loads (pfd_tran.sp). The VCO (python/ustapll/curves.py): the bands
   at the middle tap (where band search holds vctrl), as many as bracket 930 MHz (startpoint.band_scan), the band
   that band search picks (the nearest 930 MHz there), its curve at the model's control voltages (CURVE_POINTS,
   measure.VCTRL_POINTS: 0.1 V steps over 0.6..1.2 V) and at the outer taps; the lock's control voltage and Kvco
   there on the model's own interpolant through that curve (linloop.lock_on_curve: pchip, the VCO's local slope at
   lock, as the model bench's kvco_end); the pump trim by the sequencer's rule (rtl/ustapll_seq.sv, TRIM) with
   the counts that the band's curve gives at the gain taps as calibration holds them (startpoint.held_tap: each
   tap less its measured hold resistance times the four slices' DN current at cptrim 8, the bound of DN on for the
   whole cycle), and the pump currents at that code. The counts are whole edges: within 2 edges of the expected
   difference the rule reaches the codes pump_trim_low..pump_trim_high (startpoint.trim_code_range), each a loop
   of its own (loop_bw_trim<C>_mhz; loop_bw_mhz is the expected code's). The closed loop: ONE
   linear loop, python/ustapll/linloop.py, built by linloop.from_values as the model bench builds it (i_pump the
   four slices at the trim and the lock's voltage), with pfd_gain the slices' small-signal gain at their operating
   offsets (linloop.pfd_gain_at_offsets: the derivative of the mean charge of the PFD tables at the lock's cp over
   the averaging's offsets at 9.3, from the model's equations, at the static point where that mean is zero; noise
   moves the channel edges together by far less than those offsets' spread) in place of the model bench's +-0.5 ns
   slope (pfd_gain_slope, printed beside); every transfer function below (H = closed_loop, 1 - H = error_loop) and
   loop_bw_mhz come from it, at N + alpha = 9.3 (a note gives the same loop at the model bench's 9 + 1/3).
2. The ring's impulse sensitivity: ONE transient of the VCO level (vco_v2i + vco_ring, the clock loads and clk_buf
   of the VCO bench; the V2I's reference from a DC sink of the bias's current at the corner, taken from an operating
   point of the bias; codes from DC sources) at the lock's band and control voltage, trap, 200 steps a cycle:
   N_KICK_RING small charge kicks (current pulses of KICK_Q_RING) into ring node a0 and N_KICK_RAIL (KICK_Q_RAIL)
   into the starved rail vring, each later one a little further into the cycle (by the period that the same deck
   without kicks shows over its cycles FIT_FROM..START_CYCLES, a short run before), so that together they spread
   over one period (checked: no gap above two steps); each kick's lasting shift of the ck edges, measured SETTLE
   cycles and more after it, from one least-squares fit of every edge (noisebudget.edge_shifts). Gamma = shift /
   charge (s/C) against the kick's phase after a0's rising crossing. The other five ring nodes take a0's function
   shifted by their measured delay from a0 (the ring's symmetry: the same stages and, by the dummies, the same
   loads; a2 and b2 drive the level restorer).
3. Device noise of the ring, the V2I and the bias: `.noise` (no KLU) at N_STATES frozen states spread over one
   period of the same transient (its node voltages before the first kick): the six ring nodes and vring held at
   the state's voltages through 1 ohm each, the bias as a circuit (en = 1, the trim code), vctrl held; for each held
   node the noise across its 1 ohm is the short-circuit noise current that each device injects there. The devices
   read (ring_devices, vco_keep): the V2I's, the bias's, and the ring's devices with a terminal on a held node (the
   ring inverters, the antiphase latch pairs, the dummy gate loads, the restorer's gated NMOS and PMOS). The ring's
   other devices, its output stage (the restorer's cross-coupled PMOS pair, the output latch's NAND2s, the middle
   and output inverters), and clk_buf are in the deck as the ring's loads and are not read: they reach a held node
   only back through the gate-drain capacitance of one stage or more, and what they add to the clock's edges does
   not accumulate. Read from the noise files of the clean-clone CI of commit 44c8b22 at tt and ss (where every
   term is finite) through this module's read_noise and vco_rate_psd, they made 1.9e-6 / 1.0e-5 / 2.9e-5 of the
   ring's S(dx/dt) at 0.1 / 1 / 10 MHz at tt, 2.4e-6 / 1.3e-5 / 3.7e-5 at ss. At ff, -40 C the kit's channel
   noise of the output inverters' 12 um NMOS (and of clk_buf's 9 um one) is negative when the device sits in deep
   triode with its output at the rail, which ngspice writes as nan (failure note "jitter budget at ff: ngspice's
   .noise gives a non-finite channel noise for the resized output stage"). A device below the ring that vco_ring
   does not hold, and a term of a read device that is not a finite number, fail. A device reaching a ring node
   and vring (a ring PMOS) injects the same current into both with opposite signs; its effective sensitivity is
   the ring node's Gamma less vring's. The noise of dx/dt at each offset follows
   noisebudget.cyclo_rate_psd (flicker through the cycle's mean of Gamma, white noise through its rms, the
   noise at the carrier standing for the harmonics); S_x = S(dx/dt) / (2 pi f)^2, and the loop takes 1 - H of it.
4. The pump: `.noise` of the bias (trim code) and four slices with UP and DN both steered to cp (the reset
   overlap), cp held at the lock's voltage through 1 ohm; the slices reach cp only while a pulse is on, a share
   D of the cycle (noisebudget.pump_share: each slice's UP and DN run to the four slices' shared reset, the reset
   delay after the last channel edge; the offsets from the averaging generator's flags):
   the noise above its level at 10 MHz scaled by D^2, that level by D (noisebudget.gated_psd). Referred to the
   PFD input by Kpd; the loop takes H of it.
   The filter: `.noise` of lpf with its released preset switches, cp through 10 Mohm to the lock's voltage, vctrl
   loaded by the V2I (bias and vco_v2i at the lock's codes, vring held); its noise at vctrl times Kvco / f0 is a
   frequency noise of the VCO, and the loop takes 1 - H of it.
   The reference's buffer (the kit inverter inv_2 that drives the four PFDs and 15 fF of wire): a transient of its
   rising edge (a 100 MHz pulse with 80 ps edges through 100 ohm, as the model's PFD deck) gives the slew rate and
   the charging current at vdd/2; `.noise` with its input low and its output held at vdd/2 gives the noise current
   that charges the output. Each edge moves by the charge that noise adds over the time to reach vdd/2 (t_w =
   (vdd/2) / slew) over the charging current: white noise S_w t_w / (2 I^2) a sample (white over 0..f_ref/2), the
   slow part (S - S_w) t_w^2 / I^2. The reference source itself is ideal.
5. The modulator's quantization noise after the four channels' averaging, COMPUTED FROM THE MODEL'S EQUATIONS
   (noisebudget.mash111 and dwa: rtl/ustapll_mash111.sv, rtl/ustapll_dwa.sv): the mean channel edge against the
   ideal edge over QN_CYCLES reference cycles at K = 37 with f/MOD = 200/1000 (alpha = 0.3 exactly, the registers'
   reset values: a periodic sequence, tones) and with 819/4093 (the model bench's prime modulus: noise); the larger
   of the two in the band is the budget's. The slices' mismatch shaped by the averaging generator, FROM THE MODEL'S
   EQUATIONS (noisebudget.mismatch_time_error: the PFD and pump slices' charge of model/pfd_rnm.sv and
   model/cp_slice_rnm.sv with one current a slice and direction, the four slices' shared reset of
   model/pfd_reset_rnm.sv, so the common-mode mismatch times the overlap after the last channel edge counts, the
   flags of the same sequence) with the slices' currents from the kit's mismatch models: MM_SETS sets of the bias
   and four slices in one DC deck (fixed seed, the header's MC_MM_SWITCH set to 1 in a copy), UP and DN currents
   into cp held at the lock's voltage; the worst set's contribution is the budget's. Both are time errors at the
   PFD input, through H.
6. The budget (noisebudget.combine), through the loop of every code that the trim reaches (budget_sources; the
   device noise of steps 3 and 4 is taken once, at the expected code: the code moves the pump's and the bias's
   pump-line currents, whose shares are below 0.1 %), jitter_trim<C>_ps each; the figures below are those of the
   code with the largest jitter (jitter_trim), since calibration may leave the loop at any of them: jitter_ps over
   10 kHz..50 MHz; period_jitter_ps and cc_jitter_ps from the
   output's time-deviation PSD weighted by |1 - z^-1|^2 and |1 - z^-1|^4 (z at the output's period) from 10 kHz to
   ten times the carrier (the sampled sources to f_ref / 2); share_<source>_pct of each source in the band's
   variance, sources ring, v2i, bias (the VCO's), pump (the slices and the bias's pump lines), filter (R1, R3 and
   the released preset switches), refbuf, quant, mismatch.
Resistors (python/ustapll/resnoise.py): every resistor element below the instances of each .noise deck (the leaf
netlists' kit resistors expanded through the kit's own subcircuits in the corner's header, and any R line) is
listed; every one that the deck's budget counts must show a finite, non-zero noise in each of the deck's noise
files, and every kit resistor instance and R line of every leaf cell that the decks simulate must be counted by
one deck (resistor_summary; the bench fails otherwise and writes resistor-noise.txt in $SIGNOFF_DIR, one row an
element). ngspice leaves a resistor noiseless when its value depends on a voltage or a current (it becomes a
behavioural source): in the kit that is the body of res_xhigh_po (r = rbody times its voltage and substrate
terms); its two heads and every element of res_high_po are constant model resistors and noisy. For each such
body the deck carries a NOISE-ONLY COPY (resnoise.twins): a subcircuit generated from the kit's own subcircuit
text (its parameters, .param and .model lines, the body's own expression with v(...) and i(...) set to 0), so the
value is the kit's zero-bias body resistance from the corner's sheet resistance and width terms and its
temperature model at the deck's temperature, never a typed number; a resistor of that value on its own node held
at 0 V by a 0 V source, whose short-circuit noise current 4kT/R a current-controlled current source (gain 1)
injects across the body's two nodes. A copy rather than an analytic term: .noise then carries the body's current
through the same circuit to the same held node, at every frozen state, as every other device, with no separate
transfer function; it does not load the circuit (no DC current, an ideal current source across the body). The
zero-bias value leaves out the body's voltage terms: for a filter resistor with no DC current they are nil, and
its substrate term is about 0.04 % at 0.8 V. Known answer (tests/test_resnoise.py): 4kT/R of a 1.09 MOhm
res_xhigh_po_0p69 body within 2 % at tt and ss. jitter_resistors_<source>_fs and jitter_resistors_fs: the
resistors' noise alone through the same paths (an extra figure, not a share).
Figures (tt, schematic; the bench budget in the clean-clone CI of commit 321a5f9, 2938 s beside the other benches):
the trim's counts 43.1 edges between the gain windows (held taps 0.7434 / 1.0418 V), codes 8..10 reached, 9
expected; the PFD gain at the slices' offsets 1.0469 (the +-0.5 ns slope's 1.0703); jitter_trim8 / 9 / 10_ps
11.4143 / 11.0393 / 10.7039 at loop_bw_trim 1.7214 / 1.8393 / 1.9570 MHz; jitter_ps 11.4143 at code 8 (the row's
10 ps missed), period_jitter_ps 0.8261, cc_jitter_ps 1.1395; band 7, lock 0.7938 V, Kvco 206.34 MHz/V, loop_bw_mhz
1.8393 (code 9), loop_peaking_db 0.851, phase margin 64.80 deg; shares ring / v2i / bias / pump / filter / refbuf /
quant / mismatch 52.246 / 46.767 / 0.051 / 0.059 / 0.380 / 0.000 / 0.497 / 0.000 %. 26 resistor instances of the
simulated leaf cells, each with its noise counted (8 twin rows for res_xhigh_po bodies); the resistors alone
2.364 ps (v2i 2.256, filter 0.703, bias 0.042, pump 0.018 ps). Earlier budgets (the figures of their own runs, in
docs/failures/budget-vco-bias-noise.md) are not this code's.
Why each deck is as long as it is (every deck is this bench's own, simulated at its corner): the pump and taps (DC)
and the filter (AC 10 kHz..10 MHz) as the model bench takes them; the PFD in one deck (pfd_tran.sp's header: two
counted reference cycles an offset after one settling cycle); the band scan's points and the lock band's curve as the
vco bench's points (benches/vco/vco_bench.py's header), the curve sized by the band's own point of the scan instead
of a scout; isf_period, START_CYCLES + 2 = 32 cycles, the period from the edges after FIT_FROM = 22 (the ring's rail
settled); isf_tran, START_CYCLES = 30 cycles before the first kick, N_KICK_RING = 36 kicks into a0 SPACING_RING = 6
cycles apart (each kick's shift read from SETTLE_RING = 2 cycles after it on, over the cycles before the next) and
N_KICK_RAIL = 8 into vring SPACING_RAIL = 20 apart (the rail recovers slowly: SETTLE_RAIL = 14), 408 cycles in all at
STEPS_PER_CYCLE = 200; the .noise decks over 1 kHz..10 GHz at 5 points a decade (the band and ten times the carrier,
for the period and cycle-to-cycle jitter), at N_STATES = 24 frozen states of one cycle; the reference buffer's edge
14 ns at 4 ps a step; the mismatch sets at DC. CPU at tt (`/usr/bin/time -v signoff sim signoff/ustapll.toml budget
--corner tt`, user + system, schematic, the machine shared with other work, which moves such counts by up to a
fifth): 688 s with the PFD in three decks, Sparse and every vector saved in them, kit buffers on the VCO decks' code
pins and a scout before the curve; 497 s with the cuts above. The figures of the two runs: jitter_ps 11.4143 /
11.4090, kvco_mhz_per_v 206.34 / 206.48, loop_bw_mhz 1.8393 / 1.8404, pfd_gain 1.0469 / 1.0467, lock_vctrl_v 0.7938
in both (the curve's points run with other windows and without the code buffers: each frequency moves within its
run's scatter, and the local slope at lock with them); the figures paragraph above is of the code before these cuts
and was not rerun. The VCO decks' points then halted once they hold the edges that their measurement reads
(python/ustapll/curves.py: a deck's first point runs whole): at tt (the same command on the code before and after,
2026-12-22, one after the other on the shared machine, where the one unchanged transient, isf_tran, took 141.6 and
159.6 s) the three VCO decks wrote 14912 time points against 17909 and took 58.4 s of ngspice CPU against 89.5 s;
the bench 582 s against 576 s in all (the other decks as before but for the machine's load: PFD 229 / 227 s,
isf_tran 160 / 142 s, vco_noise 38 / 29 s), every printed figure the same in every digit.
Not in the budget: the PFD's, the divider's and the phase selector's own device noise (the channels are retimed by
the VCO clock), the noise of the ring's output stage (the level restorer's cross-coupled pair, the output latch,
the middle and output inverters) and of clk_buf (not accumulated; step 3 gives their size at tt and ss), the bias's
correlation between its VCO and pump lines, the reference source's own noise.
"""
from __future__ import annotations

import math
import os
import re
from dataclasses import replace
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
import numpy as np

from ustapll import benchenv
from ustapll import curves  # the VCO's frequency at (band, kvco, vctrl) points
from ustapll import linloop
from ustapll import measure  # the model's parameter measurement: its block decks and functions
from ustapll import noisebudget as nb
from ustapll import resnoise
from ustapll import startpoint  # the loop bench's band pick and lock voltage
from ustapll import wave
from ustapll.benchenv import BenchError

F_REF = 100e6
K_INT, FRAC, MOD = 37, 200, 1000         # N + alpha = 9.3 at step 1/4 (the registers' reset values)
QN_PRIME = (37, 819, 4093)               # the model bench's prime modulus at alpha within 3e-5 of 0.3
N_ALPHA = (K_INT + FRAC / MOD) / 4
F_TARGET = startpoint.F_TARGET           # 930 MHz
KVCO_CODE = startpoint.KVCO              # the reset gain code
# the lock band's curve: the model's control voltages (python/ustapll/measure.py), through the model's interpolant
CURVE_POINTS = measure.VCTRL_POINTS
# the impulse-sensitivity transient
STEPS_PER_CYCLE = 200
N_KICK_RING, SPACING_RING, SETTLE_RING, KICK_Q_RING = 36, 6, 2, 0.5e-15
N_KICK_RAIL, SPACING_RAIL, SETTLE_RAIL, KICK_Q_RAIL = 8, 20, 14, 1.0e-15
START_CYCLES = 30                        # cycles before the first kick: the ring starts and its rail settles
FIT_FROM = 22                            # the edge fit and the frozen states start after this many cycles
KICK_RISE, KICK_FLAT = 5e-12, 10e-12     # trapezoid current pulse: rise, flat top, fall (charge = amp (rise+flat))
RESIDUAL_MAX = 0.2e-12                   # the edge fit's rms residual allowed
N_STATES = 24
RING = ("a0", "a1", "a2", "b0", "b1", "b2")
HELD = RING + ("vring",)
R_HOLD = 1.0
NOISE_SWEEP = "dec 5 1e3 1e10 1"          # the trailing 1: per-device contributions
# the budget
BAND = (10e3, 50e6)
QN_CYCLES = 1 << 17
# reference cycles of the averaging's pattern over which the PFD gain at the slices' offsets is taken (the pattern
# of f/MOD = 200/1000 repeats every 5 cycles, the DWA's every 4: 8192 cycles hold whole periods of both)
PFD_OFFSET_CYCLES = 8192
MM_SETS = 4
PUMP_FLOOR_F = 10e6                      # the pump's white level is read here
REF_FLOOR_F = 1e9                        # the reference buffer's white level is read here
RES_SUMMARY_F = 1e6                      # the resistor summary's densities are read here
GRID = np.logspace(3, 10, 7 * 40 + 1)
CLOCK_LOADS = [f"c_in_ck ck 0 {curves.CK_LOAD}", f"c_w_ck ck 0 {curves.CK_WIRE}",
               f"c_in_ckb ckb 0 {curves.CKB_LOAD}", f"c_w_ckb ckb 0 {curves.CKB_WIRE}",
               "xbuf vddb 0 ckb clk_out clk_buf", f"c_out clk_out 0 {curves.CLK_OUT_LOAD}"]


def env(name: str) -> str:
    return benchenv.env(name, "make budget CORNER=tt")


def bits(value: int, width: int) -> list[int]:
    return [(value >> i) & 1 for i in range(width)]


# ---------------------------------------------------------------------------------------------------------------
# ngspice
# ---------------------------------------------------------------------------------------------------------------

class Decks:
    """The bench's own decks in one folder: includes, one ngspice run at a time, the log checked."""

    def __init__(self, folder: Path, header: Path, netlist: Path, vdd: float):
        self.folder, self.header, self.netlist, self.vdd = Path(folder), Path(header), Path(netlist), vdd
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
        self.seconds: dict[str, float] = {}
        kit = measure.kit_cells()
        txt = kit.read_text()
        i = txt.find(".subckt sky130_fd_sc_hd__inv_2 ")
        if i < 0:
            raise BenchError(f"no sky130_fd_sc_hd__inv_2 in {kit}")
        j = txt.index(".ends", i)
        self.kit_inv = self.folder / "kit_inv_2.spice"
        self.kit_inv.write_text("* copied from the kit's sky130_fd_sc_hd.spice by benches/budget/budget.py\n"
                                + txt[i:j] + ".ends\n")
        # the resistors of the decks: the leaf netlists' subcircuits (and the kit inverter), vco.sp above them, and
        # the kit resistors of the corner's header (resnoise.kit_library)
        try:
            leaves = resnoise.subckts(self.netlist.read_text())
            leaves.update(resnoise.subckts(self.kit_inv.read_text()))
            self.leaf_cells = set(leaves)
            self.library = dict(leaves)
            self.library.update(resnoise.subckts((ROOT / "analog" / "vco.sp").read_text()))
            self.library.update(resnoise.kit_library(self.header))
        except (OSError, resnoise.ResNoiseError) as e:
            raise BenchError(f"the decks' resistors: {e}") from None
        self.resistors: dict = {}      # deck -> [resnoise.Element]
        self.alias: dict = {}          # deck -> {twin element path: behavioural element path}
        self.counted: dict = {}        # deck -> keep(owner) of the deck's budget
        self.found: dict = {}          # deck -> {element path: [S at RES_SUMMARY_F in each noise file]}
        self.cells: dict = {}          # deck -> the leaf cells it simulates
        self.res_devices: set = set()  # the devices (owners) of read_noise that are resistors

    def resistor_twins(self, deck: str, lines: list[str], keep) -> list[str]:
        """The deck's resistor elements (every R line below its instances, through the kit's models) and the
        lines of a noise-only twin for each behavioural one (resnoise.twins); keep(owner) names the resistors the
        deck's budget counts."""
        top = [ln for ln in lines if ln[:1].lower() == "x"]
        try:
            els = resnoise.resistors(top, self.library, self.leaf_cells)
            extra, alias = resnoise.twins(els, self.library)
            self.cells[deck] = resnoise.leaf_cells_in(top, self.library, self.leaf_cells)
        except resnoise.ResNoiseError as e:
            raise BenchError(f"{deck}: {e}") from None
        self.resistors[deck], self.alias[deck], self.counted[deck] = els, alias, keep
        self.found.setdefault(deck, {})
        return ["* noise-only twins of the resistors that ngspice makes behavioural (python/ustapll/resnoise.py)"] \
            + extra

    def noise(self, deck: str, path: Path, keep) -> tuple[np.ndarray, dict]:
        """read_noise of one of the deck's noise files, its resistors through the deck's twins; every resistor
        element that the deck counts must be there with a finite, non-zero noise."""
        owners = {e.path: e.owner for e in self.resistors.get(deck, [])}
        elements: dict = {}
        f, dev = read_noise(path, keep, self.alias.get(deck, {}), owners, elements)
        bad = resnoise.coverage(self.resistors.get(deck, []), {k: v[1] for k, v in elements.items()}, keep)
        if bad:
            raise BenchError(f"{path.name}: resistors without noise in the budget: " + "; ".join(bad))
        self.res_devices.update(owners.get(el, el) for el in elements)
        for el, (kind, s) in elements.items():
            self.found[deck].setdefault(el, [kind, []])[1].append(float(nb.interp_loglog([RES_SUMMARY_F], f, s)[0]))
        return f, dev

    def includes(self, header: Path | None = None) -> list[str]:
        return [f".include {(header or self.header).resolve()}", f".include {self.netlist.resolve()}",
                f".include {self.kit_inv.resolve()}", f".include {ROOT / 'analog' / 'vco.sp'}"]

    def run(self, name: str, lines: list[str]) -> str:
        deck = self.folder / f"{name}.sp"
        deck.write_text("\n".join(lines) + "\n")
        t0 = time.monotonic()
        proc = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, stdin=subprocess.DEVNULL)
        self.seconds[name] = time.monotonic() - t0
        (self.folder / f"{name}.log").write_text(proc.stdout)
        bad = [ln for ln in proc.stdout.splitlines()
               if re.search(r"(^|\s)(error|Error|ERROR)\b|doAnalyses|Timestep too small|simulation\(s\) aborted|"
                            r"failed to load|[Cc]annot open|[Cc]ould not find|no such (vector|device)|"
                            r"unknown subckt|singular matrix", ln) and "Warning" not in ln]
        if proc.returncode != 0 or bad or "BUDGET DONE" not in proc.stdout:
            tail = "\n".join(bad[:5] or proc.stdout.splitlines()[-10:])
            raise BenchError(f"ngspice failed on {deck} (exit {proc.returncode}); see its log:\n{tail}")
        return proc.stdout


CONTROL_HEAD = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=10"]
CONTROL_TAIL = ["echo BUDGET DONE", "quit", ".endc", ".end"]


def code_sources(vdd: float, band: int, cptrim: int) -> list[str]:
    out = []
    for i, b in enumerate(bits(band, 4)):
        out.append(f"vband{i} band{i} 0 {vdd * b:g}")
    for i, b in enumerate(bits(KVCO_CODE, 2)):
        out.append(f"vkvco{i} kvco{i} 0 {vdd * b:g}")
    for i, b in enumerate(bits(cptrim, 4)):
        out.append(f"vcptrim{i} cptrim{i} 0 {vdd * b:g}")
    out.append(f"ven en 0 {vdd:g}")
    return out


# ---------------------------------------------------------------------------------------------------------------
# noise files
# ---------------------------------------------------------------------------------------------------------------

_MOS = re.compile(r"^onoise\.m\.(.+)\.m(sky130\w+)$")


def read_noise(path: Path, keep, alias: dict | None = None, owners: dict | None = None,
               elements: dict | None = None) -> tuple[np.ndarray, dict]:
    """(f, {device: S}) from a wrdata file of a noise1 plot: each device's total output noise density squared
    (V^2/Hz; across 1 ohm, A^2/Hz), MOSFETs (onoise.m.PATH.mMODEL, device PATH) and every resistor element
    (onoise_r.PATH, resnoise.resistor_vector; a twin xtw<k>.rtw_* through alias to the behavioural element it
    stands for), a resistor's device being its owner (owners: {element path: the netlist's instance of the kit
    resistor}, else the element itself); keep(device) picks the devices. elements, when given, receives {element
    path: (kind, S)} of the picked resistor elements. Raises BenchError on a missing, short or garbled file, or
    a picked device's total or one of its generators that is not a finite number (ngspice writes a negative
    density as nan: at ff, -40 C the kit's channel noise of the output inverters' NMOS and of clk_buf's, which the
    VCO deck does not pick, in the frozen states where they sit in deep triode)."""
    alias, owners = alias or {}, owners or {}
    try:
        lines = [ln for ln in Path(path).read_text().split("\n") if ln.strip()]
    except OSError as e:
        raise BenchError(f"noise file {path}: {e}") from None
    if len(lines) < 3:
        raise BenchError(f"noise file {path} holds no data")
    names = lines[0].split()
    try:
        data = np.array([[float(x) for x in ln.split()] for ln in lines[1:]])
    except ValueError as e:
        raise BenchError(f"noise file {path}: {e}") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise BenchError(f"noise file {path}: rows do not match the {len(names)} names")
    f = data[:, 0]
    if not (np.isfinite(f).all() and np.all(f > 0) and np.all(np.diff(f) > 0)):
        raise BenchError(f"noise file {path}: the frequencies are not positive, finite and rising")
    out: dict = {}
    totals = []
    for i, n in enumerate(names):
        m = _MOS.match(n)
        r = None if m else resnoise.resistor_vector(n, alias)
        if m:
            dev = m.group(1)
        elif r:
            dev = owners.get(r[0], r[0])
        else:
            continue
        if keep(dev):
            totals.append(n)
            out[dev] = out.get(dev, 0.0) + data[:, i] ** 2
            if r and elements is not None:
                prev = elements.get(r[0])
                elements[r[0]] = (r[1], data[:, i] ** 2 + (prev[1] if prev else 0.0))
    # a picked device's total and each of its generators (NAME.id, NAME.1overf, NAME_thermal, ...) must be finite
    picked = tuple(totals)
    for i, n in enumerate(names):
        if n.startswith(picked) and not np.isfinite(data[:, i]).all():
            raise BenchError(f"noise file {path}: {n} is not a finite number at every frequency")
    if not out:
        raise BenchError(f"noise file {path}: no device of the block found")
    return f, out


def ring_devices(library: dict) -> tuple[set, set]:
    """(counted, loads): vco_ring's device instances split by whether one of their terminals is a held node (a ring
    node or vring). The counted ones inject their noise into the held nodes directly (the ring inverters, the
    antiphase latch pairs, the dummy gate loads, the restorer's gated NMOS and PMOS); the loads are the output stage
    (the restorer's cross-coupled PMOS pair, the output latch's NAND2s, the middle and output inverters), which
    reach the held nodes only back through the gate-drain capacitances of one stage or more and are not counted
    (see the module text). Raises BenchError when vco_ring is missing or an instance line has no terminal."""
    ring = library.get("vco_ring")
    if ring is None:
        raise BenchError("the netlist has no vco_ring: the budget cannot tell the ring's devices")
    counted, loads = set(), set()
    for ln in ring.lines:
        if ln[:1].lower() != "x":
            continue
        try:
            pos, _ = resnoise.split_assignments(resnoise.tokens(ln.lower()))
        except resnoise.ResNoiseError as e:
            raise BenchError(f"vco_ring: {e}") from None
        if len(pos) < 3:
            raise BenchError(f"vco_ring: an instance without terminals: {ln!r}")
        (counted if set(pos[1:-1]) & set(HELD) else loads).add(pos[0].lower())
    if not counted:
        raise BenchError("vco_ring: no device has a terminal on a held node")
    return counted, loads


def vco_keep(counted: set, loads: set):
    """keep(device) of the VCO deck: the V2I's and the bias's devices, and the ring's counted devices
    (ring_devices); the ring's loads and the bench's own cells (clk_buf, the pump lines' loads) are not picked. A
    device below the ring that is neither counted nor a load raises BenchError (no device leaves silently)."""
    def keep(d: str) -> bool:
        if d.startswith(("xvco.xv2i.", "xbias.")):
            return True
        if d.startswith("xvco.xring."):
            inst = d.split(".")[2]
            if inst in counted:
                return True
            if inst in loads:
                return False
            raise BenchError(f"device {d} is not an instance of vco_ring")
        return d.startswith("xvco.")
    return keep


def block_of(device: str) -> str:
    for prefix, name in (("xvco.xring.", "ring"), ("xvco.xv2i.", "v2i"), ("xbias.", "bias")):
        if device.startswith(prefix):
            return name
    raise BenchError(f"device {device} belongs to no VCO block")


# ---------------------------------------------------------------------------------------------------------------
# 1. the loop's parameters
# ---------------------------------------------------------------------------------------------------------------

def band_scan(header: Path, netlist: Path, folder: Path, vdd: float, v_mid: float) -> dict:
    """The bands' frequencies at the middle tap, as many as it takes to bracket 930 MHz (startpoint.band_scan, the
    loop bench's rule: COARSE_BANDS first, then the nearest band's neighbours)."""
    def measure_bands(bands, tag):
        res = curves.vco_points(header, netlist, folder, vdd, [(b, KVCO_CODE, v_mid) for b in bands], tag,
                                cptrim=measure.CPTRIM_LOOP)
        return {b: res[(b, KVCO_CODE, v_mid)]["f_hz"] for b in bands}

    return startpoint.band_scan(measure_bands, F_TARGET)


def loop_parameters(run: measure.Runner, header: Path, netlist: Path, folder: Path, vdd: float) -> dict:
    """The loop's parameters as the model bench takes them (section 1 of the module text); "loop" is the
    linloop.LoopParams that every transfer function of the budget comes from."""
    p8 = measure.measure_pump_preset(run, [measure.CPTRIM_LOOP])
    lpf = measure.measure_lpf(run)
    pfd = measure.measure_pfd(run)
    taps = (p8["preset_v_c1"], p8["preset_v_c2"], p8["preset_v_c4"])
    at_mid = band_scan(header, netlist, folder / "vco", vdd, taps[1])
    band = startpoint.pick_band(at_mid, F_TARGET)
    # the gain taps as the sequencer counts on them: held through the hold's resistance while the four slices'
    # DN current (cptrim 8, the reset code during GAIN) pulls the node
    held = tuple(round(startpoint.held_tap(taps[i], p8[f"preset_r_hold_ohm_c{c}"],
                                           linloop.N_SLICES * linloop.pump_slice_at(p8, measure.CPTRIM_LOOP,
                                                                                    taps[i])[1]), 6)
                 for i, c in ((0, 1), (2, 4)))
    pts = sorted(set(CURVE_POINTS) | set(held))
    # the curve's windows sized by the band's own frequency at the middle tap, which the band scan has just
    # measured in the same deck form: no scout point of its own
    scale = at_mid[band] / curves.f_guess(band, KVCO_CODE, taps[1])
    curve = curves.vco_points(header, netlist, folder / "vco", vdd, [(band, KVCO_CODE, v) for v in pts],
                              "curve", cptrim=measure.CPTRIM_LOOP, scale=scale)
    fc = {v: curve[(band, KVCO_CODE, v)]["f_hz"] for v in pts}
    f_curve = [fc[v] for v in CURVE_POINTS]
    startpoint.vctrl_at(CURVE_POINTS, f_curve, F_TARGET)      # its checks: rising over the window, 930 MHz on it
    try:
        vlock, kvco = linloop.lock_on_curve(CURVE_POINTS, f_curve, N_ALPHA * F_REF)
    except linloop.LoopError as e:
        raise BenchError(f"the lock on band {band}: {e}") from None
    code = startpoint.trim_code(fc[held[0]], fc[held[1]], N_ALPHA, F_REF)
    code_lo, code_hi, counts = startpoint.trim_code_range(fc[held[0]], fc[held[1]], N_ALPHA, F_REF)
    values = dict(p8, f_ref_hz=F_REF)
    extra = sorted(set(range(code_lo, code_hi + 1)) - {measure.CPTRIM_LOOP})
    if extra:
        values.update(measure.measure_pump_preset(run, extra))
    values.update(pfd)
    values.update(lpf)
    # the slices' operating offsets at lock (the averaging's pattern from the model's equations, at the lock's
    # frequency), whose small-signal PFD gain the loop takes (linloop.pfd_gain_at_offsets)
    t_lock = 1.0 / (N_ALPHA * F_REF)
    e_q, flags = nb.averaged_time_error(K_INT, FRAC, MOD, PFD_OFFSET_CYCLES, t_lock)
    offsets = nb.slice_offsets(e_q, flags, t_lock)
    try:
        loop = linloop.from_values(values, n_div=N_ALPHA, kvco_hz_per_v=kvco, cptrim=code, v_cp=vlock,
                                   pfd_offsets_s=offsets)
        g_off, s_static = linloop.pfd_gain_at_offsets(values, offsets, vlock)
    except linloop.LoopError as e:
        raise BenchError(f"the loop's parameters: {e}") from None
    up, dn = linloop.pump_slice_at(values, code, vlock)
    return {"values": values, "taps": taps, "held": held, "at_mid": at_mid, "band": band, "curve": fc,
            "vlock": vlock, "kvco": kvco, "code": code, "code_range": (code_lo, code_hi), "counts": counts,
            "i_slice": 0.5 * (up + dn), "i_up": up, "i_dn": dn, "loop": loop, "pfd_offsets": offsets,
            "pfd_gain_slope": linloop.pfd_gain(values), "pfd_static_s": s_static,
            "kpd": loop.i_pump_a * loop.pfd_gain * F_REF}


# ---------------------------------------------------------------------------------------------------------------
# 2. the impulse sensitivity
# ---------------------------------------------------------------------------------------------------------------

def bias_current(decks: Decks, vdd: float, band: int, code: int, vlock: float) -> float:
    """The bias's ib_v2i sink current into the V2I at the lock's codes (an operating point)."""
    lines = ["* budget: the bias's V2I reference at the lock's codes (written by benches/budget/budget.py)"]
    lines += decks.includes() + [f"vdd vdd 0 {vdd:g}"] + code_sources(vdd, band, code)
    lines += [f"vvc vctrl 0 {vlock:.6f}",
              "xbias vdd 0 en cptrim0 cptrim1 cptrim2 cptrim3 ibb cp0 cp1 cp2 cp3 bias",
              "vib ib_v2i ibb 0",
              f"vpump vddp 0 {vdd:g}"]
    lines += [f"xpd{c} cp{c} cp{c} vddp vddp sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58"
              for c in range(4)]
    lines += ["vfbyp fbyp 0 0", "xvco vdd 0 vctrl ib_v2i kvco0 kvco1 band0 band1 band2 band3 fbyp ck ckb vco",
              f".ic v(xvco.xring.a0)=0 v(xvco.xring.b0)={vdd:g}"]
    lines += CONTROL_HEAD + ["op", "print i(vib)"] + CONTROL_TAIL
    log = decks.run("ib_v2i_op", lines)
    m = re.search(r"^i\(vib\)\s*=\s*([-+0-9.eE]+)", log, re.M)
    if not m:
        raise BenchError("ib_v2i_op: no current printed")
    i = float(m.group(1))
    if not 1e-6 < i < 100e-6:
        raise BenchError(f"ib_v2i_op: the bias's V2I current {i:g} A is implausible")
    return i


def kick_pwl(times, q: float) -> str:
    amp = q / (KICK_RISE + KICK_FLAT)
    pts = [(0.0, 0.0)]
    for t in times:
        pts += [(t, 0.0), (t + KICK_RISE, amp), (t + KICK_RISE + KICK_FLAT, amp), (t + 2 * KICK_RISE + KICK_FLAT, 0.0)]
    return " ".join(f"{a:.6e} {b:.6e}" for a, b in pts)


def isf_deck(decks: Decks, vdd: float, band: int, vlock: float, ib: float) -> list[str]:
    """The VCO level with the clock loads of the VCO bench, codes and vctrl from DC sources, the V2I's reference
    from a DC sink of the bias's current; trap (KLU: a transient only)."""
    lines = decks.includes() + [".option method=trap klu", f"vdd vdd 0 {vdd:g}", f"vbuf vddb 0 {vdd:g}"]
    lines += [ln for ln in code_sources(vdd, band, 8) if not ln.startswith(("vcptrim", "ven"))]
    lines += [f"vvc vctrl 0 {vlock:.6f}", f"ibv ib_v2i 0 {ib:.6e}",
              "vfbyp fbyp 0 0", "xvco vdd 0 vctrl ib_v2i kvco0 kvco1 band0 band1 band2 band3 fbyp ck ckb vco"] + CLOCK_LOADS
    lines += [f".ic v(xvco.xring.a0)=0 v(xvco.xring.b0)={vdd:g}"]
    return lines


def isf_period(decks: Decks, vdd: float, band: int, vlock: float, ib: float) -> float:
    """The period of the kick deck without kicks (edges FIT_FROM .. START_CYCLES), so that the kicks' times can
    walk through the cycle by a known step."""
    t = 1.0 / F_TARGET
    step = t / STEPS_PER_CYCLE
    lines = ["* budget: the kick deck's period without kicks (benches/budget/budget.py)"]
    lines += isf_deck(decks, vdd, band, vlock, ib) + [".save v(ck)"] + CONTROL_HEAD
    lines += [f"tran {step:.5e} {(START_CYCLES + 2) * t:.5e} 0 {step:.5e}", "wrdata isf_period.txt v(ck)"]
    lines += CONTROL_TAIL
    decks.run("isf_period", lines)
    w = wave.read_wrdata(decks.folder / "isf_period.txt")
    e = curves.edges(w.time, w["v(ck)"], vdd / 2, 0.1 * vdd, "rising")
    e = e[e > FIT_FROM * t]
    if e.size < 4:
        raise BenchError(f"isf_period: {e.size} ck edges after cycle {FIT_FROM}")
    return float((e[-1] - e[0]) / (e.size - 1))


def coverage_gap(phases) -> float:
    """The largest gap (share of the cycle) between the sorted phases, around the circle."""
    p = np.sort(np.mod(np.asarray(phases, dtype=float), 1.0))
    return float(np.max(np.diff(np.concatenate((p, [p[0] + 1.0])))))


def isf_run(decks: Decks, vdd: float, band: int, vlock: float, ib: float, t: float) -> dict:
    t_ring = [START_CYCLES * t + k * SPACING_RING * t + k * t / N_KICK_RING for k in range(N_KICK_RING)]
    t0 = t_ring[-1] + SPACING_RING * t
    t_rail = [t0 + k * SPACING_RAIL * t + k * t / N_KICK_RAIL for k in range(N_KICK_RAIL)]
    t_stop = t_rail[-1] + SPACING_RAIL * t
    step = t / STEPS_PER_CYCLE
    lines = ["* budget: the ring's impulse sensitivity, charge kicks into a0 and vring (benches/budget/budget.py)"]
    lines += isf_deck(decks, vdd, band, vlock, ib)
    lines += [f"ika 0 xvco.xring.a0 pwl({kick_pwl(t_ring, KICK_Q_RING)})",
              f"ikv 0 xvco.vring pwl({kick_pwl(t_rail, KICK_Q_RAIL)})",
              ".save v(ck) " + " ".join(f"v(xvco.xring.{n})" for n in RING) + " v(xvco.vring)"]
    lines += CONTROL_HEAD
    lines += [f"tran {step:.5e} {t_stop:.5e} 0 {step:.5e}",
              "wrdata isf.txt v(ck) " + " ".join(f"v(xvco.xring.{n})" for n in RING) + " v(xvco.vring)"]
    lines += CONTROL_TAIL
    decks.run("isf_tran", lines)
    w = wave.read_wrdata(decks.folder / "isf.txt")
    tt = w.time
    if np.diff(tt).max() > 1.001 * step:
        raise BenchError(f"isf_tran: a time step of {np.diff(tt).max():g} s is longer than a {STEPS_PER_CYCLE}th "
                         "of the cycle")
    ck_edges = curves.edges(tt, w["v(ck)"], vdd / 2, 0.1 * vdd, "rising")
    centre = KICK_RISE + 0.5 * KICK_FLAT
    kicks = [x + centre for x in t_ring] + [x + centre for x in t_rail]
    settle = [SETTLE_RING] * N_KICK_RING + [SETTLE_RAIL] * N_KICK_RAIL
    shifts, period, resid = nb.edge_shifts(ck_edges, kicks, settle, FIT_FROM * t)
    if resid > RESIDUAL_MAX:
        raise BenchError(f"isf_tran: the edge fit's rms residual {resid * 1e12:.3f} ps exceeds "
                         f"{RESIDUAL_MAX * 1e12:.2f} ps")
    # a0's rising crossings at its mid level: the phase reference; each node's delay from a0
    clean = (tt > FIT_FROM * t) & (tt < t_ring[0])
    mids, rises = {}, {}
    for n in RING:
        v = w[f"v(xvco.xring.{n})"]
        mids[n] = 0.5 * (v[clean].min() + v[clean].max())
        rises[n] = curves.edges(tt, v, mids[n], 0.1 * (v[clean].max() - v[clean].min()), "rising")
    ra = rises["a0"]
    phases = []
    for k in kicks:
        before = ra[ra < k]
        if before.size == 0:
            raise BenchError("isf_tran: a kick before a0's first rising edge")
        phases.append(((k - before[-1]) / period) % 1.0)
    phases = np.array(phases)
    for what, ph, n_k in (("a0", phases[:N_KICK_RING], N_KICK_RING), ("vring", phases[N_KICK_RING:], N_KICK_RAIL)):
        if coverage_gap(ph) > 2.0 / n_k:
            raise BenchError(f"isf_tran: the kicks into {what} leave {coverage_gap(ph):.3f} of the cycle between "
                             "two of them (they must spread over the period)")
    ref = ra[(ra > FIT_FROM * t) & (ra < t_ring[0] - 1.5 * t)]
    if ref.size < 3:
        raise BenchError("isf_tran: too few clean cycles before the first kick")
    delay = {}
    for n in RING:
        d = []
        for r0 in ref:
            later = rises[n][rises[n] >= r0 - 1e-15]
            if later.size == 0:
                raise BenchError(f"isf_tran: node {n} has no rising edge after a0's")
            d.append(((later[0] - r0) / period) % 1.0)
        ang = np.angle(np.mean(np.exp(2j * np.pi * np.array(d))))
        delay[n] = float((ang / (2 * np.pi)) % 1.0)
    # the frozen states: one clean cycle from a0's rising crossing
    t_s = ref[-1] + period * np.arange(N_STATES) / N_STATES
    states = [{n: float(np.interp(ts, tt, w[f"v(xvco.xring.{n})"])) for n in RING} for ts in t_s]
    for s, ts in zip(states, t_s):
        s["vring"] = float(np.interp(ts, tt, w["v(xvco.vring)"]))
    gam_ring = shifts[:N_KICK_RING] / KICK_Q_RING
    gam_rail = shifts[N_KICK_RING:] / KICK_Q_RAIL
    return {"period": period, "resid": resid, "ph_ring": phases[:N_KICK_RING], "g_ring": gam_ring,
            "ph_rail": phases[N_KICK_RING:], "g_rail": gam_rail, "delay": delay, "states": states,
            "vring_mean": float(np.mean(w["v(xvco.vring)"][clean]))}


def gamma(isf: dict, node: str, phase) -> np.ndarray:
    """Gamma (s/C) of a held node at the cycle's phase (0 = a0's rising crossing)."""
    if node == "vring":
        return nb.periodic_interp(isf["ph_rail"], isf["g_rail"], phase)
    return nb.periodic_interp(isf["ph_ring"], isf["g_ring"], np.asarray(phase) - isf["delay"][node])


# ---------------------------------------------------------------------------------------------------------------
# 3. the VCO's device noise at frozen states
# ---------------------------------------------------------------------------------------------------------------

def node_path(n: str) -> str:
    return "xvco.vring" if n == "vring" else f"xvco.xring.{n}"


def vco_noise(decks: Decks, vdd: float, band: int, code: int, vlock: float, isf: dict):
    states = isf["states"]
    lines = ["* budget: the VCO's device noise at frozen states of its cycle (benches/budget/budget.py); no KLU"]
    lines += decks.includes() + [f"vdd vdd 0 {vdd:g}", f"vbuf vddb 0 {vdd:g}"] + code_sources(vdd, band, code)
    lines += [f"vvc vctrl 0 dc {vlock:.6f} ac 1",
              "xbias vdd 0 en cptrim0 cptrim1 cptrim2 cptrim3 ib_v2i cp0 cp1 cp2 cp3 bias", f"vpump vddp 0 {vdd:g}"]
    lines += [f"xpd{c} cp{c} cp{c} vddp vddp sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58"
              for c in range(4)]
    lines += ["vfbyp fbyp 0 0", "xvco vdd 0 vctrl ib_v2i kvco0 kvco1 band0 band1 band2 band3 fbyp ck ckb vco"] + CLOCK_LOADS
    for n in HELD:
        lines += [f"vh_{n} hs_{n} 0 dc {states[0][n]:.6f}", f"rh_{n} hs_{n} {node_path(n)} {R_HOLD:g}"]
    keep = vco_keep(*ring_devices(decks.library))
    lines += decks.resistor_twins("vco_noise", lines, keep)
    lines += CONTROL_HEAD
    for s, st in enumerate(states):
        lines += [f"alter vh_{n} dc = {st[n]:.6f}" for n in HELD]
        for n in HELD:
            lines += [f"noise v({node_path(n)},hs_{n}) vvc {NOISE_SWEEP}", "setplot noise1",
                      f"wrdata vco_noise_{s}_{n}.txt all", "destroy all"]
    lines += CONTROL_TAIL
    decks.run("vco_noise", lines)
    spectra = {}
    f = None
    for s in range(N_STATES):
        for n in HELD:
            fs, dev = decks.noise("vco_noise", decks.folder / f"vco_noise_{s}_{n}.txt", keep)
            if f is None:
                f = fs
            elif fs.shape != f.shape or np.any(np.abs(fs / f - 1) > 1e-9):
                raise BenchError("vco_noise: the noise files have different frequencies")
            spectra[(s, n)] = dev
    devices = sorted(spectra[(0, "vring")])
    for key, dev in spectra.items():
        if sorted(dev) != devices:
            raise BenchError(f"vco_noise: state {key} lists other devices")
    return f, devices, spectra


def vco_rate_psd(f, devices, spectra, isf: dict, f0: float) -> dict:
    """{block: S(dx/dt)(f)} of the VCO's devices (noisebudget.cyclo_rate_psd, see the module text)."""
    phase = np.arange(N_STATES) / N_STATES
    g = {n: gamma(isf, n, phase) for n in HELD}
    i_hf = int(np.argmin(np.abs(np.log(f / f0))))
    out: dict = {}
    for d in devices:
        a = np.zeros((N_STATES, f.size))
        for s in range(N_STATES):
            sd = {n: spectra[(s, n)][d] for n in HELD}
            tot = {n: float(sd[n].sum()) for n in HELD}
            ring = max(RING, key=lambda n: tot[n])
            if tot[ring] > 1e-3 * max(tot.values()):
                # the device injects into ring node `ring` what it takes out of the others (vring, a gate node)
                a[s] = np.sqrt(sd[ring]) * g[ring][s]
                for n in HELD:
                    if n != ring:
                        a[s] -= np.sqrt(sd[n]) * g[n][s]
            else:
                a[s] = np.sqrt(sd["vring"]) * g["vring"][s]
        rate = nb.cyclo_rate_psd(a, a[:, i_hf])
        b = block_of(d)
        out[b] = out.get(b, 0.0) + rate
    return out


# ---------------------------------------------------------------------------------------------------------------
# 4. pump, filter, reference buffer
# ---------------------------------------------------------------------------------------------------------------

def pump_noise(decks: Decks, vdd: float, code: int, vlock: float):
    lines = ["* budget: the pump's noise with UP and DN on cp (benches/budget/budget.py); no KLU"]
    lines += decks.includes() + [f"vdd vdd 0 {vdd:g}"]
    lines += [ln for ln in code_sources(vdd, 0, code) if ln.startswith(("vcptrim", "ven"))]
    lines += [f"vup up 0 {vdd:g}", "vupb upb 0 0", f"vdn dn 0 {vdd:g}", "vdnb dnb 0 0",
              "xbias vdd 0 en cptrim0 cptrim1 cptrim2 cptrim3 ib_v2i ib0 ib1 ib2 ib3 bias",
              "xv2id ib_v2i ib_v2i vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58"]
    lines += [f"xcp{i} vdd 0 ib{i} up upb dn dnb cp cp_slice" for i in range(4)]
    lines += [f"vh hs 0 dc {vlock:.6f} ac 1", f"rh hs cp {R_HOLD:g}"]
    keep = lambda d: d.startswith(("xcp", "xbias."))  # noqa: E731
    lines += decks.resistor_twins("pump_noise", lines, keep)
    lines += CONTROL_HEAD + [f"noise v(cp,hs) vh {NOISE_SWEEP}", "setplot noise1", "wrdata pump_noise.txt all"]
    lines += CONTROL_TAIL
    decks.run("pump_noise", lines)
    f, dev = decks.noise("pump_noise", decks.folder / "pump_noise.txt", keep)
    return f, sum(dev.values()), sum((v for k, v in dev.items() if k in decks.res_devices), np.zeros_like(f))


def filter_noise(decks: Decks, vdd: float, band: int, code: int, vlock: float, vring: float):
    lines = ["* budget: the loop filter's noise at vctrl, cp undriven (benches/budget/budget.py); no KLU"]
    lines += decks.includes() + [f"vdd vdd 0 {vdd:g}"] + code_sources(vdd, band, code)
    lines += [f"vcps cps 0 dc {vlock:.6f} ac 1", "rcp cps cp 10e6", "xlpf 0 cp vctrl lpf",
              "vlo lo 0 0", "xpre vdd 0 lo lo lo cp vctrl_preset",
              "xbias vdd 0 en cptrim0 cptrim1 cptrim2 cptrim3 ib_v2i cp0 cp1 cp2 cp3 bias",
              f"vpump vddp 0 {vdd:g}",
              "vfbyp fbyp 0 0", "xv2i vdd 0 vctrl ib_v2i kvco0 kvco1 band0 band1 band2 band3 fbyp vring vco_v2i",
              f"vring vring 0 {vring:.6f}"]
    lines += [f"xpd{c} cp{c} cp{c} vddp vddp sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58"
              for c in range(4)]
    keep = lambda d: d.startswith(("xlpf.", "xpre."))  # noqa: E731
    lines += decks.resistor_twins("filter_noise", lines, keep)
    lines += CONTROL_HEAD + ["op", "print v(vctrl)", f"noise v(vctrl) vcps {NOISE_SWEEP}", "setplot noise1",
                             "wrdata filter_noise.txt all"] + CONTROL_TAIL
    log = decks.run("filter_noise", lines)
    m = re.search(r"^v\(vctrl\)\s*=\s*([-+0-9.eE]+)", log, re.M)
    if not m or abs(float(m.group(1)) - vlock) > 0.02:
        raise BenchError(f"filter_noise: vctrl does not sit at the lock's {vlock:.4f} V")
    f, dev = decks.noise("filter_noise", decks.folder / "filter_noise.txt", keep)
    return f, sum(dev.values()), sum((v for k, v in dev.items() if k in decks.res_devices), np.zeros_like(f))


def refbuf(decks: Decks, vdd: float) -> dict:
    """The reference buffer's rising edge (slew, charging current at vdd/2) and its output noise current there."""
    lines = ["* budget: the reference's kit inverter, its edge and its noise (benches/budget/budget.py); no KLU"]
    lines += decks.includes() + [f"vdd vdd 0 {vdd:g}", "vlo lo 0 0"]
    # copy A: the transient, into the four PFDs' reference pins; copy B: input low, output held at vdd/2 (the
    # state at the crossing: the held output needs no load)
    lines += [f"vinv vinv 0 {vdd:g}", f"vrs rsrc 0 pulse({vdd:g} 0 3n 80p 80p 4.92n 10n)", "rrs rsrc rin 100",
              "xrefa rin 0 0 vinv vinv refa sky130_fd_sc_hd__inv_2", "c_w_refa refa 0 15f"]
    lines += [f"xpa{i} vdd 0 refa lo ua{i} uba{i} da{i} dba{i} rdya{i} rna rsta pfd" for i in range(4)]
    lines += ["xpra vdd 0 rdya0 rdya1 rdya2 rdya3 rna rsta pfd_reset"]
    lines += [f"vinb vinb 0 {vdd:g}", "vinlow rinb 0 dc 0 ac 1",
              "xrefb rinb 0 0 vinb vinb refb sky130_fd_sc_hd__inv_2", "c_w_refb refb 0 15f",
              f"vhb hsb 0 {vdd / 2:g}", f"rhb hsb refb {R_HOLD:g}"]
    keep = lambda d: d.startswith("xrefb.")  # noqa: E731
    lines += decks.resistor_twins("refbuf", lines, keep)
    lines += CONTROL_HEAD + ["tran 4p 14n 0 4p", "wrdata refbuf_tran.txt v(refa) i(vinv)", "destroy all",
                             f"noise v(refb,hsb) vinlow {NOISE_SWEEP}", "setplot noise1",
                             "wrdata refbuf_noise.txt all"] + CONTROL_TAIL
    decks.run("refbuf", lines)
    w = wave.read_wrdata(decks.folder / "refbuf_tran.txt")
    t, v, i = w.time, w["v(refa)"], w["i(vinv)"]
    r = curves.edges(t, v, vdd / 2, 0.1 * vdd, "rising")
    r = r[r > 10e-9]
    if r.size < 1:
        raise BenchError("refbuf: no rising edge of the buffer's output after 10 ns")
    tc = float(r[0])
    dv = np.gradient(v, t)
    slew = float(np.interp(tc, t, dv))
    icharge = abs(float(np.interp(tc, t, i)))
    if not (slew > 0 and icharge > 0):
        raise BenchError(f"refbuf: slew {slew:g} V/s or charging current {icharge:g} A not positive")
    f, dev = decks.noise("refbuf", decks.folder / "refbuf_noise.txt", keep)
    return {"slew": slew, "i": icharge, "t_w": 0.5 * vdd / slew, "f": f, "s": sum(dev.values())}


def mismatch_currents(decks: Decks, vdd: float, code: int, vlock: float) -> tuple[np.ndarray, np.ndarray]:
    """UP and DN currents of MM_SETS x 4 slices, each set with its own bias, kit mismatch models on."""
    text = decks.header.read_text()
    if not re.search(r"^\.param\s+MC_MM_SWITCH\s*=\s*[01]\s*$", text, re.M):
        raise BenchError(f"the header {decks.header} sets no MC_MM_SWITCH")
    hdr = decks.folder / "header_mismatch.spice"
    hdr.write_text("* the corner's header with the kit's mismatch models on (benches/budget/budget.py)\n"
                   + re.sub(r"^\.param\s+MC_MM_SWITCH\s*=\s*[01]\s*$", ".param MC_MM_SWITCH=1", text, flags=re.M))
    lines = ["* budget: slice currents with the kit's mismatch models (benches/budget/budget.py)"]
    lines += decks.includes(hdr) + [f"vdd vdd 0 {vdd:g}"]
    lines += [ln for ln in code_sources(vdd, 0, code) if ln.startswith(("vcptrim", "ven"))]
    lines += [f"vup up 0 {vdd:g}", "vupb upb 0 0", "vdn dn 0 0", f"vdnb dnb 0 {vdd:g}", "vv2i v2i 0 0.7"]
    for s in range(MM_SETS):
        lines.append(f"xb{s} vdd 0 en cptrim0 cptrim1 cptrim2 cptrim3 v2i ib{s}_0 ib{s}_1 ib{s}_2 ib{s}_3 bias")
        for i in range(4):
            lines += [f"xc{s}_{i} vdd 0 ib{s}_{i} up upb dn dnb o{s}_{i} cp_slice", f"vo{s}_{i} o{s}_{i} 0 {vlock:.6f}"]
    names = [f"i(vo{s}_{i})" for s in range(MM_SETS) for i in range(4)]
    lines += CONTROL_HEAD + ["op", "echo MM UP", "print " + " ".join(names),
                             "alter vup dc=0", f"alter vupb dc={vdd:g}", f"alter vdn dc={vdd:g}", "alter vdnb dc=0",
                             "op", "echo MM DN", "print " + " ".join(names)] + CONTROL_TAIL
    log = decks.run("mismatch_dc", lines)
    out = {}
    for tag in ("UP", "DN"):
        part = log.split(f"MM {tag}", 1)[1] if f"MM {tag}" in log else ""
        got = []
        for nm in names:
            m = re.search(r"^" + re.escape(nm) + r"\s*=\s*([-+0-9.eE]+)", part, re.M)
            if not m:
                raise BenchError(f"mismatch_dc: no {nm} in the {tag} state")
            got.append(float(m.group(1)))
        out[tag] = np.array(got).reshape(MM_SETS, 4)
    i_up = out["UP"]       # sourced into the held node: positive through its source
    i_dn = -out["DN"]
    if not (np.all(i_up > 0) and np.all(i_dn > 0)):
        raise BenchError(f"mismatch_dc: UP {i_up.ravel()} / DN {i_dn.ravel()} A not all sourced / sunk")
    return i_up, i_dn


# ---------------------------------------------------------------------------------------------------------------
# 5., 6. the budget
# ---------------------------------------------------------------------------------------------------------------

def sampled_source(name: str, f, s_in, loop: linloop.LoopParams) -> nb.Source:
    f = np.asarray(f, dtype=float)
    return nb.Source(name, f, np.asarray(s_in) * np.abs(linloop.closed_loop(loop, f)) ** 2, sampled=True)


# The plot's bins for the sampled sources (quant, mismatch, refbuf): their spectra are sequences' PSDs, the
# averaged quantization and the mismatch of a periodic pattern (f/MOD = 200/1000) lines at multiples of 20 MHz and
# the bins' leakage; each is drawn as its power in bins of a twentieth of a decade over the bin's width, over the
# band where the budget counts it (BAND: the jitter from BAND[0] to BAND[1] = f_ref / 2, the period and
# cycle-to-cycle jitter of a sampled source to the end of its grid, f_ref / 2 as well).
PLOT_BINS_PER_DECADE = 20


def band_average(f, s_x, band=BAND, per_decade: int = PLOT_BINS_PER_DECADE) -> tuple[np.ndarray, np.ndarray]:
    """(edges, density) of a spectrum averaged over log-spaced bins across `band` (clipped to the spectrum's grid):
    each bin's integral (noisebudget.integrate) over its width, so that the bins' density times their widths adds
    up to the integral over the band. Fails on a garbled spectrum or a band that misses the grid."""
    f, s_x = nb.spectrum("band average", f, s_x)
    lo, hi = max(band[0], f[0]), min(band[1], f[-1])
    if not lo < hi:
        raise BenchError(f"band average: the grid {f[0]:g}..{f[-1]:g} Hz misses {band[0]:g}..{band[1]:g} Hz")
    n = max(1, int(math.ceil(per_decade * math.log10(hi / lo) - 1e-9)))
    edges = np.geomspace(lo, hi, n + 1)
    dens = np.array([nb.integrate(f, s_x, a, b, cover=False) / (b - a) for a, b in zip(edges[:-1], edges[1:])])
    return edges, dens


def plot(path: Path, sources: list[nb.Source], f0: float, corner: str, title_extra: str,
         run_label: str | None = None) -> None:
    """The phase noise by source at the output: the continuous sources as computed on their grids, the sampled
    ones (quant, mismatch, refbuf) as band_average over the band where they are counted; the total is the sum of
    what is drawn. The run label (ustapll.runlabel) under the axes, the bench's under signoff at `corner` when not
    given."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from ustapll import runlabel
    if run_label is None:
        run_label = runlabel.label(runlabel.bench("signoff/ustapll.toml", "budget", "benches/budget/budget.py"),
                                   corner, "schematic, phase_sel extracted in the PFD deck; quant and mismatch "
                                   "from the model's equations")
    fig, ax = plt.subplots(figsize=(8, 5.6))
    ax.axvspan(BAND[0], BAND[1], color="0.93", zorder=0)
    ax.text(math.sqrt(BAND[0] * BAND[1]), -43, f"integration band {BAND[0] / 1e3:g} kHz..{BAND[1] / 1e6:g} MHz",
            ha="center", va="top", fontsize=8, color="0.3")
    total = np.zeros_like(GRID)
    for s in sources:
        if s.sampled:
            edges, dens = band_average(s.f, s.s_x)
            i = np.searchsorted(edges, GRID, side="right") - 1
            inside = (i >= 0) & (i < dens.size)
            total[inside] += dens[i[inside]]
            with np.errstate(divide="ignore"):
                ax.stairs(nb.phase_noise_dbc(f0, dens), edges, lw=1.0, baseline=None,
                          label=f"{s.name} (1/{PLOT_BINS_PER_DECADE} decade bins)")
        else:
            total += nb.interp_loglog(GRID, s.f, s.s_x)
            with np.errstate(divide="ignore"):
                ax.semilogx(s.f, nb.phase_noise_dbc(f0, s.s_x), lw=1.0, label=s.name)
    with np.errstate(divide="ignore"):
        ax.semilogx(GRID, nb.phase_noise_dbc(f0, total), "k", lw=2.0, label="total (of the curves drawn)")
    ax.set_xscale("log")
    ax.set_xlim(1e3, 1e9)
    ax.set_ylim(-200, -40)
    ax.set_xlabel("offset frequency (Hz)")
    ax.set_ylabel("L(f) at the output (dBc/Hz)")
    ax.set_title(f"ustapll phase noise by source, {corner}, N + alpha = {N_ALPHA:g} (estimate: .noise and impulse "
                 f"sensitivity)\n{title_extra}", fontsize=9)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, ncol=3, loc="lower left")
    text = runlabel.wrap(run_label, 130)
    fig.text(0.01, 0.005, text, fontsize=6.5, ha="left", va="bottom")
    fig.tight_layout(rect=(0, 0.022 * (text.count("\n") + 1) + 0.005, 1, 1))
    fig.savefig(path, dpi=110)
    plt.close(fig)


def resistor_summary(decks: Decks, path: Path, corner: str) -> tuple[int, int]:
    """Every kit resistor instance and R line of the leaf cells that the noise decks simulate must have its noise
    in the budget (resnoise.missing_instances: each element of its kit model, a behavioural one through its twin);
    writes the summary (one row a counted resistor element of a deck, its largest density at RES_SUMMARY_F over
    the deck's noise files). Returns (resistor instances, twins)."""
    cells = sorted(set().union(*decks.cells.values()))
    try:
        instances = resnoise.netlist_resistor_instances(decks.library, cells)
    except resnoise.ResNoiseError as e:
        raise BenchError(f"resistor summary: {e}") from None
    rows = []
    for deck, els in decks.resistors.items():
        found = decks.found.get(deck, {})
        for e in els:
            if decks.counted[deck](e.owner) and e.path in found:
                kind, vals = found[e.path]
                rows.append((deck, e.cell, e.instance, e.path, kind, max(vals)))
    resnoise.write_summary(path, rows, [
        f"resistor noise of the jitter budget's .noise decks, {corner}, schematic: generated by "
        "benches/budget/budget.py (resistor_summary)",
        f"s_at_1mhz: the element's noise density at {RES_SUMMARY_F:g} Hz (largest over the deck's noise files): "
        "A^2/Hz into a held node across 1 ohm (vco_noise, pump_noise, refbuf), V^2/Hz at vctrl (filter_noise)",
        "kind: model = ngspice's own noise of a constant resistor; twin = the noise-only copy of a behavioural one",
        f"leaf cells simulated: {' '.join(cells)}"])
    dicts = [dict(zip(resnoise.SUMMARY_COLUMNS[:5], r[:5]), s=r[5]) for r in rows]
    for d in dicts:
        d["cell"] = d["cell"] or "-"
    bad = resnoise.missing_instances(dicts, instances, decks.library)
    if bad:
        raise BenchError("resistors of the netlists without noise in the budget: " + "; ".join(bad))
    return len(instances), sum(1 for r in rows if r[4] == "twin")


def budget_sources(loop: linloop.LoopParams, sp_in: dict):
    """The budget's sources through one loop (sections 3 to 5 of the module text) from the spectra that main()
    measured once: (sources, resistor-only sources, the quantization note, the mismatch sets' variances)."""
    f0 = sp_in["f0"]
    kpd = loop.i_pump_a * loop.pfd_gain * F_REF
    e2 = np.abs(linloop.error_loop(loop, GRID)) ** 2
    h2 = np.abs(linloop.closed_loop(loop, GRID)) ** 2
    sources: list[nb.Source] = []
    res_sources: list[nb.Source] = []
    fn = sp_in["fn"]
    for b in ("ring", "v2i", "bias"):
        s_x = nb.interp_loglog(GRID, fn, sp_in["rates"][b]) / (2 * np.pi * GRID) ** 2
        sources.append(nb.Source(b, GRID, s_x * e2))
        if b in sp_in["rates_res"]:
            r_x = nb.interp_loglog(GRID, fn, sp_in["rates_res"][b]) / (2 * np.pi * GRID) ** 2
            res_sources.append(nb.Source(b, GRID, r_x * e2))
    fp, sp, sp_res = sp_in["pump"]
    duty = sp_in["duty"]
    floor = float(nb.interp_loglog([PUMP_FLOOR_F], fp, sp)[0])
    s_pump = nb.gated_psd(fp, sp, floor, duty) / kpd ** 2
    sources.append(nb.Source("pump", GRID, nb.interp_loglog(GRID, fp, s_pump) * h2))
    if np.any(sp_res > 0):
        floor_r = float(nb.interp_loglog([PUMP_FLOOR_F], fp, sp_res)[0])
        r_pump = nb.gated_psd(fp, sp_res, floor_r, duty) / kpd ** 2
        res_sources.append(nb.Source("pump", GRID, nb.interp_loglog(GRID, fp, r_pump) * h2))
    ff, sf, sf_res = sp_in["filter"]
    kv = loop.kvco_hz_per_v
    s_filt = nb.interp_loglog(GRID, ff, sf) * (kv / f0) ** 2 / (2 * np.pi * GRID) ** 2
    sources.append(nb.Source("filter", GRID, s_filt * e2))
    if np.any(sf_res > 0):
        r_filt = nb.interp_loglog(GRID, ff, sf_res) * (kv / f0) ** 2 / (2 * np.pi * GRID) ** 2
        res_sources.append(nb.Source("filter", GRID, r_filt * e2))
    rb = sp_in["refbuf"]
    s_w = float(nb.interp_loglog([REF_FLOOR_F], rb["f"], rb["s"])[0])
    fr = np.concatenate((rb["f"][rb["f"] < F_REF / 2], [F_REF / 2]))
    sr = nb.interp_loglog(fr, rb["f"], rb["s"])
    s_ref = s_w * rb["t_w"] / (rb["i"] ** 2 * F_REF) + np.clip(sr - s_w, 0, None) * rb["t_w"] ** 2 / rb["i"] ** 2
    sources.append(sampled_source("refbuf", fr, s_ref, loop))
    (fq, sq), (fq2, sq2) = sp_in["quant"]
    qa = sampled_source("quant", fq, sq, loop)
    qb = sampled_source("quant", fq2, sq2, loop)
    va, vb = (nb.integrate(q.f, q.s_x, *BAND) for q in (qa, qb))
    qnote = (f"note: quantization after averaging, from the model's equations: {math.sqrt(va) * 1e12:.4f} ps at "
             f"f/MOD = {FRAC}/{MOD}, {math.sqrt(vb) * 1e12:.4f} ps at {QN_PRIME[1]}/{QN_PRIME[2]} (the larger is "
             "the budget's)")
    sources.append(qa if va >= vb else qb)
    worst, mm_var = None, []
    for fm, sm in sp_in["mismatch"]:
        src = sampled_source("mismatch", fm, sm, loop)
        var = nb.integrate(src.f, src.s_x, *BAND)
        mm_var.append(var)
        if worst is None or var > nb.integrate(worst.f, worst.s_x, *BAND):
            worst = src
    sources.append(worst)
    return sources, res_sources, qnote, mm_var


def main() -> int:
    t_start = time.monotonic()
    header = Path(env("SIGNOFF_HEADER"))
    netlist = Path(env("SIGNOFF_NETLIST"))
    folder = Path(env("SIGNOFF_DIR"))
    corner = env("SIGNOFF_CORNER")
    vdd = float(env("SIGNOFF_VDD"))
    folder.mkdir(parents=True, exist_ok=True)
    print("note: every figure of this bench is an ESTIMATE: ngspice has no periodic noise analysis; the VCO's noise "
          "is .noise at frozen states of its cycle through impulse sensitivities from charge kicks in a transient, "
          "the sampled sources are sequences of the model's equations")

    # 1. the loop
    run = measure.Runner(header, netlist, folder / "params", vdd)
    lp = loop_parameters(run, header, netlist, folder, vdd)
    v = lp["values"]
    loop = lp["loop"]
    bw, peak = linloop.bandwidth_peaking(loop)
    print(f"note: band {lp['band']} (band search at the middle tap {lp['taps'][1]:.4f} V), lock at vctrl "
          f"{lp['vlock']:.4f} V, Kvco {lp['kvco'] / 1e6:.1f} MHz/V, pump trim {lp['code']} (taps "
          f"{lp['taps'][0]:.4f} / {lp['taps'][2]:.4f} V), slice {lp['i_slice'] * 1e6:.3f} uA (four: "
          f"{loop.i_pump_a * 1e6:.3f} uA), PFD gain {loop.pfd_gain:.4f}; the same loop at the model bench's bin "
          f"N + alpha = 9 + 1/3: {linloop.bandwidth_peaking(replace(loop, n_div=28 / 3))[0] / 1e6:.4f} MHz")
    print(f"lock_band = {lp['band']}")
    print(f"lock_vctrl_v = {lp['vlock']:.4f}")
    print(f"kvco_mhz_per_v = {lp['kvco'] / 1e6:.2f}")
    print(f"pump_trim = {lp['code']}")
    print(f"pfd_gain = {loop.pfd_gain:.4f}")
    print(f"pfd_gain_slope = {lp['pfd_gain_slope']:.4f}")
    print(f"note: the PFD gain at the slices' offsets (the averaging's pattern, rms "
          f"{float(np.std(lp['pfd_offsets'])) * 1e12:.0f} ps, static point {lp['pfd_static_s'] * 1e12:+.1f} ps) against "
          f"the +-0.5 ns slope's")
    lo_c, hi_c = lp["code_range"]
    print(f"note: the trim's counts: {lp['counts']:.1f} edges expected between the gain windows (held taps "
          f"{lp['held'][0]:.4f} / {lp['held'][1]:.4f} V); within 2 edges of that the sequencer's rule gives codes "
          f"{lo_c}..{hi_c}")
    print(f"pump_trim_low = {lo_c}")
    print(f"pump_trim_high = {hi_c}")
    print(f"loop_bw_mhz = {bw / 1e6:.4f}")
    print(f"loop_peaking_db = {peak:.3f}")
    pm, fc = linloop.phase_margin(loop)
    print(f"loop_phase_margin_deg = {pm:.2f}")
    print(f"loop_crossover_mhz = {fc / 1e6:.4f}")

    decks = Decks(folder / "decks", header, netlist, vdd)
    # 2. impulse sensitivity
    ib = bias_current(decks, vdd, lp["band"], lp["code"], lp["vlock"])
    isf = isf_run(decks, vdd, lp["band"], lp["vlock"], ib, isf_period(decks, vdd, lp["band"], lp["vlock"], ib))
    f0 = 1.0 / isf["period"]
    g = isf["g_ring"]
    print(f"note: impulse sensitivity from {N_KICK_RING} kicks of {KICK_Q_RING * 1e15:g} fC into a0 and "
          f"{N_KICK_RAIL} of {KICK_Q_RAIL * 1e15:g} fC into vring; fit residual {isf['resid'] * 1e15:.1f} fs; node "
          "delays from a0 (periods): " + ", ".join(f"{n} {isf['delay'][n]:.3f}" for n in RING))
    print(f"isf_vco_mhz = {f0 / 1e6:.3f}")
    print(f"isf_ring_rms_ps_per_fc = {math.sqrt(np.mean(g ** 2)) * 1e-3:.4f}")
    print(f"isf_ring_mean_ps_per_fc = {np.mean(g) * 1e-3:.4f}")
    print(f"isf_rail_mean_ps_per_fc = {np.mean(isf['g_rail']) * 1e-3:.4f}")
    # 3. the VCO's device noise
    fn, devices, spectra = vco_noise(decks, vdd, lp["band"], lp["code"], lp["vlock"], isf)
    rates = vco_rate_psd(fn, devices, spectra, isf, f0)
    rates_res = vco_rate_psd(fn, [d for d in devices if d in decks.res_devices], spectra, isf, f0)
    vco_open = np.zeros_like(GRID)
    for b in ("ring", "v2i", "bias"):
        vco_open += nb.interp_loglog(GRID, fn, rates[b]) / (2 * np.pi * GRID) ** 2
    for fo in (1e5, 1e6, 1e7):
        val = float(nb.phase_noise_dbc(f0, nb.interp_loglog([fo], GRID, vco_open))[0])
        print(f"vco_open_loop_pn_{int(fo / 1e3)}khz_dbc = {val:.2f}")
    # 4. pump, filter, reference buffer (their spectra; the loop takes them in budget_sources)
    e_q, flags = nb.averaged_time_error(K_INT, FRAC, MOD, QN_CYCLES, 1.0 / f0)
    td = v["pfd_reset_delay_s"]
    duty = nb.pump_share(nb.slice_offsets(e_q, flags, 1.0 / f0), td, F_REF)
    fp, sp, sp_res = pump_noise(decks, vdd, lp["code"], lp["vlock"])
    ff, sf, sf_res = filter_noise(decks, vdd, lp["band"], lp["code"], lp["vlock"], isf["vring_mean"])
    rb = refbuf(decks, vdd)
    print(f"note: pump share of the cycle {duty:.4f} (reset delay {td * 1e12:.1f} ps); reference buffer slew "
          f"{rb['slew'] * 1e-9:.2f} V/ns, charging current {rb['i'] * 1e6:.1f} uA, window {rb['t_w'] * 1e12:.1f} ps")
    # 5. quantization and mismatch (their sequences)
    fq, sq = nb.sequence_psd(e_q, F_REF)
    e_p, _ = nb.averaged_time_error(*QN_PRIME, QN_CYCLES, 1.0 / f0)
    fq2, sq2 = nb.sequence_psd(e_p, F_REF)
    i_up, i_dn = mismatch_currents(decks, vdd, lp["code"], lp["vlock"])
    mm = []
    for s_ in range(MM_SETS):
        e_mm = nb.mismatch_time_error(e_q, flags, 1.0 / f0, i_up[s_], i_dn[s_])
        mm.append(nb.sequence_psd(e_mm, F_REF))
    allc = np.concatenate((i_up.ravel(), i_dn.ravel()))
    spectra_in = {"rates": rates, "rates_res": rates_res, "fn": fn, "pump": (fp, sp, sp_res), "duty": duty,
                  "filter": (ff, sf, sf_res), "refbuf": rb, "quant": ((fq, sq), (fq2, sq2)), "mismatch": mm,
                  "f0": f0}

    # 6. the budget, at every code that the trim reaches (the device noise above is the rule's code's)
    lo_c, hi_c = lp["code_range"]
    per_code = {}
    for c in range(lo_c, hi_c + 1):
        loop_c = loop if c == lp["code"] else linloop.from_values(v, n_div=N_ALPHA, kvco_hz_per_v=lp["kvco"],
                                                                    cptrim=c, v_cp=lp["vlock"],
                                                                    pfd_offsets_s=lp["pfd_offsets"])
        srcs, rsrcs, qnote, mm_var = budget_sources(loop_c, spectra_in)
        per_code[c] = (loop_c, srcs, rsrcs, nb.combine(srcs, f0, BAND, 10 * f0), qnote, mm_var)
        print(f"jitter_trim{c}_ps = {per_code[c][3]['jitter_s'] * 1e12:.4f}")
        print(f"loop_bw_trim{c}_mhz = {linloop.bandwidth_peaking(loop_c)[0] / 1e6:.4f}")
    worst = max(per_code, key=lambda c: per_code[c][3]["jitter_s"])
    loop_w, sources, res_sources, res, qnote, mm_var = per_code[worst]
    print(f"note: the jitter below is at cptrim {worst}, the largest of the codes {lo_c}..{hi_c} that the trim "
          f"reaches (the rule's expected code {lp['code']}); its sources' device noise is the expected code's")
    print(qnote)
    print(f"note: slice currents with mismatch ({MM_SETS} sets of four): UP {i_up.mean() * 1e6:.3f} uA, DN "
          f"{i_dn.mean() * 1e6:.3f} uA, sigma within a set {np.mean(np.std(i_up, axis=1) / i_up.mean()) * 100:.3f} % "
          f"(UP); jitter of each set " + ", ".join(f"{math.sqrt(x) * 1e15:.1f} fs" for x in mm_var)
          + f"; all {allc.size} currents positive")
    print(f"jitter_trim = {worst}")
    for s_ in sources:
        print(f"share_{s_.name}_pct = {res['share_pct'][s_.name]:.3f}")
    for s_ in sources:
        print(f"jitter_{s_.name}_fs = {math.sqrt(res['var_s2'][s_.name]) * 1e15:.2f}")
    print(f"period_jitter_ps = {res['period_jitter_s'] * 1e12:.4f}")
    print(f"cc_jitter_ps = {res['cc_jitter_s'] * 1e12:.4f}")
    print(f"jitter_ps = {res['jitter_s'] * 1e12:.4f}")
    # the resistors' thermal noise alone, through the same paths (every resistor element of the counted blocks,
    # the behavioural bodies through their twins; python/ustapll/resnoise.py)
    n_inst, n_twin = resistor_summary(decks, folder / "resistor-noise.txt", corner)
    r_total = 0.0
    for s in res_sources:
        var = nb.integrate(s.f, s.s_x, *BAND)
        r_total += var
        print(f"jitter_resistors_{s.name}_fs = {math.sqrt(var) * 1e15:.2f}")
    print(f"jitter_resistors_fs = {math.sqrt(r_total) * 1e15:.2f}")
    print(f"note: {n_inst} resistor instances of the simulated leaf cells, each with its noise in the budget "
          f"({n_twin} twin rows for behavioural bodies); summary in {folder / 'resistor-noise.txt'}")
    if corner == "tt":
        png = folder / "phase-noise.png"
        plot(png, sources, f0, corner, f"integrated 10 kHz..50 MHz {res['jitter_s'] * 1e12:.2f} ps, "
             f"loop {linloop.bandwidth_peaking(loop_w)[0] / 1e6:.2f} MHz, band {lp['band']}, trim {worst}")
        print(f"note: wrote {png}")
    secs = dict(run.seconds)
    secs.update(decks.seconds)
    print("note: ngspice seconds: " + ", ".join(f"{k} {x:.0f}" for k, x in secs.items())
          + f"; the bench {time.monotonic() - t_start:.0f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, nb.BudgetError, linloop.LoopError, measure.MeasureError, curves.CurvesError, startpoint.StartError,
            wave.WaveError, RuntimeError, ValueError) as error:
        print(f"budget bench failed: {error}", file=sys.stderr)
        sys.exit(1)
