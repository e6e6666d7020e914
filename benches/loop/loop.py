#!/usr/bin/env python3
"""The loop bench: the whole ustapll loop as transistors, with the logic co-simulated, at one corner.

Run by signoff as a command bench (`signoff sim signoff/ustapll.toml loop --corner tt`, or `make loop CORNER=tt`).
It reads $SIGNOFF_HEADER (models, temperature, vdd of the corner) and $SIGNOFF_NETLIST (every leaf block), works in
$SIGNOFF_DIR, prints its figures as `name = number`, and exits non-zero when a simulation or a measurement fails.

What it shows: phase-error settling at each corner's hardest speed bin, from the codes that calibration picks
there. The bins (startpoint.CORNER_BINS; the registers' words K/f/MOD at step 1/4):
- tt at N + alpha = 9.3 (37/200/1000, 930 MHz): the jitter's bin (the jitter budget's and the model bench's
  bandwidth comparison);
- ss at 10 + 2/3 (42/2/3, 1066.67 MHz): the top of the output range on the slowest VCO, where calibration takes the
  highest band and gives the highest trim (the VCO's gain there is the lowest);
- ff at 8 (32/0/1, 800 MHz): the bottom of the range on the fastest VCO, the lowest trim (the highest gain).
Printed first: bin_n_alpha (e.g. 10.6667), bin_target_mhz, bin_reset_ratio, bin_modulator_period, hold_cycles.
Each bin sets the target 100 MHz x (N + alpha), the logic's reset words (KRst, FracRst, ModRst) and so its reset
ratio floor(K / 4) (9 / 10 / 8), the modulator's pattern period (startpoint.modulator_period: 5 / 9 / 1 cycles)
and with it the lock criterion's hold (startpoint.hold_cycles: 40 / 54 / 40 cycles, whole periods in each half),
the lock criterion's frequency, the time step (50 a VCO cycle) and the model's and the linear loop's N. LOOP_BIN
(below) runs another bin. The codes (band, gain, trim) are those that the real-number model's cold start at the
bin, on the parameters measured in this run, leaves at the end of calibration (steps 1 and 2): the loop starts from
the state that the product is in once calibration has released it, with the filter charged to the control voltage
of the target in the running loop, and the reference's first edge START_ERROR before the first channel edge. The
logic's two reset periods at its reset ratio and the modulator's delayed start (its first two updates give no
share of f/MOD) then move the channels earlier by 2 (N + alpha - ratio) + 2 (f/MOD) / 4 VCO cycles
(startpoint.start_shift: 0.753 ns at 9.3, 1.5625 ns at 10 + 2/3, none at 8; design arithmetic, and the ss pre-run's
placement of the channels read -1562.4 ps), so START_ERROR is set for each bin so that the same start error is
left after them (startpoint.planned_start_error: 1.25 / 2.060 / 0.497 ns planned, 0.497 ns left); the error that
the loop sees, from the pre-run's placement of the channels, is printed (start_error_after_reset_periods_ps). Acquisition from reset (bias start-up, band search by counting, pump trim,
lock) is the real-number model's cold-start row, not this bench's.

Steps:
1. The model's parameters at the corner, measured as the model bench measures them (python/ustapll/measure.py,
   subset all: every VCO band at the logic's reset gain code at the curve's nine control voltages, vco_gains=False;
   the pump at every trim code and the preset taps; the PFD with the loop's edges and loads; the filter; the
   delays), MEASURE_JOBS = 2 decks side by side, in the folder model/; the band decks also record the ring's rail
   and the V2I's group drains at each point (measure.rails_of), for the start's .ic. Beside it the real-number
   model is built with the product's reset values.
2. The codes: the model's cold start at the bin (ustapll.rnm, scenario cold, as the model bench and the sweeps
   driver run it: +k +frac +mod +quarter=1, rnm.COLD_CYCLES, which benches/model/model.py's header says why that many:
   band search, trim, release and the logic's lock after the slowest of its corners and bins), on this run's
   parameter file; the band, gain (kvco) and trim (cptrim) codes at its end (startpoint.codes_from_cold), the
   logic's lock risen and held to the end (no recalibration after calibration's end: rnm.lock_held). The bench
   fails when calibration failed (cal_fail), did not end, or the model did not lock (cold_start_locked). Printed:
   start_band, start_kvco, start_cptrim and the cold start's cold_cal_done, cold_cal_fail, cold_start_locked,
   cold_cal_vctrl_v (the model's control voltage at its end), cold_logic_lock_edge and cold_lock_time_us. The first
   estimate of the control voltage of the target is on the band's curve of the parameter file (curve_estimate;
   startpoint.vctrl_at, linear between the curve's points, 0.1 V apart over the control window), its slope the
   correction's gain after the pre-run; the ring's rail at the estimate is linear between the curve's points
   (startpoint.rail_at).
3. The logic's d_cosim library, built from rtl/ with the start's codes and the bin's words as its reset values
   (KRst, FracRst, ModRst of the bin; BandRst, KvcoRst, CptrimRst of step 2; ModeRst = 0, manual: no calibration;
   PresetCodeRst = 0: no ladder tap). Its output fbyp (the bypass of the V2I's bias-noise filter; 1 at the reset,
   0 from the logic's update 1 on) goes through its kit buffer to a net of its own; the core's fbyp pin is held at
   0 V from the start (loop.sp), the filter in as in the product after calibration (the sequencer opens the bypass
   at FINAL, 2.56 us before the release): a bypass closed at the start would carry the ring's start-up charge on
   gb into the first cycles and freeze it at update 1. Then the operating point of the bias, the V2I and the four
   pump slices at en = 1 with the start's codes (a DC run), and one slice's UP and DN currents there (printed: the
   pump's current at the start). Beside them, the model for step 7 is built with the same reset values.
4. The pre-run: the loop deck with vctrl held by a source at the estimate (start.inc), from a defined state (.ic on
   every flop's output and the divider cells' storage nodes, the divider's ratio register at the reset ratio, the
   logic's outputs on both sides of their kit buffers: startpoint.state_ic, startpoint.code_ic), for PRE_CYCLES =
   7 reference cycles. It gives the VCO's frequency in the running loop (its real loads, the PFDs and the pump at
   work), which corrects the control voltage to the target; the reference path's delay (the kit inverter); the
   first channel edge; the ring's start transient as it leaves its .ic state (startpoint.start_transient, for the
   model); and the channels' positions in VCO cycles, whose mean offset against the reference grid once the reset
   periods are over is printed (startpoint.placement, channel_static_offset_ps).
5. The main run: the same deck from the same state at the corrected control voltage, the reference's first rising
   edge START_ERROR before the first channel edge, run until the lock criterion of step 6 holds (main_run): ngspice
   in pipe mode (SteeredRun) halts 0.3 of a period after each reference edge from the CYCLES_MIN-th on (the reset
   periods, the hold and the 10 cycles of the comparison's centred mean: 52 with the 40-cycle hold, 66 with the
   54-cycle one), the bench reads the edges so far and judges the criterion over the last HOLD_CYCLES
   (lock_so_far); once it holds, the model from the same start on the running loop's VCO line so far must give
   step 7's comparison of the run so far, whose settling needs the transistors' 10-cycle mean within 10 % of the
   step at the run's end (comparison_ready: the same comparison that step 7 then makes, about a second of the
   model a check); the run resumes until a check passes both or CYCLES_MAX = 110 cycles have run (stop_here). The
   hold of the verdict is then the first one that meets the criterion with the comparison ready, and the figures
   at lock are of it. (The
   run's length came from a linear loop of the taps' Kvco before: 73 / 93 / 60 cycles at tt / ss / ff in the
   clean-clone CI of commit e0fd1ec, whose transistors met the criterion first after 58 / 62 / 49, read from that
   run's waveforms, all at 9.3 from the reset trim code; docs/failures/ci-loop-bench-length.md.)
6. The measurements (ustapll.loopmeas) and the verdict (loopmeas.lock_decision):
   - over the last HOLD_CYCLES reference cycles (the bin's hold: 40 at 9.3 and 8, 54 at 10 + 2/3) the mean phase
     error (mean of the four channel edges minus the reference edge) is within 150 ps, the means of the two halves
     differ by at most 30 ps, and the VCO's mean frequency over the hold (least squares through the clk_out edges
     of the hold only) is within 0.1 % of the bin's target;
   - the start error at the first reference edge, from the PFDs (UP width minus DN width) and from the channels,
     is at least the planned one less 0.25 ns in both (min_start_error: 1 ns at the planned 1.25 ns) and the two
     agree within 150 ps;
   - every pump slice fired both UP and DN in every hold cycle (no dead zone).
   Figures at lock (static_phase_error_ps, ref_spur_dbc, power_mw) are printed only when locked = 1.
   static_phase_error_ps is the magnitude of the transistors' settled static error, settled_error_transistors_ps
   of step 7 (their hold's mean less the model's remaining tail over the same cycles): the hold's mean itself is
   not yet the static error where the filter's zero still leaves a tail at the end of the run (about 13 % of the
   step, some 100 cycles long), and is printed beside it, signed, as hold_mean_error_ps; where step 7's
   comparison cannot be made static_phase_error_ps is not given and its row fails. The spur is
   printed no lower than the method's floor measured on the same edges (loopmeas.spur_floor). power_mw is the
   core's supply (vcore: every analog block of pll_core, clk_buf into the PHY's 100 fF included) over the hold;
   the logic (co-simulated, no supply in ngspice), the reference's kit inverter and the logic's kit buffers (on the
   bench's supply vbench) are not in it.
7. The model from the same start (ustapll.rnm, scenario step; the parameter file of step 1 without its VCO curves,
   loop_params, and the build of step 3, whose divider starts at the reset ratio, model/tb_rnm.sv): the VCO as the
   line of its gain in the running loop (startpoint.loop_kvco: each reference cycle's mean frequency against its
   mean vctrl over the main run from its fourth edge on) with the pre-run's start transient, the first channel
   error as the main run's, run for MODEL_CYCLES = 1000 cycles. The comparison (compare_from_start), per
   loopmeas.step_response with the final value given, from the third cycle on (the reset periods over):
   - the settled static error: the model's is the mean of its last 20 cycles; the transistors' is the mean of
     their hold, less the share of the filter's slow tail that the model still shows over the same cycles
     (the model's mean there minus its settled value);
   - the step that the loop sees: the error at that cycle minus the settled value, each its own;
   - settling: the first cycle from which the 10-cycle centred mean stays within 10 % of the step of the settled
     value to the end of the transistors' run (the mean takes out the modulator's pattern where its period divides
     10, at 9.3 and 8; at 10 + 2/3, period 9, a tenth of one cycle's pattern stays in it, the same on both sides); overshoot: the largest excursion of that mean past the settled
     value on the other side from the step, in % of the step; where the transistors' mean has not settled by the
     end of their run (the filter's zero leaves a tail of about 13 % of the step, about 100 cycles long) neither
     figure is given, and both rows fail;
   - settle_mismatch_pct and overshoot_mismatch_pct: |model - transistors| / transistors; and, printed alone,
     step_rms_difference_ps, the rms over the compared cycles of the difference of the two 10-cycle means, each
     less its settled value; settle_interp_cycles_* and settle_interp_mismatch_pct, the same settling
     interpolated to a fraction of a cycle (loopmeas.settling_interpolated: the whole-cycle count makes a
     mismatch of 0 % its resolution), and model_tail_in_hold_ps, the shift that the model's tail puts on the
     transistors' settled value.
   Beside the rows, printed alone, the comparison with no model in the transistors' figure (compare_own_hold):
   each side's final value is its own mean over the transistors' hold (the model's same cycles), settling
   interpolated and overshoot as above: settling_own_hold_cycles_*, overshoot_own_hold_pct_*,
   settling_own_hold_mismatch_pct and overshoot_own_hold_mismatch_pct.
   A comparison that cannot be made (the model's measurement or run failing) gives a note and no figure for its
   two rows; the verdict and the figures at lock but static_phase_error_ps stand.
8. The transistors' bandwidth (bandwidth_fit, printed alone, no row): the linear loop (ustapll.linloop) of the
   model's parameters at the corner (the pump at the start's trim code, N the bin's N + alpha, the PFD's charge
   slope at cp 0.9 V, the filter as
   measured; linloop.from_values at the hold's mean cp voltage, printed as hold_cp_v) with the running loop's
   Kvco, its gain scaled by k so that its reference-cycle step response fits
   the transistors' error of every cycle from the third on, least squares on the 10-cycle means with the settled
   error and the step free (loopmeas.fit_gain, k searched over BW_FIT_K): bw_transistors_mhz and
   peaking_transistors_db of the fitted loop, bw_fit_k_transistors, the fit's rms residual and settled error;
   the same fit to the model's run over the same cycles (bw_model_fit_mhz, bw_fit_k_model: the fit's check, near
   1 where the linear loop describes the model), and the linear loop at k = 1 (bw_linear_model_params_mhz).
   The fit reads high on both sides alike (the development run below: k 1.29 on the transistors and 1.30 on the
   model's own run, whose small-signal bandwidth by the model bench's tones is within about 3 % of the same
   linear loop's): what the step shows is the ratio, bw_fit_k_transistors / bw_fit_k_model (0.991 there), the
   transistors' loop gain over the model's; docs/failures/loop-step-fit-bandwidth.md.

The settled loop, from one development run of 280 reference cycles before the start from calibrated codes (at
9.3 from band search's band and the reset gain and trim codes 2 and 8; LOOP_CYCLES=280: `SIGNOFF_HEADER=H
SIGNOFF_NETLIST=N SIGNOFF_DIR=D SIGNOFF_CORNER=tt SIGNOFF_VDD=1.8 LOOP_CYCLES=280 build/venv/bin/python
benches/loop/loop.py`, H and N signoff's tt header and cells of this bench, run directly so that signoff's
time-out does not cut it; tt, schematic with phase_sel extracted, the filter of analog/lpf.sp with the measured
loads and the VCO output stage before its resize for the extracted clock loads; 2026-12-21, 9629 s of ngspice in
the main run; the figures from its records by this file's functions): the 40-cycle mean error ending at cycle
60 / 100 / 140 / 180 / 220 / 280 is -8.2 / -2.7 / +7.3 / +16.3 / +20.3 / +24.9 ps on the transistors and -10.8 /
-5.4 / +5.4 / +12.4 / +17.1 / +21.4 ps on the model (the model's settled value after 1000 cycles +26.28 ps). Where
the bench stops by itself (cycle 56) the transistors' settled value is +29.06 ps (hold mean -1.03 ps, halves
29.58 ps apart); at cycle 280 it is +29.85 ps (hold mean +24.92 ps, the model's tail -4.93 ps over the same
cycles, halves 1.08 ps apart): the estimate made at the stop lies 0.8 ps from the one made five zero time
constants later, and 2.8 to 3.6 ps above the model's. At 280 cycles: settling 14.40 / 14.28 cycles interpolated
(0.78 %), overshoot 8.54 / 8.30 % (2.80 %); on each side's own hold 14.73 / 14.63 cycles (0.70 %) and 7.57 /
7.33 % (3.20 %); spur -78.94 dBc (floor -91.74 dBc), power 3.262 mW at cptrim 8.

At the bins from calibrated codes (this bench, `nice -n 5 signoff sim signoff/ustapll.toml loop --corner C --out
build/runs/...` at ss, ff and then tt, one at a time, 2026-12-22, schematic with phase_sel extracted, the machine
shared with other work): tt at 9.3 calibrated to band 7, kvco 2, cptrim 5 (the model's cold start: locked, lock
time 27.24 us), 0.8033 V corrected to 0.8122 V; the channels placed at -752.5 ps (design -752.7 ps), 1250.0 ps
planned, 497.5 ps left; lock after 54 cycles (hold mean 13.73 ps, halves -26.73 ps), static error 32.16 ps, spur
-60.20 dBc (the floor; measured -62.21), power 3.889 mW, settling 14 / 14 cycles (0 %), overshoot 6.271 / 6.235 %
(0.5823 %); 13.9 min wall, 1076 s of CPU (the measurement 2.8 min wall, 332 s of ngspice; the main run 569.5 s).
ss at 10 + 2/3 calibrated to band 12, kvco 2, cptrim 13 (the model's cold start: locked, lock time
26.18 us), the first estimate 0.8275 V, corrected to 0.8420 V (the pre-run ran 1064.59 MHz); the channels placed
at -1562.4 ps by the reset periods and the modulator's start (design -1562.5 ps), start errors 2059.8 ps planned,
497.4 ps left; lock after 79 cycles (hold mean -2.97 ps, halves 27.65 ps apart), static error 23.00 ps, spur
-63.25 dBc (the floor; measured -65.34), power 4.483 mW, settling 28 / 28 cycles (0 %), overshoot 18.89 / 19.59 %
(3.667 %); 16.2 min wall, 1203 s of CPU (user and system; the measurement 3.0 min wall, 342 s of ngspice; the main
run 684.8 s of ngspice). ff at 8 calibrated to band 3, kvco 2, cptrim 1 (locked, 27.86 us), 1.0677 V corrected to
1.0777 V; no placement offset (ratio 8 is the bin), 497.3 ps planned and left; lock after 55 cycles (hold mean
-10.49 ps, halves -29.27 ps), static error 11.33 ps, spur -57.82 dBc (the floor; measured -59.42), power
3.587 mW, settling 17 / 17 cycles (0 %), overshoot 9.028 / 9.458 % (4.761 %); 16.3 min wall, 1253 s of CPU (the
measurement 3.5 min wall, 405 s of ngspice; the main run 618.7 s). At ss the step fit's rms residual is 32 ps on
both sides (the 10-cycle means keep a share of the 9-cycle pattern; 1.4 ps at ff).

Why each deck is as long as it is (every deck is this bench's own, at its corner, from the sources): the
measurement's decks are the model bench's (python/ustapll/measure.py's header says why each is as long as it is),
two at a time (MEASURE_JOBS); it replaces what the bench measured before to find its start (the preset taps' DC
deck, a band scan of up to nine VCO points at the middle tap and the band at the outer taps) and the loop subset
that the comparison measured beside the pre-run: one measurement in the run, read by the cold start, the start's
estimate and rails, the step run and the linear loop. The cold start runs COLD_CYCLES = 4300 cycles of the model
(benches/model/model.py's header); the operating point is DC; the pre-run holds PRE_CYCLES = 7 reference cycles
(the reference path, the first channel edge and the VCO's frequency over its window startpoint.PRE_WINDOW); the main
run stops at the first lock with the comparison ready (step 5: from CYCLES_MIN, the reset periods, the hold and the
10 cycles of the centred mean, up to CYCLES_MAX = 110); the model's step run MODEL_CYCLES = 1000 cycles for its
settled static error, and as many at each check of the stop rule after the lock criterion holds.
Every figure is from the schematic, except phase_sel's, which is drawn: its extracted netlist (C only). The run is
noiseless: no jitter figure comes from it. Integration: trap, at least 50 steps a VCO cycle at the bin's target,
KLU, one thread.
The environment variable LOOP_BIN (one of "8", "9+1/3", "9.3", "10+2/3") runs that bin instead of the corner's
(a development run: `make sweeps`, benches/sweeps/run.py, runs the bins over it); unset or empty, the corner's bin;
any other value stops the bench with a message, and so does a corner with no bin of its own without it.
The environment variable LOOP_START_ERROR_S (seconds) sets another start error at the first reference edge for a
development run (`make sweeps` runs the bin's start error whose step after the reset periods is -0.497 ns, the
bench's own step mirrored: benches/sweeps/run.py planned_error); unset, the bench runs the bin's planned start error.
The environment variable LOOP_CYCLES (a whole number, CYCLES_MIN or more) is a development option: the main run
then goes to exactly that many reference cycles with no stop at the first lock (and no comparison check), and the
hold of the verdict and of every figure at lock is its last HOLD_CYCLES cycles (used to see where the settled loop
really goes, e.g. LOOP_CYCLES=280). CI and signoff never set it; unset, the run stops as step 5 says; a value that
is not a whole number of at least CYCLES_MIN stops the bench with a message.
"""
from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

