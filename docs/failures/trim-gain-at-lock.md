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
(benches/loop/startpoint.py's trim_code and trim_code_range, the ones the jitter budget uses) and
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

## What was built (the trim's span and point, the filter)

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
