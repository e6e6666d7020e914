# jitter budget and model bench: two loop bandwidths for one loop

What failed: in the clean-clone CI of commit d4c0720 the jitter budget's loop (benches/budget/budget.py,
loop_bw_mhz) read 1.767 / 2.195 / 1.823 MHz at tt / ss / ff, the model bench's measured closed loop
(benches/model/model.py, bw_mhz at N + alpha = 9 + 1/3) 2.099 / 2.107 / 1.724 MHz: 16 % apart at tt, the budget
lower, 4 % and 6 % at ss and ff, the budget higher. The model bench's own linear loop (bw_linear_mhz) differed
from its bw_mhz by up to 3.8 %. Both benches take their parameters from the same block decks (the pump, the filter
with its loads, the PFD table), yet there were four linear loops in the code (python/ustapll/measure.py,
benches/model/model.py, python/ustapll/noisebudget.py, python/ustapll/loop_filter.py) and two ways of taking Kvco.

Cause: the VCO's gain at lock, taken two different wrong ways.

- The model's VCO (model/vco_rnm.sv) is a pchip through the curves that python/ustapll/measure.py measured at
  0.3 / 0.6 / 0.9 / 1.2 / 1.5 V. The transistors' curve bends between 0.6 and 0.9 V, where the V2I's control
  path turns on, and the cubic through 0.3 V steps puts the local gain at lock too high. A 13-point curve of the
  lock bands (python/ustapll/curves.py vco_points, the header and netlist of the model bench's tt run of commit 8bfb70f below,
  schematic, 0.3..1.5 V with 0.05 V steps over 0.6..0.9 V) against the 5-point pchip of that run's parameter file:

  | band, lock frequency | transistors, local slope at lock | 5-point pchip (the model) | budget's secant |
  |---|---|---|---|
  | 7 at 930 MHz (9.3; 9 + 1/3 close by) | 208.6 MHz/V at 0.7947 V | 230.4 MHz/V (+10.5 %) | 192.4 MHz/V (-7.8 %) |
  | 5 at 800 MHz (8) | 238.9 MHz/V at 0.8342 V | 252.8 MHz/V (+5.8 %) | |
  | 9 at 1066.7 MHz (10 + 2/3) | 203.3 MHz/V at 0.8350 V | 214.9 MHz/V (+5.7 %) | |

  The model bench's resp run at 9 + 1/3 printed kvco_end 232.29 MHz/V at vctrl 0.8108 V.
- The budget took Kvco as the secant between the two points of its 0.1 V curve around the lock
  (python/ustapll/startpoint.py vctrl_at): on band 7 at tt (931.10 - 911.86) MHz / 0.1 V = 192.4 MHz/V, 7.8 % below
  the local slope (the curve steepens with vctrl there). An earlier budget run printed 193.4 MHz/V
  (docs/failures/budget-vco-bias-noise.md). 232.3 against 192.4 MHz/V is a factor 1.21 in loop gain: the 16 % at
  tt. At ss and ff the lock sits higher (0.889 V and 0.916 V at 9 + 1/3), where the five-point cubic read low:
  the model's kvco_end there is 168.72 and 318.04 MHz/V on the nine-point curves (the runs below) against 162.23
  and 288.41 MHz/V on the five-point ones (docs/failures/trim-range-corners.md), so the budget's secant came out
  above the model's gain; the budget's own secant at ss and ff was not measured apart.

The other candidates, each measured or computed here (tt, the model bench's run of this code's parent, commit
8bfb70f, parameter file of `signoff sim signoff/ustapll.toml model --corner tt`, schematic):

- The pump current at the trim code and lock voltage: the budget's 4 x 10.66 uA at cptrim 9 (42.64 uA) and the
  model's i_up_end / i_dn_end at its end's cp (4 x 10.658 uA, 42.63 uA): the same.
- C2 with or without the slices' load: both read measure_lpf, which adds the idle slices' 0.45 pF (C2 1.8547 pF on
  cp, C3 1.8904 pF on vctrl): the same in both.