import numpy as np

from ustapll import benchenv
from ustapll import curves  # the VCO's frequency at (band, kvco, vctrl) points
from ustapll import measure  # the model's parameters at the corner; the preset taps
from ustapll import startpoint  # band pick, control voltage, initial state, reference, cycle count
from ustapll import loopmeas, paramfile, rnm, wave
from ustapll.benchenv import BenchError
from ustapll.ngpipe import Pipe

F_REF = startpoint.F_REF
T_REF = startpoint.T_REF
# The bin's figures (configure sets them from the bin that main picks; these are the jitter's bin 9.3's).
BIN = startpoint.speed_bin("9.3")
RATIO = BIN.n_alpha
F_TARGET = BIN.f_target
HOLD_CYCLES = BIN.hold
MAX_STEP = BIN.max_step
# The measurement's decks side by side (python/ustapll/measure.py's jobs): two, not the model bench's four: CI runs
# this bench at its three corners at once beside the other benches on 8 cores, so three loop benches take six
# cores while they measure, and each then runs one ngspice process (the main run) for most of its time.
MEASURE_JOBS = 2


def loop_bin(corner: str, text: str | None) -> startpoint.SpeedBin:
    """The bench's bin: LOOP_BIN's value `text` (one of startpoint.BINS' names: "8", "9+1/3", "9.3", "10+2/3")
    when set, a development run's (make sweeps); unset or empty, the corner's (startpoint.CORNER_BINS). Any other
    value, or a corner with no bin of its own and no LOOP_BIN, stops the bench with a message (SystemExit)."""
    try:
        return startpoint.bin_for(corner, text)
    except startpoint.StartError as error:
        raise SystemExit(f"loop bench: LOOP_BIN = {text!r}: {error}") from None


