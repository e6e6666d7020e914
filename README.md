# ustapll

ustapll is a fractional-N clock synthesizer, delivered as hard IP for the DRAM interface of a SKY130 1.8 V system
chip: from a 100 MHz reference it makes the 0.800 to 1.067 GHz clock of a DDR3-class PHY. It reduces the modulator's
quantization noise by space-time averaging with four channels ("A Fractional-N PLL With Space–Time Averaging for
Quantization Noise Reduction", Sections III and IV): a MASH 1-1-1 modulator quantizes N + α in steps of 1/4, one
multi-modulus divider makes the lead edge and one VCO-clocked flop the lag edge a VCO cycle later, a
data-weighted-averaging generator picks which channels take the lag edge, and a vector tri-state PFD and a vector
current-steering pump (a quarter of the current a slice) average the four channel edges in the charge domain. The
oscillator is a three-stage cross-coupled ring, current-starved through a V2I, with 16 coarse bands and a gain code;
the band mirror's gates sit behind a low-pass filter against the bias's noise (about 10 MOhm into a 14 pF MOS
capacitor, corner near 1.2 kHz at tt), whose bypass `fbyp` the sequencer closes from every start or
recalibration through the bias wait, band search, gain measurement and trim, and opens at FINAL, 2.56 us before
the loop is released (analog/vco_v2i.sp and analog/pll_core.sp give the sequence; in manual mode the bypass is
closed while the preset code is on).

## Block diagram

```
            +------------------------------ logic (rtl/, SystemVerilog, co-simulated through d_cosim) ------------------+
            | MASH 1-1-1 (step 1 or 1/4) -> integer part + k/4 -> DWA + XOR flags | start-up sequencer | lock | registers   |
            +--ratio[3:0]----------sel[3:0]----------band[3:0] kvco[1:0] fbyp-cptrim[3:0]---preset[2:0]--en---------------+
                  |                  |                       |                       |             |           ^ clk_ref, clk_div
 ref --+          v                  v                       v                       v             v           |
 100MHz|   +-------------+  lead  +-----------+ ch0..3 +----------+ up/dn x4 +------------+   +-----------------+
       |   |   mmd 4..15 |------->| phase_sel |------->| pfd  x4  |--------->| cp_slice x4|-->| lpf (3rd order) |--+ vctrl
       |   | 3 x div23   |        | lead/lag  |        +----------+          +------------+   | + vctrl_preset  |  |
       |   +-------------+        | 4 mux+ret |             ^ ref                  ^ ib_cp     +-----------------+  |
       |          ^ ck            +-----------+             |                      |                              |
       +----------|-----------------------^-----------------+               +------+                              |
                  |                       | ck, ckb                         | bias |--ib_v2i                      |
                  +-----------+-----------+-------------+                   +------+   |                          |
                              |  vco: vco_v2i -> vco_ring (3-stage, cross-coupled)  <--+------- vctrl -------------+
                              +-----------------------------+--> clk_buf --> clk_out (100 fF)
```

## Results

Every row of the locked limits (signoff/ustapll.limits.toml), as the `signoff run signoff/ustapll.toml` of `.ci/run`
judged it on a clean clone of commit 4acac2d (its build/signoff/ustapll/spec/table.md, copied unchanged; CI=true, an empty
HOME, ../shared beside it; 6152 s in all: set-up and tests 339 s, the spec check 4282 s, the faults check 1531 s). "On the schematic" means transistor figures from the schematic and model
figures from parameters measured at the same corner from the schematic; phase_sel is simulated from its extracted
layout in every bench that holds it (the loop bench, the model bench's delay deck, the jitter budget's PFD deck). The
loop rows (reference spur, static phase error, power, lock, settling and overshoot) are the loop bench's: the
transistor loop at N + alpha = 9.3 from the reset gain and trim codes (kvco 2, cptrim 8), one speed bin only; the
routed logic's three rows are its flow bench's. Pending rows, with their reasons and attempts, are in
signoff/pending; the loop bench's figures at each corner are below the table.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest band at Vctrl 0.6 V reaches 0.800 GHz (transistors) | at most 0.8 | 0.4569 | GHz | ff temp=125 | 0.2234 | 0.4569 | met on the schematic |
| Highest band at Vctrl 1.2 V reaches 1.067 GHz (transistors) | at least 1.067 | 1.2357 | GHz | ss temp=-40 | 1.2357 | 1.7539 | met on the schematic |
| Overlap of each pair of adjacent bands over Vctrl 0.6 to 1.2 V, as a share of the lower band's span (transistors) | at least 10 | 39.21 | % | ff temp=125 | 39.21 | 50.023 | met on the schematic |
| Closed-loop -3 dB bandwidth after pump trim, 2 MHz within 25%, at each speed bin (model) | at least 1.5, at most 2.5 | 2.3351 | MHz | ss | 1.7241 | 2.3351 | met on the schematic |
| Jitter peaking of the closed-loop response after trim, at each speed bin (model) | at most 1.5 | 1.022 | dB | ff | 0.76 | 1.022 | met on the schematic |
| Control voltage at lock after band search by counting, at each speed bin (model) | at least 0.6, at most 1.2 | 0.7381 | V | ss | 0.7381 | 0.9171 | met on the schematic |
| Assertions that bracket each analog block in the model (control voltage window, divider ratio 4 to 15, ...) that fired (model) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| From reset: start-up, band search, pump trim and lock, at each speed bin (model around the logic) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Integrated jitter 10 kHz to 50 MHz at alpha = 0.3, an estimate from simulated sensitivities and device noise (model plus .noise) | at most 10 | 12.519 | ps | ff | 10.897 | 12.519 | missed on the schematic |
| Reference spur at lock (transistors) | at most -32 | -58.88 | dBc | ff | -62.99 | -58.88 | met on the schematic |
| Magnitude of the mean offset between the reference edge and the mean channel edge at lock, before trim (transistors) | at most 150 | 26.3 | ps | ff | 3.4 | 26.3 | met on the schematic |
| One pump slice's UP minus DN current over their mean, mean plus and minus 3 sigma of mismatch, at Vctrl 0.6, 0.9 and 1.2 V (transistors) | at least -5, at most 5 | -1.7628 | % | ff vctrl=1.2, 3sigma of 30 samples | -1.7628 | 1.6643 | met on the schematic |
| Supply power of the whole loop at lock, buffer into 100 fF included (transistors) | at most 20 | 3.262 | mW | tt | 3.262 | 3.262 | met on the schematic |
| Closed loop reaches and holds lock from preset codes with a phase error, at the typical corner (transistors) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Closed loop reaches and holds lock from preset codes with a phase error, at every corner (transistors) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Settling time after the reference phase step, model against transistors, magnitude of the difference over the transistors' (model and transistors) | at most 20 | 5 | % | ss | 0 | 5 | met on the schematic |
| Overshoot after the reference phase step, model against transistors, magnitude of the difference over the transistors' (model and transistors) | at most 20 | 1.042 | % | ss | 0.6407 | 1.042 | met on the schematic |
| Failed checks of the logic's self-checking bench, a calibration that cannot succeed among its cases (logic) | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs of the logic that are unknown after reset, in Icarus (logic) | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack of the routed logic at the slow and at the fast corner, 5% derate (routed logic) | at least 0 | -12.378 | ns | tt | -12.378 | -12.378 | missed |
| Worst hold slack of the routed logic at the slow and at the fast corner, 5% derate (routed logic) | at least 0 | 0.12142 | ns | tt | 0.12142 | 0.12142 | met |
| Violations left after detailed routing of the logic (routed logic) | at most 0 | 0 |  | tt | 0 | 0 | met |
| In-band quantization noise at step 1 over step 1/4 (model) | at least 10 | 14.64 | dB | ss | 14.64 | 15.08 | met on the schematic (stretch) |
| Largest fractional spur (model) | at most -40 | -46.98 | dBc | ff | -51.99 | -46.98 | met on the schematic (stretch) |
| From reset to lock, calibrations included, at each speed bin (model); recorded, no limit | no limit | 24.22 | us | tt | 22.75 | 25.35 | measured on the schematic (stretch) |

Loop bench at each corner (the clean-clone CI of commit 4acac2d; the transistor loop at N + alpha = 9.3, from the
reset gain and trim codes; every block as transistors from its schematic except phase_sel, whose extracted layout is
simulated): start band 7 / 9 / 5 (tt / ss / ff), band search's band at the middle preset tap 0.894 / 0.849 / 0.939
V; the pump trim that the sequencer's rule would pick there 9 / 15 / 3 (printed, not used); the ring's rail started
at its running value 1.136 / 1.152 / 1.127 V (the VCO decks' means at the taps; the operating point with the ring
stopped has 1.614 / 1.525 / 1.643 V), the V2I's filter in (fbyp held at 0); the pre-run (vctrl held at 0.7926 /
0.8755 / 0.9134 V) ran the VCO at 929.184 / 929.899 / 929.123 MHz with no start transient that the fit could see
and a reference path of 128.0 / 144.3 / 119.5 ps, and the main run's filter started at 0.7965 / 0.8761 / 0.9162 V;
start error +1252 / +1250 / +1250 ps from the channels and +1226 / +1217 / +1229 ps from the PFDs, +498 ps once the
reset periods are over; the lock criterion first held after 56 / 62 / 52 reference cycles (at ff the least count,
52), where the main runs stopped, 2754 / 2466 / 3048 s of ngspice time; locked at every corner with a 40-cycle hold
mean of -3.40 / -19.19 / -26.30 ps and halves 29.4 / 28.2 / 12.5 ps apart (the limit 30), the VCO at 930.144 /
930.135 / 929.955 MHz over the hold; reference spur the method's floor -60.89 / -62.99 / -58.88 dBc (the spur read
-63.03 / -63.44 / -63.55 dBc: the floor, measured on the same edges, is higher than with a longer run, since the hold
is the first one that meets the criterion); power 3.262 / 2.974 / 3.559 mW at cptrim 8. The VCO's gain in the
running loop 213.5 / 168.2 / 324.6 MHz/V. Model from the same start: settled static error +26.3 / +18.6 / +20.8 ps
(model) and +30.3 / +17.7 / +18.5 ps (transistors); the step seen 551.5 / 574.0 / 528.8 ps (transistors) and 549.6 /
568.4 / 519.9 ps (model); settling 15 / 20 / 28 cycles on the transistors and 15 / 19 / 28 on the model (0 / 5 / 0
%); overshoot 9.077 / 9.267 / 11.38 % and 9.019 / 9.170 / 11.48 % (0.64 / 1.04 / 0.82 %); rms difference of the two
10-cycle means 2.16 / 4.24 / 2.86 ps. Lock transient at tt with the model from the same start:
docs/plots/lock-transient-tt.png (drawn by benches/loop/plot_lock.py from the same CI's tt waveforms and model
record, phase_sel extracted).
Block figures (schematic; each from the bench named):
- VCO (`signoff sim signoff/ustapll.toml vco --corner C`, every band at vctrl 0.6 / 0.9 / 1.2 V, gain code 2, cptrim
  8, the divider's and phase selector's clock load and clk_buf into 100 fF, at -40 and 125 C): band 0 at 0.6 V
  0.223..0.457 GHz and band 15 at 1.2 V 1.236..1.754 GHz over tt / ss / ff at both ends; worst adjacent-band overlap
  39.2 % (ff, 125 C); Kvco 130.7..361.9 MHz/V over all bands; clk_out's duty cycle 48.7..51.3 % (the clean-clone CI
  of commit 4acac2d). The bench runs with the V2I filter's bypass closed (fbyp = 1, as band search), and each point starts
  the ring from an operating point: the top bands read up to 0.93 % low, the ring's start coupling into the filter's
  capacitor for longer than the bench counts (docs/failures/v2i-filter-bypass.md). Tuning curves at tt:
  docs/plots/tuning-tt-m40c.png and tuning-tt-125c.png (the same run).