- The PFD slope's span: both take the least-squares slope over +-0.5 ns of the 0.9 V table, 10.750 fC/ns, 1.0703
  times the slice's 10.044 uA at cptrim 8: the same in both. It is the cause of the model's own bw_mhz against
  bw_linear_mhz: the table is steeper near zero (12.9 fC/ns over -0.03..+0.03 ns, 10.0 over 0.5..1.5 ns), and the
  slices' offsets at each bin (the averaging's flags, up to half a VCO period) and the bench's 200 ps tones sweep
  it differently: +4.18 / -2.73 / -1.63 % at 8 / 9 + 1/3 / 10 + 2/3 (at 8 all four slices sit at one offset,
  near zero). The small-signal mean slope over the flags' offsets of the model's equations
  (python/ustapll/noisebudget.py averaged_time_error) is 1.013 (9 + 1/3) to 1.16 (8) times the ideal in the
  0.9 V table; a definition per bin is left for later (the tones' amplitude moves it too).
- The bin, 9.3 against 9 + 1/3: N differs by 0.36 %, the bandwidth by 0.3 % (linloop, design arithmetic).
- Sampling: the impulse-sampled loop seen at the reference edges, L* / (1 + L*), against L / (1 + L): +0.2 % in
  bandwidth at the filter's design point (python/ustapll/linloop.py's equations, 801 alias terms).
- The model bench's tone grid (0.25 MHz steps around 2 MHz, interpolated in log f and dB): -0.27 % in bandwidth
  and -0.02 dB in peaking against a fine grid (the linear loop of the 9 + 1/3 parameters evaluated both ways,
  2.1312 against 2.1369 MHz).

Fix:

- One linear loop, python/ustapll/linloop.py (LoopParams, open_loop, closed_loop, error_loop, bandwidth_peaking,
  step_response, with_gain, and one builder from the measured values, from_values). The model bench's linear
  check, the jitter budget (every transfer function and loop_bw_mhz), python/ustapll/measure.py's --linear figure
  and python/ustapll/loop_filter.py's sizing all use it; the duplicates in measure.py, model.py and noisebudget.py are
  gone.
- The model's VCO curves at 0.3, 0.6, 0.7 .. 1.2 (0.1 V steps), 1.5 V (python/ustapll/measure.py VCTRL_POINTS):
  through them the pchip's local slope at lock is within 1 % of the 13-point curve's (206.6 against 208.6 MHz/V on
  band 7, 238.7 against 238.9 on band 5, 203.6 against 203.3 on band 9).