def start_error(text: str | None, default: float = startpoint.START_ERROR) -> float:
    """LOOP_START_ERROR_S's value (seconds), when set, replaces the start error at the first reference edge for a
    development run (the other sign, make sweeps: benches/sweeps/run.py); unset or empty, the bench runs `default`
    (the bin's planned_start_error). A value that is not a finite, non-zero number stops the bench with a message
    (SystemExit: it is read as the bench starts)."""
    if text is None or text.strip() == "":
        return default
    try:
        value = float(text)
    except ValueError:
        value = float("nan")
    if not (math.isfinite(value) and value != 0.0):
        raise SystemExit(f"loop bench: LOOP_START_ERROR_S = {text!r} is not a finite, non-zero start error in "
                         "seconds")
    return value


START_ERROR = start_error(os.environ.get("LOOP_START_ERROR_S"))
START_MARGIN = 0.25e-9            # the start error at the first edge, from the channels and from the PFDs, is at
MIN_START_ERROR = START_ERROR - START_MARGIN      # least the planned one less this (min_start_error)
START_AGREE = 150e-12
LOCK_WINDOW = 150e-12
DRIFT = 30e-12
FREQ_TOL = 1e-3
MODEL_CYCLES = 1000               # the model's cycles from the start, for its settled static error
MODEL_FINAL = 20                  # its last cycles averaged for that value
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"     # under $PDK_ROOT (kit_cells)
LEVELS = ["mmd.sp", "vco.sp", "pll_core.sp"]
DECK = Path(__file__).resolve().parent / "loop.sp"
CH = ["v(xcore.ch0)", "v(xcore.ch1)", "v(xcore.ch2)", "v(xcore.ch3)"]
UP = [f"v(xcore.up{i})" for i in range(4)]
DN = [f"v(xcore.dn{i})" for i in range(4)]


# A line of ngspice's output that fails the run (lines with "Warning" aside).
SPICE_ERROR = re.compile(r"(^|\s)(error|Error|ERROR)\b|doAnalyses|Timestep too small|simulation\(s\) aborted|"
                         r"failed to load|[Cc]annot open|[Cc]ould not find")
# What the runs write (loop.sp saves these): every vector the measurements read, and the main run's checks.
WRDATA = ("v(ref) v(xcore.ch0) v(xcore.ch1) v(xcore.ch2) v(xcore.ch3) v(clk_out) v(vctrl) v(xcore.cp) v(lead) "
          "v(xcore.up0) v(xcore.dn0) v(xcore.up1) v(xcore.dn1) v(xcore.up2) v(xcore.dn2) v(xcore.up3) v(xcore.dn3) "
          "v(ratio0) v(ratio1) v(ratio2) v(ratio3) v(xcore.xvco.vring) i(vcore)")
CHECK = "v(ref) v(xcore.ch0) v(xcore.ch1) v(xcore.ch2) v(xcore.ch3) v(clk_out) v(vctrl)"
# The main run's length (main_run): at least CYCLES_MIN reference cycles, what the comparison needs (the reset
# periods, the hold and the 10 cycles of its centred mean), at most CYCLES_MAX; each check CHECK_AFTER of a period
# past a reference edge, once the channels' edges of that cycle are in (the count that measure_cycles gives).
CYCLES_MIN = startpoint.RESET_PERIODS + HOLD_CYCLES + 10
CYCLES_MAX = 110
CHECK_AFTER = 0.3


def min_start_error(planned: float, margin: float = START_MARGIN) -> float:
    """The least start error (magnitude, s) that the verdict accepts at the first reference edge: the planned
    one's magnitude less `margin`, and no less than half of it (1.0 ns at the planned 1.25 ns). Fails on a planned
    error of zero or not finite."""
    if not (math.isfinite(planned) and planned != 0.0 and margin >= 0):
        raise BenchError(f"bad planned start error {planned!r} or margin {margin!r}")
    return max(abs(planned) - margin, 0.5 * abs(planned))


def configure(b: startpoint.SpeedBin, start: float) -> None:
    """Set the module's bin figures (the bin `b`'s N + alpha, target, hold, cycle bounds, time step) and the
    planned start error `start` with its least accepted value; main calls it once, before any run."""
    global BIN, RATIO, F_TARGET, HOLD_CYCLES, MAX_STEP, CYCLES_MIN, START_ERROR, MIN_START_ERROR
    BIN, RATIO, F_TARGET, HOLD_CYCLES, MAX_STEP = b, b.n_alpha, b.f_target, b.hold, b.max_step
    CYCLES_MIN = startpoint.RESET_PERIODS + HOLD_CYCLES + 10
    if CYCLES_MIN > CYCLES_MAX:
        raise BenchError(f"the bin's hold of {HOLD_CYCLES} cycles leaves no room within {CYCLES_MAX} cycles")
    START_ERROR = start
    MIN_START_ERROR = min_start_error(start)


def fixed_cycles(text: str | None) -> int | None:
    """LOOP_CYCLES's value (the module text): None when unset or empty, else the main run's fixed count of
    reference cycles; anything but a whole number of at least CYCLES_MIN raises BenchError."""
    if text is None or text.strip() == "":
        return None
    try:
        n = int(text.strip())
    except ValueError:
        raise BenchError(f"LOOP_CYCLES = {text!r} is not a whole number of reference cycles") from None
    if n < CYCLES_MIN:
        raise BenchError(f"LOOP_CYCLES = {n}: the main run needs at least CYCLES_MIN = {CYCLES_MIN} cycles")
    return n


def env(name: str) -> str:
    return benchenv.env(name, "make loop CORNER=tt")


def run_ngspice(deck: Path, log: Path) -> str:
    """Run one ngspice deck in batch mode in its folder; fail on a non-zero exit or an error line. Its length is
    set by the deck's stop time (a count of cycles)."""
    proc = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, stdin=subprocess.DEVNULL)
    log.write_text(proc.stdout)
    bad = [line for line in proc.stdout.splitlines() if SPICE_ERROR.search(line) and "Warning" not in line]
    if proc.returncode != 0 or bad:
        tail = "\n".join(bad[:5] or proc.stdout.splitlines()[-10:])
        raise BenchError(f"ngspice failed on {deck.name} (exit {proc.returncode}); see {log}:\n{tail}")
    return proc.stdout


def spice_errors(lines: list[str]) -> list[str]:
    """The lines of one steered command's output that fail the run: SPICE_ERROR's, "Warning" lines aside, and
    aside the report of a halt at a stop condition. When a run halts at `stop when`, ngspice prints "condition
    met: stop ...", then a "doAnalyses: ..." line (its last analysis message: "pause requested", or a
    non-convergence that the time step's cut had already overcome), then "simulation interrupted"; a run that
    fails ends with "simulation(s) aborted" instead, and that line and every error line stay."""
    text = [line.strip() for line in lines]
    halted = (any("condition met: stop" in t for t in text)
              and any(t.endswith("simulation interrupted") for t in text)
              and not any("aborted" in t for t in text))
    bad = []
    for i, line in enumerate(lines):
        if not SPICE_ERROR.search(line) or "Warning" in line:
            continue
        before = next((t for t in reversed(text[:i]) if t), "")
        if halted and text[i].startswith("doAnalyses:") and "condition met: stop" in before:
            continue
        bad.append(line)
    return bad


def SteeredRun(deck: Path, log: Path) -> Pipe:
    """One ngspice process on a deck in pipe mode (ngspice -p, python/ustapll/ngpipe.py), in the deck's folder,
    steered command by command: command(text) returns what ngspice printed for the lines. Everything printed goes
    to `log`. A line of spice_errors, an ngspice that ends before its mark, or a non-zero exit fails (BenchError).
    Use as a context manager: leaving sends quit and waits for the exit."""
    return Pipe(deck, mark="loop_bench_mark", log=log, check=spice_errors, error=BenchError)


def spiceinit(folder: Path) -> None:
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")


def kit_cells() -> Path:
    """The kit's standard cells' SPICE under $PDK_ROOT (signoff sets it for its benches; the README says to set
    it); an unset PDK_ROOT stops the bench with a message naming it."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("$PDK_ROOT is not set: set it to the kit's root (the folder that holds sky130A); signoff "
                         "sets it for its benches")
    return Path(root) / KIT_CELLS


def includes(header: Path, netlist: Path) -> list[str]:
    return ([f".include {header}", f".include {netlist}", f".include {kit_cells()}"] +
            [f".include {ROOT / 'analog' / name}" for name in LEVELS])


def code_bits(value: int, width: int) -> list[int]:
    return [(value >> i) & 1 for i in range(width)]


# ---------------------------------------------------------------------------------------------------------------
# 2. the logic's library with the start's reset codes
# ---------------------------------------------------------------------------------------------------------------

def cosim_params(band: int, cptrim: int = startpoint.CPTRIM, kvco: int = startpoint.KVCO,
                 words: tuple[int, int, int] = startpoint.BINS["9.3"]) -> str:
    """Verilator -G overrides of ustapll_logic's reset values for the start (rtl/ustapll_logic.sv): the codes,
    manual mode with no ladder tap, and the bin's register words (K, f, MOD) as KRst, FracRst, ModRst."""
    if not 0 <= band <= 15:
        raise BenchError(f"band {band} is not a code 0..15")
    if not 0 <= cptrim <= 15:
        raise BenchError(f"trim code {cptrim} is not a code 0..15")
    if not 0 <= kvco <= 3:
        raise BenchError(f"gain code {kvco} is not a code 0..3")
    k, fr, md = words
    startpoint.n_alpha(k, fr, md)                   # the words' ranges (StartError)
    return (f"-GKRst={k} -GFracRst={fr} -GModRst={md} -GBandRst={band} -GKvcoRst={kvco} -GCptrimRst={cptrim} "
            "-GModeRst=0 -GPresetCodeRst=0")