- Pump slice (`signoff sim signoff/ustapll.toml pump --corner C`, 30 kit mismatch samples at vctrl 0.6 / 0.9 /
  1.2 V): UP-DN mismatch, worst mean +- 3 sigma, 1.55 / 1.45 / 1.76 % (tt / ss / ff); dump node within 34.8 /
  39.3 / 31.7 mV of the output in every steering state.
- Preset ladder released (`python3 benches/pump/preset_release.py C --temp T`): at most 0.29 nA into cp at ff,
  125 C and 0.015 nA at ss, 125 C, 16 to 17 fF on cp; held (`python3 benches/pump/run_pump.py preset --corner C`),
  cp moves at most 4.3 mV for +-57.6 uA.
- Divider (`python3 benches/div/run_div.py hold --corner C --temp T`): the frozen third cell keeps its state, 0
  period errors of 131 and at most 0.07 mV drift over 380 ns at ratio 4 (ff 125 C, ss -40 C, tt).
- Bias (`python3 benches/vco/run_vco.py C --bias --header H --temp T`): ib_v2i 10.064 uA and ib_cp 10.068 uA at
  cptrim 8 (tt, 27 C), +5.6 % over -40..125 C at tt; ib_cp at cptrim 8 8.45..12.97 uA over the corners and both
  temperature ends, so the trim reaches 10 uA everywhere.