- The budget's lock band curve at the same control voltages, and the lock voltage and Kvco on the model's own
  interpolant through it (linloop.lock_on_curve: the local slope, as the model's kvco_end), not a secant.

After the fix (`signoff sim signoff/ustapll.toml model --corner C` and `signoff sim signoff/ustapll.toml budget
--corner C`, one bench at a time, schematic; model at tt of commit 4d7baec and again of commit dd1d454 (every figure
the same), at ss and ff of commit f2a6e5d; f2a6e5d and dd1d454 also measure the pump at cp 0.3 V
(docs/failures/model-acquisition-cp-below-compliance.md); budget at tt of commit c0883d1, at ss of commit f2a6e5d, at ff of
commit dd1d454, the same code):

| corner | model bw_mhz at 9 + 1/3 (cptrim, Kvco at its end) | model bw_linear_mhz | budget loop_bw_mhz at 9.3 (trim, Kvco at lock) | budget - model |
|---|---|---|---|---|
| tt | 1.8695 (9, 210.59 MHz/V) | 1.9202 | 1.8875 (9, 206.62 MHz/V) | +0.96 % |
| ss | 2.1903 (15, 168.72 MHz/V) | 2.2438 | 2.2365 (15, 167.56 MHz/V) | +2.11 % |
| ff | 1.8947 (4, 318.04 MHz/V) | 1.9208 | 1.7315 (3, 314.01 MHz/V) | -8.61 % |

At tt and ss the two agree within 3 %. At ff they do not, and the loop is not the cause: the budget's pump trim is 3
where the model's sequencer picks 4 (at 9 + 1/3, and at 9.3 exactly in its spur run). The budget takes the trim by
python/ustapll/startpoint.py trim_code, the sequencer's rule without its counts' quantization: from the taps'
frequencies on band 5 (893.7 and 993.3 MHz at 0.782 and 1.096 V, the model's curve) the code steps while 8.5 + c <
x, and x is 11.490 at 9.3 (code 3) and 11.531 at 9 + 1/3 (code 4), 0.1 % from the step; the model's sequencer,
whose counts resolve A within 1/(cnt_hi - cnt_lo), about 2 % (rtl/ustapll_seq.sv), picked 4. The same linear loop with the model's parameter file at ff gives 1.7315
MHz at code 3, the budget's figure to its digits, and 1.9015 MHz at code 4, 0.4 % from the model bench. Open: the
budget's trim must be the sequencer's own (its quantized counts, or the model's calibration at 9.3); trim_code is in
the loop bench's file and was not changed here.

Jitter (the budget's jitter_ps, 10 kHz..50 MHz, an estimate): 10.8931 / 10.5872 / 12.6227 ps at tt / ss / ff (the
row's 10 ps missed at each; at ff on the budget's trim 3, whose lower bandwidth lets more of the VCO's noise
through); the budget of the clean-clone CI of commit 4acac2d gave 11.49 / 10.90 / 12.52 ps.

The model bench's bw_mhz against its own linear loop at 8 / 9 + 1/3 / 10 + 2/3 after the fix: +4.36 / -2.64 /
-1.37 % at tt, +2.74 / -2.38 / -2.04 % at ss, +5.46 / -1.36 / -0.66 % at ff (BW_TOL_PCT 10). Fitting the linear
loop's gain to the measured bandwidth on the tones' grid (linloop.with_gain) gives an effective PFD gain of 1.115 /
1.048 / 1.058 at tt, 1.130 / 1.072 / 1.080 at ss and 1.094 / 1.030 / 1.035 at ff, against the +-0.5 ns slope's
1.070 / 1.096 / 1.041 at tt / ss / ff: the 200 ps tones and the slices' offsets see the table's steeper middle (at 8, where all four slices sit
at one offset, most). Both benches keep the +-0.5 ns slope; a PFD gain taken over each bin's offsets and the tones'
amplitude is not done.

Rows of the model bench after the fix (the runs above): bandwidth 1.8695..2.2037 / 1.6088..2.1903 / 1.5118..2.0667
MHz at tt / ss / ff (before, in the clean-clone CI of commit 4acac2d, 2.099..2.180 / 1.788..2.335 / 1.724..1.864):
met, with 0.012 MHz to the 1.5 MHz minimum at ff 10 + 2/3 (band 7, cptrim 6, Kvco 252.2 MHz/V, 273.6 on the
five-point curve at cptrim 7); peaking at most 0.797 / 0.799 / 1.065 dB; cal_window, model_assertions 0,
cold_start, qn_step_gain and frac_spur met at every corner.

In the clean-clone CI of commit 44c8b22 (the VCO's output stage resized for the extracted clock loads, schematic,
phase_sel extracted) the model's sequencer picked cptrim 10 / 15 / 4 at 9 + 1/3 at tt / ss / ff and the budget's
rule 9 / 15 / 3 at 9.3: model bw_mhz 1.9884 / 2.1923 / 1.8905 MHz, budget loop_bw_mhz 1.8847 / 2.2380 / 1.7286 MHz
(-5.2 / +2.1 / -8.6 %). The budget's own linear loop (linloop.from_values on that run's model bench parameter
file at the budget's lock voltage and Kvco; a scratch evaluation of the recorded files, not a bench) at the
model's codes gives 2.0050 MHz at tt (code 10) and 1.8983 MHz at ff (code 4): +0.8 % and +0.4 % from the model
bench, and at ss (code 15 on both) +2.1 %. The loop is one; the two benches part where the trim code is, which
the budget takes by a rule without the sequencer's counts, at a ratio within a count's resolution of a code step.
Next: the budget's trim from the sequencer itself (the model's calibration at 9.3 on the budget's measured
parameters, or the counts of the windows that the sequencer makes), not built.

After the model's preset hold was measured (failure note "The model held the calibration taps through its first
design's 520 ohm bound") the model bench also runs the jitter's bin, N + alpha = 9.3, and the budget's trim takes
the taps as calibration holds them and the codes that the counts reach. Development runs (`make model CORNER=C`,
`make budget CORNER=tt`, schematic, phase_sel extracted): the model's sequencer at 9.3 picks cptrim 9 / 15 / 3 at
tt / ss / ff, its bw_mhz there 1.8264 / 2.1698 / 1.7036 MHz and its linear loop's bw_linear_mhz 1.8851 / 2.2377 /
1.7260; the budget's loop at the same codes 1.8847 (tt, this code) / 2.2380 / 1.7286 MHz (ss and ff: clean-clone CI
of commit 44c8b22, whose codes were 15 and 3): within 0.02 / 0.01 / 0.15 % of the model's linear loop, and +3.2 /
+3.1 / +1.5 % from the model's tones. That last part is the model's PFD table against the linear loop's +-0.5 ns
slope (the same at the model bench's own check, -3.1 / -3.0 / -1.3 % at 9.3), not the trim. At tt the budget's
counts reach codes 8..10 (1.7641 / 1.8847 / 2.0050 MHz); its jitter is the largest of them, at code 8.

The clean-clone CI of commit d35a407 gave the figures above to their last digit. What is left between the budget
and the model's tones at 9.3 (+3.2 / +3.1 / +1.5 %, against the 3 % asked for) is the linear loop's PFD gain, the
+-0.5 ns least-squares slope of the charge table at cp 0.9 V, against what the model's slices do at their
operating offsets. Read from that run's tt records by scratch scripts (not benches; the model's own executable and
parameter file): the model's response at 9.3 does not depend on the tones' amplitude (bw 1.8270 / 1.8307 / 1.8314
/ 1.8264 MHz with 25 / 50 / 100 / 200 ps tones), so it is the model's small-signal loop; the slices sit at the
averaging's offsets (rms about 460 ps at 9.3, from noisebudget.averaged_time_error), and the table's slope is
steeper within +-0.1 ns (14.2 uA between 0 and 30 ps against 10.0 uA beyond 0.5 ns). The derivative of the mean
charge over those offsets at the static point (about 28 ps), the tables interpolated to the lock's cp, gives a PFD
gain of 1.0466 against the slope's 1.0703 and a loop of 1.8391 MHz, 0.7 % from the model's 1.8264; read the same
way from that run's ss and ff records, 1.0700 against 1.0963 (2.1859 against the tones' 2.1698 MHz, +0.7 %) and
1.0321 against 1.0407 (1.7105 against 1.7036 MHz, +0.4 %). The same rule
does not follow the model's tones at the other bins (tt 8: 2.4036 against 2.0388 MHz, where every slice sits at the
static point and the 200 ps tones sweep the table's steep middle, a large-signal reading; 9 + 1/3: 1.7983 against
1.8618; at ss and ff the same pattern, +14 / -4.7 / +5.4 % and +28 / -2.6 / +9.3 % at 8 / 9 + 1/3 / 10 + 2/3), so it
is not adopted for the model bench's own check. Fix: the jitter budget's loop takes the PFD gain over the
slices' offsets at its bin, the small-signal gain that noise sees (linloop.pfd_gain_at_offsets, through
from_values's pfd_offsets_s, with known-answer tests); the model bench keeps the +-0.5 ns slope for its own check at
every bin.