def build_cosim(folder: Path, band: int, cptrim: int, kvco: int, words: tuple[int, int, int]) -> Path:
    build = folder / "build"
    proc = subprocess.run(["make", "--no-print-directory", "-C", str(ROOT), "cosim", f"BUILD={build}",
                           f"COSIM_PARAMS={cosim_params(band, cptrim, kvco, words)}"],
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "cosim.log").write_text(proc.stdout)
    lib = build / "cosim" / "ustapll_cosim.so"
    if proc.returncode != 0 or not lib.exists():
        raise BenchError(f"building the logic's d_cosim library failed; see {folder / 'cosim.log'}")
    return lib


# ---------------------------------------------------------------------------------------------------------------
# 3. the operating point of the bias, the V2I and the pump
# ---------------------------------------------------------------------------------------------------------------

# Nodes that the loop deck starts at their operating point: the bias's, the V2I's and the pump slices' own nodes
# and the reference lines between them (the ring's nodes are not: their operating point is not the oscillation's).
OP_NODE = re.compile(r"^(xcore\.(?:xbias|xcp[0-3]|xvco\.xv2i)\.[A-Za-z0-9_.]+|xcore\.ib_(?:v2i|cp[0-3]))$")


def operating_point(folder: Path, header: Path, netlist: Path, vdd: float, band: int,
                    vctrl: float, cptrim: int = startpoint.CPTRIM,
                    kvco: int = startpoint.KVCO) -> tuple[dict, float, float, float]:
    """Node voltages of the bias, the V2I's reference input and the four pump slices at en = 1 with the start's
    codes and fbyp = 0 (the V2I's filter in, as the loop deck holds the core's pin; the filter carries no DC
    current, so fbyp does not move the point), the pump idle (up and dn low) and its output at the start's control voltage, under the loop deck's
    instance names (xcore...), for its .ic; and one slice's UP and DN currents at that voltage (A), from two more
    operating points with slice 0 steered UP and then DN into its own source (printed); and
    the ring's rail (vring) at the operating point, the first start run's initial value for it."""
    name = "start_op"
    lvl = {1: "hi", 0: "lo"}
    bits = ([lvl[b] for b in code_bits(band, 4)] + [lvl[b] for b in code_bits(kvco, 2)] +
            [lvl[b] for b in code_bits(cptrim, 4)])
    body = [
        "* ustapll loop bench, step 3: the operating point of the start (written by benches/loop/loop.py)",
        *includes(header, netlist),
        f"vcore vdd 0 {vdd}",
        f"vhi hi 0 {vdd}",
        "vlo lo 0 0",
        f"vcp cp 0 {vctrl:.6g}",
        f"vcp0 cp0 0 {vctrl:.6g}",
        "* slice 0's steering inputs (idle: up and dn low), stepped by the .control section",
        "vup0 up0 0 0", f"vupb0 upb0 0 {vdd}", "vdn0 dn0 0 0", f"vdnb0 dnb0 0 {vdd}",
        ".subckt op_env vdd hi lo cp cp0 up0 upb0 dn0 dnb0 band0 band1 band2 band3 kvco0 kvco1 "
        "cptrim0 cptrim1 cptrim2 cptrim3",
        "xbias vdd 0 hi cptrim0 cptrim1 cptrim2 cptrim3 ib_v2i ib_cp0 ib_cp1 ib_cp2 ib_cp3 bias",
        "xvco vdd 0 cp ib_v2i kvco0 kvco1 band0 band1 band2 band3 lo ck ckb vco",
        "xcp0 vdd 0 ib_cp0 up0 upb0 dn0 dnb0 cp0 cp_slice",
        *[f"xcp{i} vdd 0 ib_cp{i} lo hi lo hi cp cp_slice" for i in range(1, 4)],
        ".ends op_env",
        f"xcore vdd hi lo cp cp0 up0 upb0 dn0 dnb0 {' '.join(bits)} op_env",
        ".control",
        "set num_threads=1",
        "op",
        f"print all > {name}.txt",
        f"alter vup0 dc = {vdd}", "alter vupb0 dc = 0",
        "op",
        "let i_up = i(vcp0)",
        "print i_up",
        "alter vup0 dc = 0", f"alter vupb0 dc = {vdd}", f"alter vdn0 dc = {vdd}", "alter vdnb0 dc = 0",
        "op",
        "let i_dn = -i(vcp0)",
        "print i_dn",
        ".endc",
        ".end",
    ]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(body) + "\n")
    text = run_ngspice(deck, folder / f"{name}.log")
    values = {}
    for line in (folder / f"{name}.txt").read_text().splitlines():
        parts = line.split("=")
        if len(parts) == 2 and OP_NODE.match(parts[0].strip()):
            values[parts[0].strip()] = float(parts[1])
    needed = ["xcore.ib_v2i"] + [f"xcore.ib_cp{i}" for i in range(4)]
    missing = [n for n in needed if n not in values]
    if missing:
        raise BenchError(f"the start's operating point lacks {missing}; see {folder / name}.log")
    currents = {}
    for key in ("i_up", "i_dn"):
        found = re.findall(rf"^{key} = (\S+)", text, flags=re.M)
        if len(found) != 1:
            raise BenchError(f"the operating-point deck printed {key} {len(found)} times; see {folder / name}.log")
        currents[key] = float(found[0])
    vring = [float(line.split("=")[1]) for line in (folder / f"{name}.txt").read_text().splitlines()
             if line.split("=")[0].strip() == "xcore.xvco.vring"]
    if len(vring) != 1:
        raise BenchError(f"the start's operating point lacks the ring's rail xcore.xvco.vring; see {folder / name}.log")
    return values, currents["i_up"], currents["i_dn"], vring[0]


# ---------------------------------------------------------------------------------------------------------------
# 4-5. the loop deck's start include
# ---------------------------------------------------------------------------------------------------------------

def write_start(folder: Path, header: Path, netlist: Path, lib: Path, vdd: float, ic: dict, ref_source: str,
                t_stop: float, what: str, hold_vctrl: float | None = None) -> Path:
    """Copy loop.sp into `folder` and write its start.inc: models and cells, the logic's library, the reference
    source, the .ic and the .tran line (at least 50 steps a VCO cycle); for a start run, the source that holds
    vctrl (`hold_vctrl`)."""
    lines = [
        f"* start.inc of the loop deck: {what} (written by benches/loop/loop.py)",
        *includes(header, netlist),
        f".param vdd_v={vdd}",
        f'.model ulogic d_cosim simulation="{lib}" delay=1e-12',
        f"vrefsrc refsrc 0 {ref_source}",
        ".ic " + " ".join(f"v({n})={v:.6g}" for n, v in sorted(ic.items())),
        f".tran {MAX_STEP:.4g} {t_stop:.6g}",
    ]
    if hold_vctrl is not None:
        lines.append(f"vhold vctrl 0 dc {hold_vctrl:.6g}")
    (folder / "start.inc").write_text("\n".join(lines) + "\n")
    deck = folder / "loop.sp"
    shutil.copyfile(DECK, deck)
    return deck


def run_deck(folder: Path, what: str, **kw) -> tuple[wave.Wave, str]:
    """One run of the loop deck to the stop time of its .tran line: every vector of WRDATA in loop.txt."""
    deck = write_start(folder, what=what, **kw)
    with SteeredRun(deck, folder / "loop.log") as sp:
        sp.command("run")
        sp.command(f"wrdata loop.txt {WRDATA}")
        text = sp.command("rusage all")
    return wave.read_wrdata(folder / "loop.txt", WRDATA.split()), text


def stop_here(n: int, locked: bool, n_min: int, n_max: int, settled=lambda: True) -> bool:
    """The main run's stop rule after its n-th reference cycle: the lock criterion holds over the last hold, at
    least n_min cycles have run and `settled()` (asked only then: the model's comparison of the run so far can be
    made, comparison_ready) is true, or n_max cycles have run (the verdict then says what failed)."""
    if not (0 < n_min <= n_max):
        raise BenchError(f"bad cycle bounds {n_min} .. {n_max}")
    return n >= n_max or (n >= n_min and bool(locked) and bool(settled()))


def lock_so_far(path: Path, vdd: float, release: float):
    """(cycles measured, LockResult or None) from a check's wrdata file of CHECK vectors: the lock criterion
    over the last HOLD_CYCLES cycles, None while fewer have run."""
    data = wave.read_wrdata(path, CHECK.split())
    t_ref = rising(data, "v(ref)", vdd)
    cyc = loopmeas.measure_cycles(t_ref, [rising(data, c, vdd) for c in CH], F_REF, release)
    if cyc.n < HOLD_CYCLES:
        return cyc.n, None
    return cyc.n, loopmeas.lock_check(cyc, rising(data, "v(clk_out)", vdd), f_target=F_TARGET, hold=HOLD_CYCLES,
                                      window=LOCK_WINDOW, drift=DRIFT, f_tol=FREQ_TOL)


