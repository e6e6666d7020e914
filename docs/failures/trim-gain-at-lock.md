# pump trim: the gain between the taps is not the gain at lock

What failed: after the trim, the model bench's closed-loop bandwidth was to be within 5 % of 2.0 MHz at the
jitter's bin (N + alpha = 9.3) at every corner and within 1.7..2.3 MHz at every corner and speed bin, with the
trim code never 0 or 15 within the counts' resolution. With the trim's span widened (below) the codes and the
1.7..2.3 MHz window hold, the 9.3 bin does not: it reads 1.851 / 2.174 / 1.764 MHz at tt / ss / ff
(-7.5 / +8.7 / -11.8 %). No TrimNum from 300 to 375 (in steps of 5) with the filters tried put the three corners
within 5 % (the linear loop on the runs' parameters, codes by the rule, corrected by the bench's own offset from
its linear loop): the closest spread was 1.14 : 1 between ss and ff, with tt then 12 % low. The errors below are
what the trim cannot see.

What was run (model bench, `signoff sim signoff/ustapll.toml model --corner C`, one corner at a time, each
with `--out` a scratch folder of its own and USTAPLL_NGSPICE_STORE=off; model around the RTL, parameters measured
from the schematic at the corner):
1. the project as it was (filter for Kvco0 245.7 MHz/V, TrimNum 630, the law 10 uA (8 + c)/16), at tt, ss, ff:
   bandwidth 1.8264..2.0388 / 1.6074..2.1923 / 1.7036..2.0610 MHz, codes 5/9/9/12, 12/15/15/15, 1/3/3/6
   (N + alpha 8 / 9 + 1/3 / 9.3 / 10 + 2/3; as the README's table);
2. the same with the scaled oscillator (branch quietvco, commit 7b8341b, merged), at tt: 2.0228 MHz at 9.3,
   2.0228..2.2189 MHz, codes 5/9/9/12;
3. that oscillator, the DAC (4 + c)/12 and a trial filter (Kvco0 167.3 MHz/V, 63 deg, 1.9 MHz; TrimNum 330),
   at ss and ff: ss 1.8672..2.4090 MHz (9.3: 2.3200), codes 6/9/9/12, the linear loop's phase margin 54.5 deg
   at 9 + 1/3; ff 1.6814..1.9155 MHz (9.3: 1.9155), codes 1/2/2/3;
4. the built design (below), at tt, ss, ff: the table below.
Between the runs the trim's codes and the linear loop's bandwidth were worked out with the sequencer's rule
(python/ustapll/startpoint.py's trim_code and trim_code_range, the ones the jitter budget uses) and
python/ustapll/linloop.py on the runs' parameter files, each filter element scaled from the run's measured value
by the ratio of the design values, the slice currents by the DAC's law (scratch scripts, not committed); the
model bench's own runs are the figures quoted as results.

## Where the error comes from

Per point, the trim sets (4 + c) to the nearest of x = 2 TrimNum f_ref / (1024 D), D the VCO's frequency
difference between the held gain taps over N + alpha (rtl/ustapll_seq.sv, TRIM). The bandwidth then moves with:

- The local gain at lock against the secant between the taps. The taps are 0.743 / 1.042 V (tt, held), the loop
  locks where band search put it, anywhere within half a band of the middle tap, and the curve is not straight:
  local over secant 1.010 / 0.986 / 0.968 / 1.054 at tt, 0.813 / 1.073 / 1.031 / 0.847 at ss (bins 8 and
  10 + 2/3 lock at 0.696 and 0.716 V, where the ss curve flattens towards the window's foot),
  0.976 / 1.040 / 1.038 / 0.979 at ff (run 4's parameters; pchip through the model's curve, as the model). With the former
  oscillator: 0.913 at tt 9.3, 1.036 at ss 9.3, 0.989 at ff 9.3. This is the largest term and it moves point by
  point: it cannot be taken out by a constant.
- The corner, at the same code: R1 (+19.7 % at ss, -16.4 % at ff; the bandwidth moves 1.15 times as much),
  the pump current (-13 / +18 %, 1.1 times), the PFD gain (+2.4 / -2.8 %), C (+12 / -11 %, about 1 %), and the
  ladder's taps, which follow vdd (the held tap difference 0.2835 V at ss against 0.2984 V at tt and 0.3134 V at
  ff: the trim reads the gain 5 % low at ss and picks 5 % more current, 5 % less at ff). The bias's current falls
  as R rises (I R1 +3.9 % at ss, -1.5 % at ff) but not enough: together ss sits about 15 % above tt and ff about
  12 % below (linear loop, tt's parameters with each corner's filter, current and PFD gain swapped in, former
  oscillator, 9.3).
- The code's step: one code is 1/(4 + c) of the current, 11 % at tt's code 5 and 14 to 20 % at ff's codes 1..3.
  With the former law (8 + c) the step was 6 % at code 8, but the span could not hold the corners (below).
- The counts: cnt_hi - cnt_lo is within 2 edges of its expected value: 44.6 edges at tt 9.3 (4.5 %), 30.5 at
  ss (6.6 %), 65.5 (3.1 %) at ff. On the model bench the counts are fixed by the run, and the code lands on either side
  where x lies that near a step (tt 9.3: x = 8.87, codes 4..5 within the counts, the bench's 5).
- The model against the linear loop: the bench's tone measurement reads 1.4 to 3.1 % below the linear loop at
  9.3 and 9 + 1/3 and 2.7 to 4.9 % above it at bin 8 (run 4) (the PFD's curve: at alpha = 0 the slices sit at zero
  offset, where the charge table is steeper than its +-0.5 ns slope).

## What was built (the trim's span and point, the filter) on the earlier oscillator

This section and its table are from the scaled oscillator before the restored one (its ring of three-times-wide devices,
the 91 + 26 B band plan) and were not rerun; the design now in analog/ and rtl/ is the one of the section "The
restored oscillator" below.

- analog/bias.sp: the DAC's always-on units from 8 to 4 and the reference and the V2I's branch from 16 to 12
  units: I = I(8) (4 + c)/12, I(8) still 10 uA (the reset code, the loop bench's and the pump bench's point),
  3.33 to 15.8 uA. The gain spread over tt, ss, ff and the three bins, D 4.00 (ss, 10 + 2/3) to 13.31 MHz (ff, 8),
  3.3 : 1 and 3.7 : 1 with the counts' 2 edges, fits codes 1..14 of (4 + c) (4.1 : 1); the former (8 + c) held
  2.65 : 1.
- rtl/ustapll_seq.sv: TrimBase = 4 (the DAC's offset in the rule; acc starts at TrimBase A) and TrimNum 340,
  which centres the points' x between 4.5 and 18.5 with the counts (ff 8 at 4.99, ss 10 + 2/3 at 16.59).
- analog/lpf.sp: sized for 1.81 MHz at the new design point (Kvco0 172.4 MHz/V, 40.24 uA at cptrim 8, N0 9.3)
  with 64 deg, p3 8, C3 = C2, the measured loads on cp (495 fF) and vctrl (58 fF, the scaled V2I's gate):
  R1 10.19 kOhm, C1 122.1 pF, C2 1.577 pF (1.082 drawn), R3 10.74 kOhm, C3 1.577 pF. 1.81 MHz (not 2) because
  the corners' offsets above put ss's 9 + 1/3 at the top of 1.7..2.3 and ff at its bottom; 64 deg (not 63)
  because run 3 left 54.5 deg at ss 9 + 1/3.

Run 4, the model bench on the built design (codes; bandwidth and peaking from the tones; the linear loop's
bandwidth and phase margin at the run's code, end cp and Kvco; lock voltage):

| corner, N + alpha | band | cptrim | codes within 2 edges | bw (MHz) | peaking (dB) | bw linear (MHz) | phase margin (deg) | vctrl at lock (V) |
|---|---|---|---|---|---|---|---|---|
| tt 8 | 4 | 3 | 3..3 | 2.0682 | 0.700 | 1.9710 (+4.93 %) | 63.1 | 0.8823 |
| tt 9 + 1/3 | 6 | 5 | 5..5 | 1.8955 | 0.751 | 1.9397 (-2.28 %) | 63.2 | 0.8474 |
| tt 9.3 | 6 | 5 | 4..5 | 1.8506 | 0.763 | 1.9087 (-3.05 %) | 63.4 | 0.8328 |
| tt 10 + 2/3 | 8 | 7 | 6..7 | 2.0380 | 0.730 | 2.0665 (-1.38 %) | 62.5 | 0.8537 |
| ss 8 | 6 | 6 | 6..7 | 1.7705 | 0.679 | 1.7247 (+2.65 %) | 61.3 | 0.6964 |
| ss 9 + 1/3 | 8 | 9 | 8..10 | 2.2614 | 0.769 | 2.3165 (-2.38 %) | 56.1 | 0.8345 |
| ss 9.3 | 8 | 9 | 8..10 | 2.1741 | 0.741 | 2.2420 (-3.03 %) | 56.8 | 0.8157 |
| ss 10 + 2/3 | 11 | 13 | 11..14 | 1.8428 | 0.681 | 1.8938 (-2.70 %) | 59.8 | 0.7164 |
| ff 8 | 3 | 1 | 1..1 | 1.7602 | 0.876 | 1.6910 (+4.09 %) | 66.5 | 0.8702 |
| ff 9 + 1/3 | 4 | 2 | 2..2 | 1.7583 | 0.904 | 1.7852 (-1.51 %) | 66.3 | 0.9948 |
| ff 9.3 | 4 | 2 | 2..2 | 1.7640 | 0.894 | 1.7898 (-1.44 %) | 66.2 | 0.9849 |
| ff 10 + 2/3 | 6 | 4 | 3..4 | 1.7870 | 0.900 | 1.7972 (-0.57 %) | 66.2 | 0.8724 |

All rows of the bench met at every corner (bandwidth, peaking, cal_window, model_assertions 0, cold_start,
qn_step_gain, frac_spur). Over the twelve points: bandwidth 1.7583..2.2614 MHz, peaking at most 0.904 dB, phase margin
at least 56.1 deg (linear loop at the bench's codes; 54.6 (ss 9 + 1/3 at code 10) deg at the worst code within the counts), codes
1..14 within the counts (never 0 or 15).

## Fix (not made here: it is the logic's and the ladder's)

The trim must see the gain where the loop locks, not between two fixed taps: the reach check already knows the
lock point between the taps (u = -e_lo/de); with the band search's count at the middle tap (a third point on the
same band, BandCycles long) the sequencer can fit the curve's bend and scale the secant to the local gain at u,
or measure the gain between the two taps that bracket u (the ladder has a middle tap). That takes the largest
term (0.81..1.07) out. The corner term then remains: a pump reference that follows R1 more closely (its
current falls as R^-0.8 to R^-0.9 over the corners, the bandwidth moves with R1^1.15) and taps that do not follow vdd
would take most of it; what is left is the code's step and the counts', about +-6 % at tt's codes.

## What 5 % at 9.3 takes (design arithmetic)

On the earlier oscillator's parameter files (those of the table above); not repeated on the restored oscillator.

Design arithmetic only: no simulation was run for this section, and the design was not changed. Inputs: the model
bench's parameter files of the clean-clone CI of commit e8b5982 (`signoff sim signoff/ustapll.toml model --corner
C` inside that CI, tt / ss / ff, schematic parameters; the design of the table above), the bands that those runs
calibrated, the sequencer's rule (python/ustapll/startpoint.py's trim_code and trim_code_range, TrimBase 4,
GainCycles 256, CountRatio 4) and python/ustapll/linloop.py. Method (scratch scripts, not committed): per corner
and bin, the lock voltage and the local gain on the model's interpolant (linloop.lock_on_curve), the held taps as
the budget takes them (tap less the hold's resistance times the four slices' DN current at code 8), the rule's x
and code, the slice current at that code and the lock's cp voltage (linloop.pump_slice_at; for a "continuous"
code, the line through the sixteen measured codes at x - 4), the linear loop's bandwidth, multiplied by that run's
own ratio of its tone bandwidth to its linear one at the same point (tt 9.3 0.970, ss 0.970, ff 0.986): the
"bench-equivalent" figures below. On the run's own codes this reproduces the CI's linear bandwidths within 0.1 %
(tt 9.3: 1.9096 against 1.9087 MHz). The goal: 1.90..2.10 MHz at 9.3 at tt, ss and ff.

Today (secant between the ladder's taps, TrimNum 340): codes 5 / 9 / 2, 1.851 / 2.176 / 1.764 MHz; with a
continuous code 1.818 / 2.166 / 1.785 MHz; centred by the best TrimNum (346, continuous code) -7.4 / +10.0 / -9.1 %.

(a) The trim reading the local gain where the loop locks (the ladder's taps still setting dV): local over secant
at 9.3 is 0.968 / 1.031 / 1.039, so x moves by 1.033 / 0.970 / 0.962: codes 5 / 9 / 2 unchanged (x 9.16 / 12.56 /
5.81), 1.851 / 2.176 / 1.764 MHz; continuous code 1.881 / 2.106 / 1.716 MHz, centred (TrimNum 358) -0.7 / +10.4
/ -9.4 %. This term was the largest over the twelve points (it takes ss 8 and ss 10 + 2/3 from 0.81 and 0.85 to
1), but at 9.3 it is small: the 9.3 spread is the corner's. (A centred secant over +-0.15 V around the lock reads
0.91..0.99 of the local gain on these curves, over +-0.075 V 0.95..1.03: a measurement "at lock" needs a narrow
span or a fitted bend.)

(b) (a) plus taps whose difference follows I(8)*R, R of R1's type (dV scaled from tt's 0.2984 V held by
I(8)*R1 at the corner, +4.0 % at ss, -1.6 % at ff: dV 0.2984 / 0.3103 / 0.2936 V), so that the trim holds
Icp*Kvco*R1/N: codes 5 / 7 / 2 at TrimNum 340 (x 9.16 / 11.47 / 6.21), 1.851 / 1.861 / 1.764 MHz; continuous code
1.881 / 1.935 / 1.838 MHz, centred (TrimNum 361) +0.1 / +2.3 / -2.2 %. What is left (linear loop, continuous code,
against tt): ss +2.8 % (the PFD gain +2.4 %), ff -3.9 % (the PFD gain -2.8 %, C about -1 %, and the bandwidth
going as R1^1.15 where the trim takes out R1^1), of which the bench's tone-over-linear ratio (-3.05 / -3.03 / -1.44
%) gives back 1.6 % at ff. At TrimNum 360 with the present DAC the rule's codes at the expected counts are 6 / 8 /
3 and give 2.069 / 2.022 / 2.086 MHz (+3.4 / +1.1 / +4.3 %: inside 5 % by where the steps fall), but the counts'
2 edges reach codes 5..6 / 7..9 / 2..3, i.e. 1.851..2.069 / 1.861..2.176 / 1.764..2.086 MHz, and ss 10 + 2/3 then
reaches code 15 (x 18.93).

(c) The code's step and the counts. One code of (4 + c)/12 is 1/(4 + c) of the current; at 9.3 the corners land
on 9 / 13 / 6 units today (steps 11.1 / 7.7 / 16.7 %) and on 10 / 12 / 7 units in (b) at TrimNum 360 (10.0 / 8.3 /
14.3 %); the bandwidth moves 1.05 / 0.93 / 1.11 times the current (linear loop at those points), so the nearest
code leaves up to half a step: 5.3 / 3.9 / 7.9 % of bandwidth in (b). The counts: cnt_hi - cnt_lo within 2 edges
of D (D at 9.3 in (b) 43.2 / 34.5 / 63.7 edges at GainCycles 256) is 4.6 / 5.8 / 3.1 % of gain, 4.9 / 5.4 / 3.5 %
of bandwidth. Worst case, the three add: after (b)'s centred residual (2.3 % at ss and ff) the half-step and the
count error share 2.7 to 2.9 % of bandwidth. With GainCycles 256 the count error alone is larger than that at every
corner and larger than 5 % at ss: no DAC holds 5 % at 9.3 against the counts' 2 edges. A longer gain window (the
count error goes as 1/GainCycles; each window costs GainSettleCycles + GainCycles cycles of calibration):
- GainCycles 512: count error 2.4 / 2.7 / 1.7 % of bandwidth; at ss it leaves a step of 0.08 %: not a design.
- GainCycles 1024 (calibration 2 x 768 cycles longer, 15.4 us): 1.2 / 1.35 / 0.9 %; the step may be 3.0 % (ss
  sets it). A linear law I = Iu (B + c) then needs 33.5 units at ff's 9.3 code and, for the twelve points with
  the counts (x spreads 3.67 : 1, 5.62..20.59 at TrimNum 361), codes from 29 to 98 units with one spare code at
  each end: 73 codes, a 7-bit DAC; a geometric law (3.0 % a code) 45 codes, 6 bits.
- GainCycles 2048 (2 x 1792 cycles longer, 35.8 us): 0.6 / 0.7 / 0.4 %; step 4.25 % (ff sets it): linear law
  51 codes (6 bits, 21 to 69 units), geometric 32 codes (5 bits).
Without (b) no step is enough: (a) alone leaves +10.4 / -9.4 % at ss and ff, the present trim +10.0 / -9.1 %.
So 5 % at 9.3 at every corner takes all three: the trim's gain read at lock, taps that follow I*R (or a pump
reference that follows R1 as the bandwidth does), and a gain window of about 1024 cycles with a 6 to 7-bit
trim. With (b) and the present 4-bit (4 + c)/12 trim and 256-cycle window the worst case at 9.3 (centred residual,
half a step and two edges added) is 10.3 / 11.6 / 13.7 % at tt / ss / ff; with today's trim 17.9 / 19.7 / 21.8 %. These figures are the linear loop corrected by the CI runs' own offsets; the offsets at
other codes and a different filter were not measured.

## The restored oscillator: the filter and the trim resized

What failed: with the oscillator rebuilt from three earlier-width devices a core device and the band plan back at
72 + 27 B units (failure note "vco: the scaled oscillator's vctrl drifts out of its window at 125 C", the fix as
built), the filter and TrimNum of the section above (R1 10.19 kOhm, C1 122.1 pF, TrimNum 340) gave, on the model
bench (`signoff sim signoff/ustapll.toml model --corner C`, tt / ss / ff, each with its own `--out` folder,
schematic parameters; development runs, 8.4 / 10.3 / 11.1 min of wall time, 1491 / 1529 / 1302 s of CPU), 1.624 /
2.209 / 1.577 MHz at 9.3 and 1.444 MHz at ff 10 + 2/3: the bandwidth row (1.5..2.5 MHz) missed at ff. The gain at
lock fell (tt 9.3: 200.7 MHz/V against 225.9) and moved against the secant between the taps: the loop locks at
0.80 V at tt 9.3 (local over secant 0.919) and at 0.798 V at ff 10 + 2/3 (0.863), at 0.88 V at ss 9.3 (1.042) and
1.068 V at ff 8 (1.060).

Why 1.7..2.3 MHz cannot hold at every point now (design arithmetic: the linear loop on those three runs'
parameters, each point's lock and local gain, each run's tone-over-linear ratio): even with a continuous trim (the
code's step taken out) the twelve points spread 1.53 : 1 (ff 10 + 2/3 lowest, ss 9 + 1/3 highest), and 1.7..2.3
holds 1.35 : 1; the 9.3 bin alone spreads 1.29 : 1 between ss and ff. No TrimNum or filter level changes a
spread that the trim does not see; a DAC with more always-on units (5 or 6 for the rule's 4, a law that gives the
low codes relatively more current) took at most 2 % off it, and was not built. The filter's phase margin moves it
a little (lower margin narrows it, but ss's margin is what limits). So the design point keeps every point inside
the row with margin and puts the 9.3 bin between ss and ff; what takes the rest out is the section "Fix" above.

What was built (commits after the merge of the restored oscillator):
- rtl/ustapll_seq.sv: TrimNum 323 (Kvco0 163.7 MHz/V at the ladder's 0.2986 V). Within the span that keeps codes
  1..14 with the counts (ff 8 at x 4.67, ss 10 + 2/3 at 18.35 at the counts' ends), 323 is where every point's x
  clears the rule's steps by 0.3 % or more for the counts the model reaches, with ss 9 + 1/3 and 9.3 on code 9 (at
  327 they took code 10 and 2.41 / 2.40 MHz: the model bench at ss with 327, a development run) and ff 10 + 2/3 on
  code 4 (code 3, which 326 and below can give, is 1.38 MHz). The codes at 324, 325 and 327 were checked by
  scratch runs of the model's calibration alone on the model bench's parameter files (design arithmetic, not a
  bench, not quoted as a result).
- analog/lpf.sp: sized by python/ustapll/loop_filter.py for 1.885 MHz and 65 deg at the design point (163.7 MHz/V, 40.24
  uA at cptrim 8, N0 9.3, p3 8, C3 = C2, the measured loads on cp and vctrl): R1 11.24 kOhm, C1 111.6 pF, C2 1.276
  pF (0.781 pF drawn), R3 12.50 kOhm, C3 1.276 pF. 1.885 MHz puts ss 9 + 1/3 at 2.29 MHz and ff 10 + 2/3 at 1.59 MHz;
  65 deg (not 64) keeps 56.6 deg at ss at every code the counts reach.

The model bench on the built design (tt, ss, ff, each with its own `--out` folder; development runs, 6.2 / 5.6 /
6.5 min of wall time, 1213 / 1082 / 1262 s of CPU; codes; bandwidth and peaking from the tones; the linear loop's
bandwidth and phase margin at the run's code, end cp and Kvco, and the least phase margin over the codes within 2
edges; lock voltage; local gain at lock over the secant between the held taps):

| corner, N + alpha | band | cptrim | codes within 2 edges | bw (MHz) | peaking (dB) | bw linear (MHz) | phase margin (deg) | vctrl at lock (V) | local / secant |
|---|---|---|---|---|---|---|---|---|---|
| tt 8 | 5 | 3 | 3..3 | 2.0542 | 0.659 | 1.9617 (+4.72 %) | 64.6 | 0.8431 | 0.983 |
| tt 9 + 1/3 | 7 | 5 | 5..5 | 1.8623 | 0.740 | 1.9088 (-2.43 %) | 64.8 | 0.8199 | 0.949 |
| tt 9.3 | 7 | 5 | 5..5 | 1.7942 | 0.761 | 1.8476 (-2.89 %) | 65.2 | 0.8035 | 0.919 |
| tt 10 + 2/3 | 9 | 7 | 7..8 | 1.9286 | 0.740 | 1.9593 (-1.57 %) | 64.6 (63.5) | 0.8467 | 0.981 |
| ss 8 | 7 | 6 | 6..7 | 2.0439 | 0.614 | 1.9816 (+3.14 %) | 60.9 (59.4) | 0.7385 | 0.905 |
| ss 9 + 1/3 | 9 | 9 | 8..10 | 2.2886 | 0.635 | 2.3469 (-2.48 %) | 58.0 (56.6) | 0.9043 | 1.049 |
| ss 9.3 | 9 | 9 | 8..10 | 2.2788 | 0.651 | 2.3415 (-2.68 %) | 58.0 (56.7) | 0.8839 | 1.042 |
| ss 10 + 2/3 | 12 | 13 | 12..14 | 2.2613 | 0.637 | 2.2940 (-1.42 %) | 58.4 (57.4) | 0.8285 | 1.002 |
| ff 8 | 3 | 1 | 1..1 | 2.1175 | 0.771 | 2.0060 (+5.56 %) | 66.7 | 1.0679 | 1.060 |
| ff 9 + 1/3 | 5 | 2 | 2..2 | 1.7458 | 0.888 | 1.7708 (-1.41 %) | 67.4 | 0.9265 | 1.010 |
| ff 9.3 | 5 | 2 | 2..2 | 1.7366 | 0.879 | 1.7609 (-1.38 %) | 67.5 | 0.9156 | 1.000 |
| ff 10 + 2/3 | 7 | 4 | 3..4 | 1.5853 | 0.968 | 1.5969 (-0.73 %) | 67.9 | 0.7981 | 0.863 |

(Phase margin in brackets: the least over the codes within 2 edges where it is lower.) Every row of the bench met
at every corner (bandwidth, peaking, cal_window, model_assertions 0, cold_start, qn_step_gain 14.72 / 14.65 /
15.04 dB, frac_spur -48.85 / -50.23 / -45.76 dBc). Over the twelve points: bandwidth 1.585..2.289 MHz, peaking at
most 0.968 dB, phase margin at least 58.0 deg at the bench's codes (56.6 deg at the worst code within the counts),
codes 1..14 within the counts (never 0 or 15). At 9.3: 1.794 / 2.279 / 1.737 MHz, -10.3 / +13.9 / -13.2 % from
2 MHz. Inside 1.7..2.3 MHz: eleven of the twelve points; ff 10 + 2/3 (1.585 MHz) is not, and the counts can take
it to code 3 (1.38 MHz by the linear loop, below the row) where a count lands two edges off.

The loop bench on the built design (`signoff sim signoff/ustapll.toml loop --corner C`, tt / ss / ff, each with its
own `--out` folder; the transistor loop at 9.3 with the logic co-simulated, schematic, phase_sel extracted;
development runs side by side, 36.1 / 31.0 / 48.1 min of wall time, 2596 / 2297 / 3335 s of CPU): locked at all
three (52 / 52 / 55 cycles run, its own trim code 5 / 9 / 2), ref_spur -55.46 / -54.55 / -61.79 dBc,
static_phase_error 26.35 / 14.40 / 14.67 ps, power 4.059 / 3.774 / 4.448 mW, model_settling 3.57 / 2.94 / 0 %,
model_overshoot 0.38 / 2.59 / 3.73 %: every row of the bench met.