In the clean-clone CI of commit 955b8e7, with that gain (1.0467 / 1.0702 / 1.0321 against the slope's 1.0703 /
1.0963 / 1.0407 at tt / ss / ff), the budget's loop at the model's codes at 9.3 (9 / 15 / 3) is 1.8390 / 2.1866 /
1.7131 MHz against the model's tones 1.8264 / 2.1698 / 1.7036 MHz: +0.69 / +0.77 / +0.56 %. Its jitter, the largest
over the codes reached, 11.42 / 10.71 / 12.69 ps (before, on the slope's gain: 11.27 / 10.58 / 12.63).


The budget's PFD table was measured in one deck, the model bench's in three (the offsets split for speed; the two
tables up to 0.0034 fC apart, python/ustapll/measure.py's header). From commit 321a5f9 to a0cc70e every bench measured the PFD
in the model bench's three decks, which a store of ngspice runs (since removed: failure note "Benches shared their
ngspice runs through a store") served to the bench that asked second, so the budget, the model and the loop bench's model read the same table. In that commit's
clean-clone CI: the PFD gain at the offsets 1.0469 / 1.0701 / 1.0321, the budget's loop at the model's codes
1.8393 / 2.1865 / 1.7132 MHz against the same tones, +0.71 / +0.77 / +0.56 %; the jitter 11.41 / 10.71 / 12.69 ps.