def main_run(folder: Path, t_ref0: float, vdd: float, settled=None, **kw) -> tuple[wave.Wave, str, int]:
    """The main run (the module text, step 5): the deck with the reference's CYCLES_MAX cycles from t_ref0, stopped
    at CHECK_AFTER T_REF past each reference edge from the CYCLES_MIN-th on, where the lock criterion is judged on
    the edges so far (lock_so_far) and, once it holds, `settled(check file)` (comparison_ready) on the run so far;
    the run ends at the first check that stop_here accepts. Returns the waveforms, ngspice's rusage text and the
    count of cycles run."""
    fixed = fixed_cycles(os.environ.get("LOOP_CYCLES"))
    n_min, n_max = (fixed, fixed) if fixed else (CYCLES_MIN, CYCLES_MAX)
    deck = write_start(folder, what=(f"the main run, {fixed} reference cycles (LOOP_CYCLES)" if fixed else
                                     f"the main run, {CYCLES_MIN} to {CYCLES_MAX} reference cycles"),
                       ref_source=startpoint.reference_pwl(vdd, t_ref0, n_max),
                       t_stop=t_ref0 + (n_max + CHECK_AFTER) * T_REF, vdd=vdd, **kw)
    release = t_ref0 - 0.25 * T_REF
    check = folder / "loop_check.txt"
    with SteeredRun(deck, folder / "loop.log") as sp:
        n = n_min
        sp.command(f"stop when time > {t_ref0 + (n + CHECK_AFTER) * T_REF:.9g}\nrun")
        while True:
            sp.command(f"wrdata {check.name} {CHECK}")
            got, lock = lock_so_far(check, vdd, release)
            if got != n:
                raise BenchError(f"the main run's check after cycle {n} measured {got} cycles")
            print(f"note: main run, cycle {n}: " + ("fewer cycles than the hold" if lock is None else
                  f"hold mean {lock.mean_error * 1e12:.1f} ps, halves {lock.half_difference * 1e12:.1f} ps, "
                  f"VCO {lock.f_vco / 1e6:.3f} MHz: {'lock' if lock.locked else 'no lock yet'}"), flush=True)
            if stop_here(n, lock is not None and lock.locked, n_min, n_max,
                         (lambda: True) if settled is None or fixed else (lambda: settled(check))):
                break
            n += 1
            sp.command(f"delete all\nstop when time > {t_ref0 + (n + CHECK_AFTER) * T_REF:.9g}\nresume")
        sp.command(f"wrdata loop.txt {WRDATA}")
        text = sp.command("rusage all")
    check.unlink()
    return wave.read_wrdata(folder / "loop.txt", WRDATA.split()), text, n


def rising(data, col: str, vdd: float):
    return wave.find_edges(data.time, data[col], vdd / 2, 0.1 * vdd, "rising")


def falling(data, col: str, vdd: float):
    return wave.find_edges(data.time, data[col], vdd / 2, 0.1 * vdd, "falling")


def pfd_error_at(data, vdd: float, t_edge: float) -> float:
    """The four PFD slices' mean (UP width - DN width) at the reference edge t_edge: the error the pump acts on."""
    slices = [(rising(data, up, vdd), falling(data, up, vdd), rising(data, dn, vdd), falling(data, dn, vdd))
              for up, dn in zip(UP, DN)]
    return loopmeas.pfd_error(t_edge, slices, F_REF)


# ---------------------------------------------------------------------------------------------------------------
# 7. the model from the same start
# ---------------------------------------------------------------------------------------------------------------

def settled_values(e_tran: np.ndarray, e_model: np.ndarray, hold: int = HOLD_CYCLES,
                   nfinal: int = MODEL_FINAL) -> dict:
    """The settled static errors of the comparison (the module text, step 7): the model's, the mean of its last
    `nfinal` cycles; the transistors', the mean of their hold (their last `hold` cycles) less the share of the
    filter's slow tail that the model still shows over the same cycles (the model's mean there minus its settled
    value). Also each side's mean over the transistors' hold. Seconds."""
    e_tran = np.asarray(e_tran, dtype=float)
    e_model = np.asarray(e_model, dtype=float)
    n = e_tran.size
    if n < hold or e_model.size < n or e_model.size < nfinal:
        raise BenchError(f"the settled values need {hold} transistor cycles and as many of the model "
                         f"({n} / {e_model.size})")
    if not (np.isfinite(e_tran).all() and np.isfinite(e_model).all()):
        raise BenchError("a phase error of the comparison is not a finite number")
    final_md = float(e_model[-nfinal:].mean())
    hold_tr = float(e_tran[n - hold:].mean())
    hold_md = float(e_model[n - hold:n].mean())
    return {"settled_model_s": final_md, "settled_transistors_s": hold_tr - (hold_md - final_md),
            "hold_transistors_s": hold_tr, "hold_model_s": hold_md}


def compare_from_start(e_tran: np.ndarray, e_model: np.ndarray, hold: int = HOLD_CYCLES,
                       first: int = startpoint.RESET_PERIODS, nfinal: int = MODEL_FINAL) -> dict:
    """The comparison of the two responses to the start error (the module text, step 7). `e_tran`: the
    transistors' error of every cycle of the main run; `e_model`: the model's from the same start, MODEL_CYCLES
    long. Both are compared from cycle `first` on (the divider's reset periods at the reset ratio are over), each against
    its own settled static error (settled_values). Returns the figures (s, cycles and %), the settling both in
    whole cycles (the rows') and interpolated to a fraction of a cycle (loopmeas.settling_interpolated); a
    response that has not settled by the end of the transistors' run raises loopmeas.NotSettled."""
    e_tran = np.asarray(e_tran, dtype=float)
    e_model = np.asarray(e_model, dtype=float)
    n = e_tran.size
    if n < first + hold + 10 or e_model.size < MODEL_CYCLES or e_model.size < n:
        raise BenchError(f"the comparison needs {first + hold + 10} transistor cycles and {MODEL_CYCLES} of the "
                         f"model ({n} / {e_model.size})")
    figures = settled_values(e_tran, e_model, hold, nfinal)
    final_tr, final_md = figures["settled_transistors_s"], figures["settled_model_s"]
    seen_tr = float(e_tran[first]) - final_tr
    seen_md = float(e_model[first]) - final_md
    m_tr = loopmeas.moving_mean(e_tran[first:]) - final_tr
    m_md = loopmeas.moving_mean(e_model[first:n]) - final_md
    figures.update({"step_seen_transistors_s": seen_tr, "step_seen_model_s": seen_md,
                    "step_rms_difference_s": float(np.sqrt(np.mean((m_tr - m_md) ** 2)))})
    s_tr, o_tr = loopmeas.step_response(e_tran[first:], final_tr + seen_tr, final=final_tr)
    s_md, o_md = loopmeas.step_response(e_model[first:n], final_md + seen_md, final=final_md)
    si_tr, _ = loopmeas.settling_interpolated(e_tran[first:], final_tr + seen_tr, final=final_tr)
    si_md, _ = loopmeas.settling_interpolated(e_model[first:n], final_md + seen_md, final=final_md)
    figures.update({"settle_cycles_transistors": s_tr, "settle_cycles_model": s_md,
                    "settle_interp_cycles_transistors": si_tr, "settle_interp_cycles_model": si_md,
                    "overshoot_pct_transistors": o_tr, "overshoot_pct_model": o_md})
    return figures


def compare_own_hold(e_tran: np.ndarray, e_model: np.ndarray, hold: int = HOLD_CYCLES,
                     first: int = startpoint.RESET_PERIODS) -> dict:
    """The comparison with no model in the transistors' figure (the module text, step 7): each side's final value
    is its own mean over the transistors' hold (the last `hold` cycles of the main run; the model's same cycles),
    the step each its own error at cycle `first` less that value, the settling interpolated to a fraction of a
    cycle (loopmeas.settling_interpolated) and the overshoot as step_response's. Returns the figures (s, cycles,
    %); a response that has not settled raises loopmeas.NotSettled."""
    e_tran = np.asarray(e_tran, dtype=float)
    e_model = np.asarray(e_model, dtype=float)
    n = e_tran.size
    if n < first + hold + 10 or e_model.size < n:
        raise BenchError(f"the comparison needs {first + hold + 10} transistor cycles and as many of the model "
                         f"({n} / {e_model.size})")
    if not (np.isfinite(e_tran).all() and np.isfinite(e_model[:n]).all()):
        raise BenchError("a phase error of the comparison is not a finite number")
    out = {}
    for side, e in (("transistors", e_tran), ("model", e_model[:n])):
        final = float(e[n - hold:].mean())
        settle, over = loopmeas.settling_interpolated(e[first:], float(e[first]), final=final)
        out.update({f"own_hold_final_{side}_s": final, f"own_hold_step_{side}_s": float(e[first]) - final,
                    f"settling_own_hold_cycles_{side}": settle, f"overshoot_own_hold_pct_{side}": over})
    return out


def loop_params(params: Path, out: Path) -> Path:
    """The step run's parameter file: the measured file `params` (subset all) without its VCO curves, written as
    subset "loop" to `out` (every pump code kept), so that the model's VCO is the running loop's line (the step
    run's plusargs, model/vco_rnm.sv). Nothing is measured again: the same values, one measurement in the run."""
    values = paramfile.read(params)
    kept = {k: v for k, v in values.items() if not k.startswith("vco_")}
    paramfile.write(out, kept, "loop", [f"The VCO-less copy, for the loop bench's step run, of {Path(params).name}",
                                        "(benches/loop/loop.py, loop_params); not to be edited."])
    return out


def prepare_model(folder: Path, params: Path, band: int, cptrim: int, kvco: int,
                  words: tuple[int, int, int]) -> tuple[Path, Path]:
    """The step run's parameter file (loop_params, from this run's measurement `params`) and the model built with
    the start's codes and the bin's register words as the logic's reset values: (parameter file, executable). It
    needs nothing from the pre-run or the main run, so the bench builds it beside them."""
    work = folder / "model"
    work.mkdir(exist_ok=True)
    step_params = loop_params(params, work / "model_params_loop.txt")
    k, fr, md = words
    exe = rnm.build(work / "build", {"KRst": str(k), "FracRst": str(fr), "ModRst": str(md),
                                     "BandRst": str(band), "KvcoRst": str(kvco),
                                     "CptrimRst": str(cptrim), "ModeRst": "0", "PresetCodeRst": "0",
                                     "RefStartsHigh": "1"})
    return step_params, exe


def run_model_step(folder: Path, model: tuple, tag: str, vctrl: float, vco_line: tuple, transient: tuple,
                   t_ref0: float, t_fall0: float, start_error: float) -> tuple[np.ndarray, np.ndarray, dict]:
    """One run of the model's step scenario (`model` = prepare_model's parameter file and executable) for
    MODEL_CYCLES cycles: the filter at `vctrl`, the VCO as the line `vco_line` = (Kvco, f at v0, v0) with the
    start transient (df0, tau), the first channel edge `start_error` after the first reference edge at the PFDs
    t_ref0. Returns the error and the reference edge of every cycle and the model's printed figures."""
    params, exe = model
    csv = folder / "model" / f"{tag}.csv"
    kvco, f_v0, v0 = vco_line
    df0, tau = transient
    plus = {"vctrl0_v": f"{vctrl:.9g}", "start_error_s": f"{start_error:.9g}",
            "t_ref0_s": f"{t_ref0:.12g}", "t_rst_s": "1.08e-9", "t_ref_fall0_s": f"{t_fall0:.12g}",
            "cycles": str(MODEL_CYCLES), "vco_f0_hz": f"{f_v0:.12g}", "vco_v0_v": f"{v0:.9g}",
            "vco_kvco_hz_per_v": f"{kvco:.9g}"}
    if df0 != 0.0:
        plus.update({"vco_start_df_hz": f"{df0:.9g}", "vco_start_tau_s": f"{tau:.9g}"})
    figs = rnm.run(exe, params, "step", csv, plus)
    rows = np.genfromtxt(csv, delimiter=",", names=True)
    e_model = np.atleast_1d(np.asarray(rows["err_s"], dtype=float))
    t_model = np.atleast_1d(np.asarray(rows["t_ref_s"], dtype=float))
    if e_model.size < MODEL_CYCLES or not np.isfinite(e_model).all():
        raise BenchError(f"the model's {tag} run gave {e_model.size} cycles, {MODEL_CYCLES} run")
    return e_model, t_model, figs