- Model parameters at tt (benches/model/measure.py in the model bench, the clean-clone CI of commit 4acac2d): R1 7.864
  kOhm, C1 142.00 pF, C2 2.352 pF (with the idle pumps' load on cp), R3 8.405 kOhm, C3 1.893 pF; 10.04 uA a pump
  slice at cptrim 8; PFD reset delay 188.0 ps.
- V2I filter's bypass (`python3 benches/vco/run_bypass.py C [--temp T]`, schematic; analog/vco_v2i.sp): corner 0.95 to
  1.44 kHz (tau 110 to 168 us) over tt, ss and ff at both temperature ends; with the bypass closed the ring current
  is within 0.1 % 1.19 to 2.11 us after en (the BIAS phase is 2.56 us); opening it at tt steps the VCO by +887.5 ppm
  (gb -108 uV), which decays with the filter's time constant; leakage through the filter's resistor moves the lock
  point by at most 0.13 % (ss, 125 C).

Calibration and temperature (model around the RTL, parameters measured at tt from the schematic; logic bench,
`signoff sim signoff/ustapll.toml logic`, the clean-clone CI of commit 4acac2d; the committed tt parameter file of
benches/logic/, measured before the filter's resize): band 5 / 7 / 9 and cptrim 5 / 9 / 12 at N + alpha = 8 / 9.33 /
10.67, vctrl at lock 0.828 / 0.799 / 0.811 V, cal_done 21.2 to 21.3 us after the restart and lock 1.93 us later;
the model bench's own cold starts at the corner's parameters pick cptrim 5 / 9 / 13 (tt), 12 / 15 / 15 (ss: the top
two bins at the trim's end, their bandwidth 2.107 and 1.788 MHz from the filter's margin) and 2 / 4 / 7 (ff); a case whose bands
cannot reach the target ends in cal_fail. A loop calibrated at 27 C keeps vctrl within 0.6..1.2 V from -40 to
125 C at 0.800, 0.933 and 1.067 GHz at tt, ss and ff (`build/venv/bin/python benches/vco/lock_range.py --header H
--netlist N --dir D --vdd V`, band set at 27 C; schematic; at ff, 1.89 V, with H from benches/pump/corner_header.py
and N the files bias, vco_v2i, vco_ring and clk_buf of analog/, 1077 s: bands 3 / 4 / 6, vctrl 0.670..1.171 V,
highest at 0.933 GHz and -40 C), though the recorded sweeps (`make sweeps`) found codes calibrated at 27 C that do
not hold at the supply ends (failure note "Sweeps: codes calibrated at 27 C do not hold at every point of
temperature and supply").

What the loop bench shows and what its figures include: phase-error settling from a preset state (the band that
band search picks at the middle preset tap, the reset gain and trim codes, the filter charged by `.ic` to the
control voltage that gives 930 MHz in the running loop, the ring's rail and the V2I's group drains at their
running values, the V2I's filter in (the core's fbyp held at 0, as after calibration, where the sequencer opens the
bypass 2.56 us before the release; docs/failures/loop-bypass-at-start.md), a reference phase error of +1.25 ns at
the first edge, the same at every corner, which the logic's two reset periods at ratio 9 bring to about +0.5 ns);
the logic runs co-simulated, in manual mode, its fbyp output on its kit buffer only. One pre-run with vctrl held measures the VCO in the running loop, the reference
path's delay, the first channel edge and the ring's start transient; beside it the model's parameters are measured
at the corner. The main run stops at the first reference cycle, from the 52nd on (the reset periods, the hold and
the comparison's 10-cycle mean), at which the lock criterion holds over its last 40 cycles, or at the 110th: the
hold of the verdict and the figures at lock are those of that first hold. The model runs from the same start (the VCO as its gain in the running loop, read from the main run,
with the ring's start transient) for 1000 cycles; settling (to within 10 % of the step) and overshoot of the
10-cycle mean are measured against each side's settled static error (the model's after 1000 cycles; the
transistors' from their hold, less the share of the filter's slow tail that the model still shows there) and
divided by the step that each side sees after the reset periods; the rms difference of the two 10-cycle means is
printed beside. Acquisition from reset is the model's cold-start row. power_mw is the core's supply (every analog
block of pll_core, clk_buf into the PHY's 100 fF included) over the 40-cycle hold; the logic, the reference's kit
inverter and the logic's kit buffers are not in it. The run is noiseless: no jitter figure comes from it. The
reference spur is printed no lower than the method's floor measured on the same edges.

Planted faults (each a patch that signoff applies to a copy of the project; its row must fail there): the logic's
band-search compare with the wrong sign (tests/faults/logic_band_sign.patch, row logic_bench); the filter's R1 drawn
with the 0.69 um poly cell (circuit_lpf_r1_width, row peaking of the model); the V2I's band-3 group with band 2's
unit count (circuit_v2i_band3_units, row band_overlap of the vco bench, whose overlap is the intersection of two
bands' ranges so that a band below its lower neighbour reads negative); in the layout, channel 1's lag track run
on into sel1's (layout_lag_sel_short, LVS of phase_sel).

### The logic through the OpenROAD flow

`make flow` (flow/run.sh, flow/config.mk, flow/constraint.sdc) takes ustapll_logic through the stock flow of
`$FLOW_HOME` on sky130hd: synthesis, floorplan, placement, clock tree, routing and the final report, timed at the
kit's slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C) Liberty in one session with a 5 % derate, a hold
margin of 0.10 ns and a setup margin of 0.05 ns. The constraints name both clocks, clk_ref (10 ns, the whole
reference domain on its falling edge) and clk_div (2.25 ns: the divider at ratio 4 in calibration at the fastest
band), and give the ports their budgets (register port, ratio and sel against the divider's and phase selector's
window at 0.800 GHz, the analog codes, the status outputs, the reset's release). flow/power.tcl then reports the
routed logic's power at the top speed bin, locked (clk_div at its mean 10 ns) and calibrating (clk_div at
1.0667 GHz / 4). python/ustapll/flowreport.py reads the flow's own reports (tests/test_flowreport.py); the bench
`flow` of the sign-off prints setup_slack_ns, hold_slack_ns and route_violations.

Figures (routed and extracted logic; the flow bench of the clean-clone CI of commit 4acac2d, the RTL in rtl/):
worst setup slack -12.38 ns at the slow corner (missed; the sequencer's pump-trim step), hold +0.121 ns, 0
violations after detailed routing; 6203 cells, cell area 45652.5 um^2 in a core of 98131.6 um^2; report_power at
the constraints' clocks 7.63 mW (slow) and 11 mW (fast). The logic's power at the top speed bin (flow/power.tcl):
locked 4.67 / 6.81 mW and calibrating 4.79 / 6.98 mW at slow / fast, with the tool's default activity on the
inputs, an estimate and not a simulation of the logic; it is not in the analog core's power row.
A pipelined sequencer reached -3.35 ns but changed a calibration result and was not kept. What misses setup, and
the attempts made: signoff/pending and docs/failures/flow-logic-slow-corner.md.

### Jitter budget (an estimate)

`make budget CORNER=C` (the bench `budget`, benches/budget/budget.py, python/ustapll/noisebudget.py with its
known-answer tests) estimates the integrated jitter from 10 kHz to 50 MHz at N + alpha = 9.3, step 1/4: the loop's
parameters measured at the corner as the model's measurement takes them, the ring's impulse sensitivity from
charge kicks spread over one period in one transient, the device noise of the ring, the V2I and the bias from
`.noise` at frozen states of the cycle, of the pump, the filter and the reference's kit inverter from `.noise` of
those blocks, the modulator's quantization noise after the four channels' averaging and the slices' mismatch
shaped by the averaging generator from the model's equations, all through the closed loop (python-control). It is
an estimate: ngspice has no periodic noise analysis, and no noisy loop is simulated.

Figures (the bench budget in the clean-clone CI of commit 4acac2d, schematic, phase_sel extracted in the PFD deck):
11.49 / 10.90 / 12.52 ps at tt / ss / ff against the 10 ps maximum (missed); pump trim 9 / 15 / 3, the loop 1.77 /
2.19 / 1.82 MHz with 0.90 / 0.78 / 1.06 dB of peaking; the VCO's open-loop phase noise -89.66 / -89.70 / -88.26
dBc/Hz at 1 MHz and -112.11 / -112.20 / -111.15 dBc/Hz at 10 MHz. By source (rms, ps): the ring 8.32 / 8.09 / 9.36
(52 to 56 %), the V2I 7.86 / 7.23 / 8.19 (43 to 47 %; its resistors 2.25 / 2.29 / 1.92: the filter's body and
the Vctrl path's degeneration), the loop filter 0.66 / 0.65 / 0.87, the quantization noise after averaging 0.71 /
0.61 / 1.11, the pump 0.26 / 0.28 / 0.29, the bias 0.26 / 0.23 / 0.21; the reference's buffer and the slices'
mismatch below 0.03. Every resistor of the .noise decks is counted (26 instances; res_xhigh_po's body, which ngspice
makes a noiseless behavioural source, through a noise-only copy: python/ustapll/resnoise.py), and the bench stops
when one has no noise. The bias's noise, 86 to 89 % of the first budget (78.62 / 82.94 / 69.18 ps, the clean-clone CI
of commit 72b6fee), is filtered in the V2I (analog/vco_v2i.sp; docs/failures/budget-vco-bias-noise.md); what misses
now is the ring's own noise and the V2I's output units (signoff/pending). Phase noise by source at tt:
docs/plots/phase-noise-tt.png (the same run).

Period and cycle-to-cycle jitter (the same budget, rms): 0.82 / 0.82 / 0.91 ps and 1.14 / 1.14 / 1.23 ps at tt /
ss / ff. The DDR3 SDRAM standard (JEDEC JESD79-3, its table of clock timing) bounds a DDR3-2133 clock (1.067 GHz) to
tJIT(per) within +-50 ps and tJIT(cc) at most 100 ps, DDR3-1600 (0.800 GHz) to +-70 ps and 140 ps: peak figures, so
an rms figure must be multiplied by its crest factor; at 14 times its rms (+-7 sigma of a Gaussian) the period
jitter is 12.7 ps and the cycle-to-cycle jitter 17.2 ps at ff, inside both bounds. These are estimates of random
device noise, not a simulation of a noisy loop.

### Sweeps (not in CI)

`make sweeps` (benches/sweeps/run.py; benches/sweeps/record.py writes docs/sweeps.md, generated, with its
command and dates): the model around the logic at every speed bin over tt / ss / ff, 1.71 / 1.80 / 1.89 V and
-40 / 27 / 125 C, each point's blocks measured as transistors first; the codes calibrated at 27 C held at -40 and
125 C; the transistor loop at tt from the other sign of the start error. The record lists every point with its
result, failures and runs not made included.

Record of `make sweeps` (docs/sweeps.md; model around the logic of commit dc6d5d9, which is the RTL in rtl/, each
point's blocks measured from the schematic with phase_sel extracted; run 2026-12-19 23:28 to 2026-12-20 03:35 UTC,
held for a sign-off run in between). Of the 27 points, 26 were measured; ss 1.71 V -40 C failed its measurement (the
filter deck read the idle pumps' load on cp as not a capacitance). Of their 78 cold starts, every one calibrated
(cal_done, no cal_fail); 76 locked within 4000 reference cycles, and ff 1.89 V 125 C and ff 1.71 V 27 C at N + alpha =
9 + 1/3 did not. Model assertions fired in 7 of the 78: the pump's compliance bracket, cp below 0.6 V in acquisition
(docs/failures/model-acquisition-cp-below-compliance.md). The codes calibrated at 27 C and held at -40 and 125 C:
51 runs, 21 ok (locked, vctrl within 0.6..1.2 V, no assertion); vctrl left the window at -40 C with 1.89 V at tt and
ss (up to 1.241 V), ff 1.71 V held at 125 C lost lock at 9 + 1/3, and most of the others fired the same compliance
bracket in their re-acquisition. The transistor loop at tt from -1.25 ns did not lock within 110 cycles (hold mean
+277 ps, still settling; the model from the same start settles in 32 cycles against the transistors' 33). The
transistor loop at the other two speed bins was not run: the logic's K, f and MOD reset values are not parameters.
These are findings of the record, not rows of the sign-off.

### Datasheet

`make datasheet RUN="..."` (docs/datasheet.py, tests/test_datasheet.py) writes docs/datasheet.md from the last
full sign-off run of both configurations (spec/table.md, spec/values.csv and report.json under build/signoff/):
every row with its limit, figure, corner, source and run, the pins, modes, register map and start-up sequence
quoted from the sources' headers, the drawn block's area, and the plots. The committed docs/datasheet.md is from the clean-clone CI of
commit 4acac2d (ustapll SIGNOFF OPEN, phase_sel SIGNOFF PASS), its open items from the signoff/pending of this commit.

### The drawn block: phase_sel

phase_sel (the lead and lag flops, the four multiplexing retiming flops and the ckb dummy load) is drawn by one
Magic script, layout/phase_sel.tcl, from the kit's device generators and hand-written wiring (`make layout-cell`;
its floorplan, matched paths, shielding, wells and taps are in the script's header). Its configuration
signoff/phase_sel.toml (kind analog) holds DRC in the kit's KLayout deck and in Magic's full rules, LVS against
analog/phase_sel.sp, C-only extraction, the bench step (benches/phase_sel/step.sp) and the layout fault. In
signoff/ustapll.toml the cell carries its layout, so that every bench that holds phase_sel (the loop bench, the
model bench's delay deck) simulates the extracted netlist at every corner.

Figures of `signoff run signoff/phase_sel.toml` (extracted layout; the clean-clone CI of commit 4acac2d, SIGNOFF
PASS: area 1458.1 um^2, wiring 242.9 fF and lag step error 1.57 to 3.49 ps, worst at ss, -40 C; the figures by net
and by corner from the clean-clone CI of commit b1a8ad4, with the same area and worst figure): area 1458.1 um^2, wiring capacitance 242.9 fF (ck 28.1 fF, ckb 4.6 fF, lead 26.5 fF, lag 22.4 fF, each
channel output 1.68 fF); lag step error at 1.25 GHz, at -40 / 125 C: tt 2.65 / 2.07 ps, ss 3.49 / 2.77 ps, ff 1.93 /
1.57 ps (limit 5 ps); ck -> channel rising 104.6 / 102.8, 140.4 / 132.0 and 83.4 / 85.2 ps. The first drawing
missed the row (up to 32.9 ps at ss, -40 C); the lead flop's stage 3, its output inverter and the channels' stage
3 were widened on the way (docs/failures/phase_sel-lead-late.md, phase_sel-clock-load-pattern.md,
layout-ckb-via-enclosure.md). Layout: docs/plots/layout-phase_sel.png (`make layout-png`, rendered from the GDS
that Magic writes, which is not committed).

## Set-up and run

On a fresh machine with the tools below, two commands set up and run everything:

```
make loop CORNER=tt     # the main job: the whole transistor loop at the typical corner (ss and ff too)
make test               # the project's tests
```

Other targets: `make layout CORNER=C` (phase_sel drawn by Magic, its PNG, `signoff run signoff/phase_sel.toml`,
then the loop bench at the corner with the extracted block; `make layout-cell` only draws it, `make layout-png`
renders its PNG), `make blocks CORNER=C` (the vco bench at -40 and 125 C and the pump bench with its 30 mismatch
samples), `make model CORNER=C` (the blocks measured at the corner, then the real-number model in Verilator at the
three speed bins), `make budget CORNER=C` (the jitter budget; at tt it renews docs/plots/phase-noise-tt.png),
`make flow` (the logic through the OpenROAD flow), `make sweeps` (the long recorded sweeps, hours; not in CI;
SWEEPS_ARGS passes --jobs or --points), `make datasheet RUN="..."` (docs/datasheet.md from the last full sign-off
run), `make cosim` (the logic's d_cosim library), `make setup` (the Python environment). `make help` lists every
target. CI (`bash .ci/run`) installs what it uses, builds the logic's co-simulation library from source and draws
phase_sel, starts `signoff run signoff/phase_sel.toml` in the background at nice 10, runs `make test`, then
`signoff run -j 24 signoff/ustapll.toml` (whose benches include the flow and the jitter budget; every bench but the
loop and the flow at nice 10, so that the loop bench's three long runs keep their cores), and prints
`signoff/pending`.

## Tools

- `signoff`, the machine's tested sign-off command (`signoff help`). Its last line is the verdict, and only
  SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on `signoff/pending`.
- ngspice 45 with XSPICE and d_cosim, and its `vlnggen` script; Verilator 5; Icarus Verilog; GNU make.
- Magic 8.3 with the kit's sky130A technology (the layout; signoff runs Magic, Netgen and KLayout for DRC, LVS
  and extraction), and `$PYTHON_EXE`'s klayout module for the layout's PNG.
- OpenROAD, Yosys and the stock OpenROAD flow scripts at `$FLOW_HOME` with their sky130hd platform (the logic's
  flow).
- The SKY130 kit at `$PDK_ROOT/sky130A` (devices sky130_fd_pr, standard cells sky130_fd_sc_hd).
- Python 3 with the packages of `requirements.txt` (numpy, scipy, matplotlib, control, pytest), installed by
  `make setup` into `build/venv`.

## Layout of the project

| path | what |
|---|---|
| analog/ | one SPICE subcircuit a block; the levels mmd, vco and pll_core instantiate the leaves |
| layout/ | the drawn block: phase_sel.tcl (Magic) and render.py (its PNG) |
| rtl/ | the logic, one SystemVerilog module a file; rtl/cosim/ the d_cosim wrapper |
| model/ | the real-number model, one SystemVerilog module a block (NAME_rnm), pll_rnm around the logic, tb_rnm's scenarios |
| benches/ | ngspice benches and their drivers: loop/ (the loop bench), vco/, pump/, div/, bias/, model/ (the model's parameter measurement and the model bench), logic/ (the logic bench), phase_sel/ (the drawn block's step deck), budget/ (the jitter budget), sweeps/ (the long sweeps and their record) |
| python/ustapll/ | measurements (loopmeas: edges, phase error, lock, spur, power, step response; blockmeas; wave), the model's runner (rnm), its figures (modelfig) and its parameter file (paramfile), the flow's report reader (flowreport), the noise budget's combination (noisebudget) |
| budget/ | the loop filter's design and the linear loop after a phase step |
| flow/ | the logic's OpenROAD flow: run.sh, config.mk, constraint.sdc, power.tcl |
| tests/ | tests of the measurements, the logic's known answers and the Makefile's guards; tests/faults/ the planted faults |
| signoff/ | the locked limits (copies of the shared lock), the configurations ustapll.toml (with its fragments in signoff/parts/) and phase_sel.toml, and the pending list |
| docs/failures/ | one short note for each design failure met: what failed, its cause, the fix |
| docs/plots/ | the few committed plots, each with the command that made it |
| docs/ | datasheet.py and the datasheet it writes (datasheet.md), the sweeps' record (sweeps.md) |