def comparison_ready(check: Path, folder: Path, model: tuple, vdd: float, t_ref0: float, vctrl: float,
                     transient: tuple, t_fall0: float) -> bool:
    """The second half of the main run's stop rule (the module text, step 5), asked once the lock criterion holds:
    the model from the same start on the running loop's VCO line so far (startpoint.loop_kvco over the check file's
    edges and vctrl, run_model_step as model_comparison runs it) and the transistors' error so far give the rows'
    comparison (compare_from_start) without loopmeas.NotSettled. Where the run stops, the check's edges are the
    whole run's, so the comparison after it is this one. A check that cannot be made (a measurement or the model
    failing) prints a note and stops the run: the comparison after it then gives its own note and no figure."""
    try:
        data = wave.read_wrdata(check, CHECK.split())
        cyc = loopmeas.measure_cycles(rising(data, "v(ref)", vdd), [rising(data, c, vdd) for c in CH], F_REF,
                                      t_ref0 - 0.25 * T_REF)
        line = startpoint.loop_kvco(rising(data, "v(clk_out)", vdd), np.append(cyc.t, cyc.t_close), data.time,
                                    data["v(vctrl)"])
        e_model, _, _ = run_model_step(folder, model, "step_check", vctrl, line, transient, float(cyc.t[0]),
                                       t_fall0, float(cyc.e[0]))
        compare_from_start(cyc.e, e_model, HOLD_CYCLES)
    except loopmeas.NotSettled as error:
        print(f"note: main run, cycle {cyc.n}: the comparison cannot be made yet ({error})", flush=True)
        return False
    except (BenchError, startpoint.StartError, loopmeas.MeasError, rnm.RnmError, wave.WaveError) as error:
        print(f"note: main run: the stop rule's comparison check failed ({error}); the run stops", flush=True)
    return True


def model_comparison(folder: Path, model: tuple, vctrl: float, vco_line: tuple, transient: tuple, t_ref0: float,
                     t_fall0: float, e_tran: np.ndarray) -> tuple[dict, list, tuple, np.ndarray]:
    """Run the model's step scenario from the same start as the main run (run_model_step: the first channel edge
    e_tran[0] after the first reference edge t_ref0, the VCO line of the running loop) and compare: the rows'
    comparison (compare_from_start) and the one with each side's own hold as its final value (compare_own_hold).
    Returns the printed figures, the notes on any figure that cannot be given (a response that has not settled
    by the end of the run, a transistor figure of zero: that row then has no figure and fails), the model's
    (reference edge times, phase errors) over the transistors' cycles, for the plot, and the model's whole run."""
    e_model, t_model, figs = run_model_step(folder, model, "step", vctrl, vco_line, transient, t_ref0, t_fall0,
                                            float(e_tran[0]))
    curve = (t_model[:e_tran.size], e_model[:e_tran.size])
    figures = {"model_assertion_failures": figs["assertion_failures"],
               "model_start_phase_error_ps": e_model[0] * 1e12}
    notes = []
    settled = settled_values(e_tran, e_model, HOLD_CYCLES)
    figures.update({"settled_error_model_ps": settled["settled_model_s"] * 1e12,
                    "settled_error_transistors_ps": settled["settled_transistors_s"] * 1e12,
                    "hold_mean_model_ps": settled["hold_model_s"] * 1e12,
                    "model_tail_in_hold_ps": (settled["hold_model_s"] - settled["settled_model_s"]) * 1e12})
    try:
        own = compare_own_hold(e_tran, e_model, HOLD_CYCLES)
        figures.update({"own_hold_final_model_ps": own["own_hold_final_model_s"] * 1e12,
                        "settling_own_hold_cycles_transistors": own["settling_own_hold_cycles_transistors"],
                        "settling_own_hold_cycles_model": own["settling_own_hold_cycles_model"],
                        "overshoot_own_hold_pct_transistors": own["overshoot_own_hold_pct_transistors"],
                        "overshoot_own_hold_pct_model": own["overshoot_own_hold_pct_model"]})
        for key, side in (("settling_own_hold_mismatch_pct", "settling_own_hold_cycles_"),
                          ("overshoot_own_hold_mismatch_pct", "overshoot_own_hold_pct_")):
            try:
                figures[key] = loopmeas.mismatch_pct(own[side + "model"], own[side + "transistors"])
            except loopmeas.MeasError as error:
                notes.append(f"{key} is not given: {error}")
    except loopmeas.MeasError as error:
        notes.append(f"the comparison on each side's own hold is not given: {error}")
    try:
        c = compare_from_start(e_tran, e_model, HOLD_CYCLES)
    except loopmeas.NotSettled as error:
        notes.append(f"settle_mismatch_pct and overshoot_mismatch_pct are not given: {error}")
        return figures, notes, curve, e_model
    figures.update({"step_seen_transistors_ps": c["step_seen_transistors_s"] * 1e12,
                    "step_seen_model_ps": c["step_seen_model_s"] * 1e12,
                    "settle_cycles_transistors": c["settle_cycles_transistors"],
                    "settle_cycles_model": c["settle_cycles_model"],
                    "settle_interp_cycles_transistors": c["settle_interp_cycles_transistors"],
                    "settle_interp_cycles_model": c["settle_interp_cycles_model"],
                    "overshoot_pct_transistors": c["overshoot_pct_transistors"],
                    "overshoot_pct_model": c["overshoot_pct_model"],
                    "step_rms_difference_ps": c["step_rms_difference_s"] * 1e12})
    for key, model_v, tran in (("settle_mismatch_pct", c["settle_cycles_model"], c["settle_cycles_transistors"]),
                               ("overshoot_mismatch_pct", c["overshoot_pct_model"], c["overshoot_pct_transistors"]),
                               ("settle_interp_mismatch_pct", c["settle_interp_cycles_model"],
                                c["settle_interp_cycles_transistors"])):
        try:
            figures[key] = loopmeas.mismatch_pct(model_v, tran)
        except loopmeas.MeasError as error:      # the transistors' figure is zero: no relative difference
            notes.append(f"{key} is not given: {error}")
    return figures, notes, curve, e_model


# The loop-gain fit's grid (loopmeas.fit_gain): the scale k of the linear loop's gain, a factor 4 either way.
BW_FIT_K = (0.25, 4.0)


def linear_loop_params(values: dict, kvco: float, v_cp: float, cptrim: int = startpoint.CPTRIM,
                       n_div: float | None = None):
    """The linear loop (ustapll.linloop.from_values) of the model's parameters at the corner (`values`, the
    parameter file of prepare_model): the pump's four slices at the start's trim code `cptrim` and the lock's cp
    voltage `v_cp`, the PFD's measured charge slope over the ideal, the filter as measured (loads included), the
    VCO gain `kvco` of the running loop, N = the bin's N + alpha (`n_div`, RATIO unless given)."""
    from ustapll import linloop
    return linloop.from_values(values, n_div=RATIO if n_div is None else n_div, kvco_hz_per_v=kvco, cptrim=cptrim,
                               v_cp=v_cp)


def bandwidth_fit(p, e_tran: np.ndarray, e_model: np.ndarray, sign: float,
                  first: int = startpoint.RESET_PERIODS) -> dict:
    """The loop's bandwidth from its step response: the linear loop `p`'s gain scaled by k (linloop.with_gain) so
    that its reference-cycle step response (linloop.step_response) fits the error of each cycle from `first` to
    the end of the transistors' run, least squares on the 10-cycle means with the settled error and the step free
    (loopmeas.fit_gain; `sign` the step's expected sign); the same fit to the model's run over the same cycles.
    Returns k, the fit's rms residual (s), its settled error and step (s) and the bandwidth and peaking of each
    side's fitted loop and of `p` itself."""
    from ustapll import linloop
    e_tran = np.asarray(e_tran, dtype=float)
    n = e_tran.size - first
    if n < 20:
        raise BenchError(f"the bandwidth fit needs at least 20 cycles after cycle {first} ({n})")
    e_model = np.asarray(e_model, dtype=float)
    if e_model.size < e_tran.size:
        raise BenchError(f"the model's run is shorter ({e_model.size}) than the transistors' ({e_tran.size})")

    def response(k: float):
        return linloop.step_response(linloop.with_gain(p, k), n)

    out = {}
    bw0, pk0 = linloop.bandwidth_peaking(p)
    out.update({"bw_linear_model_params_hz": bw0, "peaking_linear_model_params_db": pk0})
    for side, e in (("transistors", e_tran[first:]), ("model", e_model[first:first + n])):
        fit = loopmeas.fit_gain(e, response, sign, k_lo=BW_FIT_K[0], k_hi=BW_FIT_K[1])
        bw, pk = linloop.bandwidth_peaking(linloop.with_gain(p, fit.k))
        out.update({f"k_{side}": fit.k, f"fit_rms_{side}_s": fit.rms, f"fit_settled_{side}_s": fit.offset,
                    f"fit_step_{side}_s": fit.amplitude, f"bw_{side}_hz": bw, f"peaking_{side}_db": pk})
    return out


def bandwidth_lines(params: Path, kvco: float, v_cp: float, e_tran: np.ndarray, e_model: np.ndarray,
                    cptrim: int = startpoint.CPTRIM, sign: float | None = None) -> list[str]:
    """The printed lines of bandwidth_fit (the module text, step 8) with the linear loop of linear_loop_params at
    the start's trim code; `sign` the step's (the start error's after the reset periods; START_ERROR's unless
    given); a note and no figure when it cannot be made."""
    from ustapll import linloop
    try:
        values = paramfile.read(params, subset="loop")
        b = bandwidth_fit(linear_loop_params(values, kvco, v_cp, cptrim), e_tran, e_model,
                          float(np.sign(START_ERROR)) if sign is None else float(sign))
    except (BenchError, loopmeas.MeasError, paramfile.ParamFileError, linloop.LoopError) as error:
        return [f"note: bw_transistors_mhz is not given: {error}"]
    return [f"bw_linear_model_params_mhz = {b['bw_linear_model_params_hz'] / 1e6:.4f}",
            f"peaking_linear_model_params_db = {b['peaking_linear_model_params_db']:.3f}",
            f"bw_transistors_mhz = {b['bw_transistors_hz'] / 1e6:.4f}",
            f"peaking_transistors_db = {b['peaking_transistors_db']:.3f}",
            f"bw_fit_k_transistors = {b['k_transistors']:.4f}",
            f"bw_fit_rms_transistors_ps = {b['fit_rms_transistors_s'] * 1e12:.3f}",
            f"bw_fit_settled_transistors_ps = {b['fit_settled_transistors_s'] * 1e12:.2f}",
            f"bw_model_fit_mhz = {b['bw_model_hz'] / 1e6:.4f}",
            f"bw_fit_k_model = {b['k_model']:.4f}",
            f"bw_fit_rms_model_ps = {b['fit_rms_model_s'] * 1e12:.3f}",
            f"bw_fit_settled_model_ps = {b['fit_settled_model_s'] * 1e12:.2f}"]


# ---------------------------------------------------------------------------------------------------------------
# 6. the printed verdict
# ---------------------------------------------------------------------------------------------------------------

def report(locked: bool, reasons: list[str], lock, start_pfd: float, start_ch: float, missing: int,
           spur, floor, power) -> list[str]:
    """The lines the bench prints for its verdict. The figures at lock (static_phase_error_ps, ref_spur_dbc,
    power_mw) appear only when locked; ref_spur_dbc is never below the method's floor."""
    lines = [f"note: not locked: {r}" for r in reasons]
    lines += [f"start_pfd_error_ps = {start_pfd * 1e12:.1f}",
              f"start_phase_error_ps = {start_ch * 1e12:.1f}",
              f"hold_mean_error_ps = {lock.mean_error * 1e12:.2f}",
              f"hold_half_difference_ps = {lock.half_difference * 1e12:.2f}",
              f"vco_freq_mhz = {lock.f_vco / 1e6:.4f}",
              f"pump_pulses_missing = {missing}",
              f"locked = {int(bool(locked))}"]
    if not locked:
        return lines + ["note: static_phase_error_ps, ref_spur_dbc and power_mw are figures at lock and are "
                        "not given"]
    if spur is None or floor is None or power is None:
        raise BenchError("a locked loop needs its spur, the spur method's floor and its power")
    lines += [f"ref_spur_measured_dbc = {spur.dbc:.2f}", f"ref_spur_floor_dbc = {floor.dbc:.2f}"]
    if spur.dbc < floor.dbc:
        lines.append("note: the spur reads below the method's floor; the floor is given as the figure")
    lines += [f"ref_spur_dbc = {max(spur.dbc, floor.dbc):.2f}",
              f"power_mw = {power * 1e3:.3f}"]
    return lines


def static_error_lines(locked: bool, settled_transistors_ps: float | None) -> list[str]:
    """static_phase_error_ps, a figure at lock: the magnitude of the transistors' settled static error (the
    comparison's settled value, step 7), printed only when locked and when that value was given; the hold's signed
    mean is printed apart (hold_mean_error_ps)."""
    if not locked:
        return []
    if settled_transistors_ps is None or not math.isfinite(settled_transistors_ps):
        return ["note: static_phase_error_ps is not given: the transistors' settled value needs the model's "
                "comparison, which was not made"]
    return [f"static_phase_error_ps = {abs(settled_transistors_ps):.2f}"]


# ---------------------------------------------------------------------------------------------------------------
# 1-2. the codes from the model's cold start, the first estimate of the control voltage
# ---------------------------------------------------------------------------------------------------------------

def cold_plusargs(b: startpoint.SpeedBin, cycles: int | None = None) -> dict:
    """The cold scenario's plusargs at the bin, as the sweeps driver and the model bench give them: the register
    words K, f, MOD at step 1/4 (+quarter=1) and the run's length, rnm.COLD_CYCLES unless given (the
    slowest calibration and lock of the model bench's corners and bins fit in it, with the logic's lock: its
    header)."""
    n = rnm.COLD_CYCLES if cycles is None else cycles
    if isinstance(n, bool) or not isinstance(n, int) or n < 1:
        raise BenchError(f"bad cold-start length {n!r}")
    return {"k": b.k, "frac": b.frac, "mod": b.mod, "quarter": 1, "cycles": n}


def cold_start(exe: Path, params: Path, work: Path, b: startpoint.SpeedBin) -> tuple[int, int, int, list[str]]:
    """The model's cold start at the bin (scenario cold, cold_plusargs) with this run's parameter file: (band,
    kvco, cptrim) that its calibration left (startpoint.codes_from_cold: the run fails when calibration failed or
    the model did not lock) and the lines to print. The logic's lock must rise in the run and hold to its end
    (rnm.lock_held), so that no recalibration changed the codes after calibration's end."""
    csv = work / "cold.csv"
    figs = rnm.run(exe, params, "cold", csv, cold_plusargs(b))
    band, kvco, cptrim = startpoint.codes_from_cold(figs)
    if int(figs["assertion_failures"]) != 0:
        raise BenchError(f"the model's cold start had {int(figs['assertion_failures'])} assertion failures; see "
                         f"{csv.with_suffix('.log')}")
    try:
        k_lock = rnm.lock_held(rnm.record(csv), rnm.COLD_CYCLES, "the model's cold start")
    except rnm.RnmError as error:
        raise BenchError(str(error)) from None
    lines = [f"cold_cal_done = {int(figs['cal_done'])}", f"cold_cal_fail = {int(figs['cal_fail'])}",
             f"cold_start_locked = {int(figs['cold_start_locked'])}",
             f"cold_cal_vctrl_v = {figs['cal_vctrl_v']:.4f}",
             f"cold_logic_lock_edge = {k_lock}"]
    if "lock_time_us" in figs:
        lines.append(f"cold_lock_time_us = {figs['lock_time_us']:.3f}")
    return band, kvco, cptrim, lines


def curve_estimate(values: dict, band: int, kvco: int, target: float) -> tuple[float, float, list[float]]:
    """(vctrl, Kvco, the curve's control voltages): the first estimate of the control voltage of `target` on the
    band's curve of the parameter file (startpoint.vctrl_at, linear between its points around the target) and the
    curve's slope there. The file holds the bands at its gain code vco_kvco_code only; BenchError when the start's
    gain code `kvco` is another (the curve would be another gain's)."""
    try:
        code = int(values["vco_kvco_code"])
        nv = int(values["vco_nv"])
        v = [float(values[f"vco_vctrl_v_{i}"]) for i in range(nv)]
        f = [float(values[f"vco_f_hz_b{band}_{i}"]) for i in range(nv)]
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"the parameter file holds no curve of band {band}: {error}") from None
    if kvco != code:
        raise BenchError(f"the start's gain code {kvco} is not the parameter file's {code}: no curve at that code")
    vc, slope = startpoint.vctrl_at(v, f, target)
    return vc, slope, v


# ---------------------------------------------------------------------------------------------------------------
# main
# ---------------------------------------------------------------------------------------------------------------

def main() -> int:
    header = Path(env("SIGNOFF_HEADER"))
    netlist = Path(env("SIGNOFF_NETLIST"))
    folder = Path(env("SIGNOFF_DIR"))
    corner = env("SIGNOFF_CORNER")
    vdd = float(env("SIGNOFF_VDD"))
    b = loop_bin(corner, os.environ.get("LOOP_BIN"))             # a bad value stops here, before any run
    configure(b, start_error(os.environ.get("LOOP_START_ERROR_S"), startpoint.planned_start_error(b)))
    fixed = fixed_cycles(os.environ.get("LOOP_CYCLES"))       # a bad value stops here, before any run
    if fixed:
        print(f"note: development run (LOOP_CYCLES): the main run goes to {fixed} reference cycles and the hold "
              f"is its last {HOLD_CYCLES}")
    spiceinit(folder)
    words = (b.k, b.frac, b.mod)
    print(f"note: speed bin N + alpha = {b.name} (K/f/MOD = {b.k}/{b.frac}/{b.mod}, step 1/4"
          + (", LOOP_BIN" if (os.environ.get("LOOP_BIN") or "").strip() else f", the corner {corner}'s") + ")")
    print(f"bin_n_alpha = {RATIO:.4f}")
    print(f"bin_target_mhz = {F_TARGET / 1e6:.4f}")
    print(f"bin_reset_ratio = {b.reset_ratio}")
    print(f"bin_modulator_period = {b.modulator_period}")
    print(f"hold_cycles = {HOLD_CYCLES}")

    # 1. the model's parameters at the corner, as the model bench measures them (every band at the reset gain
    # code, the pump at every trim code, the PFD, the filter, the delays, the taps), the band decks with the ring's
    # rail; beside them the model's build with the product's reset values, for the cold start
    from concurrent.futures import ThreadPoolExecutor
    pool = ThreadPoolExecutor(max_workers=1)
    work = folder / "model"
    work.mkdir(exist_ok=True)
    cold_build = pool.submit(rnm.build, work / "build_cold")
    rails: dict = {}
    params = measure.measure(header, netlist, work, vdd, corner, subset="all", jobs=MEASURE_JOBS,
                             vco_gains=False, vco_rails=rails)
    values = paramfile.read(params)
    print(f"preset_tap_lo_v = {values['preset_v_c1']:.4f}")
    print(f"preset_tap_mid_v = {values['preset_v_c2']:.4f}")
    print(f"preset_tap_hi_v = {values['preset_v_c4']:.4f}")

    # 2. the model's cold start at the bin (the product's reset values, the bin's words written as the sweeps
    # driver writes them), and the codes that its calibration left
    cold_exe = cold_build.result()
    band, kvco, cptrim, cold_lines = cold_start(cold_exe, params, work, b)
    for line in cold_lines:
        print(line)
    print(f"start_band = {band}")
    print(f"start_kvco = {kvco}")
    print(f"start_cptrim = {cptrim}")

    # the control voltage of the target on the band's curve at the reset gain code (the first estimate, which
    # the pre-run corrects) and the ring's rail there
    v_est, kvco_curve, curve_v = curve_estimate(values, band, kvco, F_TARGET)
    print(f"start_band_curve_kvco_mhz_per_v = {kvco_curve / 1e6:.1f}")
    print(f"start_vctrl_estimate_v = {v_est:.4f}")

    # 3. the logic with the start's codes and the bin's words as its reset values; beside it, the model's build
    # for the step run
    model_job = pool.submit(prepare_model, folder, params, band, cptrim, kvco, words)
    lib = build_cosim(folder, band, cptrim, kvco, words)

    # the bias, V2I and pump at their operating point; the filter at the estimate
    ic, i_up, i_dn, op_vring = operating_point(folder, header, netlist, vdd, band, v_est, cptrim, kvco)
    print(f"start_pump_up_ua = {i_up * 1e6:.3f}")
    print(f"start_pump_dn_ua = {i_dn * 1e6:.3f}")
    ic.update(startpoint.state_ic(vdd, v_est, b.reset_ratio))
    ic.update(startpoint.code_ic(vdd, band, cptrim, kvco, b.reset_ratio))
    # the ring's rail and the V2I's group drains at their running values (the band deck's means at the curve's
    # control voltages, linear in vctrl at the estimate), not at the operating point's (the ring stopped: vring
    # op_vring): started there, the ring's rail falls by about 0.48 V when it starts (start_op_vring_v 1.6135 V
    # against start_vring_v 1.1363 V, printed by the development run LOOP_CYCLES=280 at tt, schematic with
    # phase_sel extracted), and that step couples through the band groups' gate-drain capacitance into the V2I's
    # filtered gate node gb, which the filter (bypass open) holds and then lets drift into its resistor's own
    # capacitance for microseconds, a frequency drift that the product, whose ring runs from BIAS on, never has
    # (failure note "loop bench: the ring's rail started from the stopped operating point drifted the VCO")
    missing = [v for v in curve_v if (band, v) not in rails]
    if missing:
        raise BenchError(f"the measurement holds no rail means of band {band} at {missing} V")
    rail_start = startpoint.rail_at(v_est, [(v, rails[(band, v)]) for v in curve_v])
    for node, value in rail_start.items():
        ic["xcore." + node[2:-1]] = value
    print(f"start_op_vring_v = {op_vring:.4f}")
    print(f"start_vring_v = {rail_start['v(xvco.vring)']:.4f}")

    # 4. the pre-run: vctrl held at the estimate
    pre, _ = run_deck(folder, header=header, netlist=netlist, lib=lib, vdd=vdd, ic=ic, hold_vctrl=v_est,
                      ref_source=startpoint.reference_pwl(vdd, startpoint.PRE_REF, startpoint.PRE_CYCLES),
                      t_stop=startpoint.PRE_REF + (startpoint.PRE_CYCLES + 0.3) * T_REF,
                      what="the pre-run: the VCO, the reference path and the channels, vctrl held")
    t_r = rising(pre, "v(ref)", vdd)
    k0, k1 = startpoint.PRE_WINDOW
    if t_r.size <= k1:
        raise BenchError(f"the pre-run: {t_r.size} reference edges, {k1 + 1} needed")
    t_out_pre = rising(pre, "v(clk_out)", vdd)
    f_pre = startpoint.window_frequency(t_out_pre, t_r[k0], t_r[k1])
    vring = startpoint.window_mean(pre.time, pre["v(xcore.xvco.vring)"], t_r[k0], t_r[k1])
    t_fall0 = float(falling(pre, "v(ref)", vdd)[0])       # ref's first falling edge at the PFDs
    path_delay = float(t_r[0]) - startpoint.PRE_REF
    ch_pre = [rising(pre, c, vdd) for c in CH]
    t_ch1 = startpoint.first_channel_edge(ch_pre)
    pos = startpoint.channel_positions(ch_pre, t_out_pre, startpoint.PRE_CYCLES)
    df0, tau = startpoint.start_transient(t_out_pre, f_pre)
    v_main = startpoint.corrected_vctrl(v_est, f_pre, kvco_curve, F_TARGET)
    # the first channel edge at the target: the pre-run's, its count of VCO cycles taken at the main run's frequency
    p0 = float(startpoint.edge_positions([t_ch1], t_out_pre)[0])
    t_ch1_main = t_ch1 + p0 * (1.0 / F_TARGET - 1.0 / f_pre)
    offset = startpoint.placement(pos, F_TARGET)
    t_ref0 = startpoint.first_reference_edge(t_ch1_main, START_ERROR, path_delay)
    print(f"pre_run_vco_mhz = {f_pre / 1e6:.3f}")
    print(f"pre_run_vring_v = {vring:.4f}")
    print(f"pre_run_start_transient_mhz = {df0 / 1e6:.2f}")
    print(f"pre_run_start_transient_ns = {tau * 1e9:.3f}")
    print(f"reference_path_delay_ps = {path_delay * 1e12:.1f}")
    print(f"pre_run_first_channel_edge_ns = {t_ch1 * 1e9:.4f}")
    print(f"channel_static_offset_ps = {offset * 1e12:.1f}")
    print(f"start_vctrl_main_v = {v_main:.4f}")
    # the same start as the pre-run's but for the control voltage: the ring's rail and the group drains again at
    # the running estimate, so that the ring leaves its .ic state as it did there (the start transient and the first
    # channel edge)
    ic.update(startpoint.state_ic(vdd, v_main, b.reset_ratio))

    # 5. the main run, until the lock criterion holds (main_run)
    print(f"start_error_planned_ps = {START_ERROR * 1e12:.1f}")
    print(f"start_error_after_reset_periods_ps = {(START_ERROR + offset) * 1e12:.1f}")
    data, text, cycles = main_run(folder, t_ref0, vdd, header=header, netlist=netlist, lib=lib, ic=ic,
                                  settled=lambda check: comparison_ready(check, folder, model_job.result(), vdd,
                                                                         t_ref0, v_main, (df0, tau), t_fall0))
    print(f"run_cycles = {cycles}")
    m = re.search(r"Total analysis time \(seconds\) = (\S+)", text)
    if m:
        print(f"loop_sim_seconds = {float(m.group(1)):.1f}")

    # 6. measurements
    t_ref = rising(data, "v(ref)", vdd)
    t_ch = [rising(data, c, vdd) for c in CH]
    t_out = rising(data, "v(clk_out)", vdd)
    release = t_ref0 - 0.25 * T_REF
    cyc = loopmeas.measure_cycles(t_ref, t_ch, F_REF, release)
    if cyc.n != cycles:
        raise BenchError(f"the main run gave {cyc.n} measured cycles, {cycles} run")
    t0, t1 = loopmeas.hold_window(cyc, HOLD_CYCLES)
    lock = loopmeas.lock_check(cyc, t_out, f_target=F_TARGET, hold=HOLD_CYCLES, window=LOCK_WINDOW, drift=DRIFT,
                               f_tol=FREQ_TOL)
    start_ch = loopmeas.start_phase_error(cyc, release)
    start_pfd = pfd_error_at(data, vdd, float(cyc.t[0]))
    hold_edges = t_ref[(t_ref >= t0 - 1e-12) & (t_ref <= t1 + 1e-12)]
    missing, sl, cy = loopmeas.pump_activity(hold_edges, [(rising(data, u, vdd), rising(data, d, vdd))
                                                          for u, d in zip(UP, DN)], F_REF)
    locked, reasons = loopmeas.lock_decision(lock, start_pfd, start_ch, missing, min_start=MIN_START_ERROR,
                                             agree=START_AGREE)
    spur = floor = power = None
    if locked:
        spur = loopmeas.ref_spur(t_out, t0, t1, F_REF)
        floor = loopmeas.spur_floor(t_out, t0, t1, F_REF)
        power = loopmeas.supply_power(data.time, data["i(vcore)"], vdd, t0, t1)
    for line in report(locked, reasons, lock, start_pfd, start_ch, missing, spur, floor, power):
        print(line)
    # 7. the model from the same start (the VCO's gain in the running loop, the model's parameters, its run)
    try:
        kvco_loop, f_mean, v_mean = startpoint.loop_kvco(t_out, np.append(cyc.t, cyc.t_close), data.time,
                                                         data["v(vctrl)"])
        print(f"kvco_running_loop_mhz_per_v = {kvco_loop / 1e6:.1f}")
        print(f"vco_at_mean_vctrl_mhz = {f_mean / 1e6:.4f}")
        print(f"mean_vctrl_v = {v_mean:.4f}")
        model = model_job.result()
        pool.shutdown()
        cmp_, cmp_notes, model_curve, e_model = model_comparison(folder, model, v_main,
                                                                 (kvco_loop, f_mean, v_mean), (df0, tau),
                                                                 float(cyc.t[0]), t_fall0, cyc.e)
    except (BenchError, startpoint.StartError, loopmeas.MeasError, measure.MeasureError, rnm.RnmError) as error:
        # the comparison's rows then have no figure and fail, and so does static_phase_error_ps (the settled
        # value is the comparison's); the verdict and the other figures at lock stand
        cmp_, cmp_notes, model_curve, e_model = {}, [f"the model's comparison could not be made: {error}"], None, None
    for key, value in cmp_.items():
        print(f"{key} = {value:.4g}")
    for note in cmp_notes:
        print(f"note: {note}")
    for line in static_error_lines(locked, cmp_.get("settled_error_transistors_ps")):
        print(line)
    # the transistors' bandwidth: the linear loop of the model's parameters, its gain scaled to fit the responses
    if e_model is not None:
        v_cp = startpoint.window_mean(data.time, data["v(xcore.cp)"], t0, t1)       # cp over the hold
        print(f"hold_cp_v = {v_cp:.4f}")
        for line in bandwidth_lines(model[0], kvco_loop, v_cp, cyc.e, e_model, cptrim,
                                    float(np.sign(START_ERROR + offset))):
            print(line)
    else:
        print("note: bw_transistors_mhz is not given: the model's parameters and run are missing")

    import plot_lock
    plot_lock.plot(data, folder / "lock-transient.png", corner=corner, release=release, f_ref=F_REF,
                   threshold=vdd / 2, channels=CH, model=model_curve,
                   speed_bin=b.name.replace("+", " + ") if "+" in b.name else b.n_alpha,
                   codes={"band": band, "kvco": kvco, "cptrim": cptrim})
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, startpoint.StartError, curves.CurvesError, wave.WaveError, loopmeas.MeasError,
            measure.MeasureError, rnm.RnmError, paramfile.ParamFileError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
