# band search near a tie: the lower lock on the VCO's knee

What failed: where two adjacent bands are nearly equally far from the target at the middle tap, band search can
take either (its counts are whole edges; the oscillator it counts has settled for 33 cycles after the band change;
supply and temperature move it a little). The lower band then locks about half a band's step above the middle tap
and the upper one as far below it. With the ladder's taps at 5/12, 6/12 and 7/12 of vdd the lower of those two locks
fell at 0.73 V at tt, 0.67 V at ss and 0.78 V at ff, on the knee of the VCO's curve (its slope falls from about
300 MHz/V above 0.8 V to 15 MHz/V between 0.3 and 0.6 V at ff, band 4), where the local gain is well below the secant
between the gain taps that the trim measures. The trim then gives too little current and the bandwidth comes out low.
On the model bench's parameter files the worst such case was ff near N + alpha = 8 (bands 3 and 4 tie at 8.0107):
band 4 locks at 0.785 V with 278 MHz/V against a secant of 320 MHz/V, the trim gives code 1, and the bandwidth is
1.5016 MHz, 0.1 % above the row's 1.5 MHz. The model bench's own bin 8 at ff (N + alpha = 8.0) sits at such a tie
(bands 3 and 4 at 45.4 and 47.5 MHz from the target at the middle tap); its search took band 3 (2.118 MHz). The
linear loop with 275 MHz/V at code 1 on the same ff parameters gives 1.512 MHz, and 1.449 MHz with the PFD's measured
gain (1.041, python/ustapll/linloop.py's pfd_gain) left out.

The bench did not see it: the model bench ran each speed bin with the band that its own search took, never the other
band of a near tie. Its VCO curves are counted 4 to 12 ck edges after each point's start, which can put a near tie
on the other side than a settled oscillator's count does; that difference was not measured here.

What was run (development runs, each in its own --out folder):
1. The model bench's figures (benches/model/model.py's figures(), the tie runs of step 5 added) on the parameter files
   of `signoff sim signoff/ustapll.toml model --corner C` at tt, ss and ff on the former ladder: bw_tie_mhz 1.5862 ..
   2.2703 at tt, 1.7413 .. 2.3937 at ss, 1.5016 .. 2.0531 at ff (the bins' own bandwidths as in the clean-clone CI
   of commit da56492: 1.5813 .. 2.2905 MHz).
2. Design arithmetic on those parameter files (the linear loop, python/ustapll/linloop.py, at each point's lock on
   the model's curve, the trim of the sequencer's rule, python/ustapll/startpoint.py, the bandwidth less 2.5 % at a
   tie, about the model's tone-over-linear offset there; scratch scripts, not committed), over three mends:
   - the gain measured on the half of the ladder where the lock lies (the middle tap and the outer tap on the lock's
     side): over the bins and their other candidate bands the local gain over the measured one went from
     0.86..1.13 to 0.91..1.09, but the low ties' codes did not move (ff's tie near 8 stayed at code 1, x 5.05 against 5.31; tt's near 9.3 at code 5), and
     the counts' error doubles with half the tap difference: not built;
   - the taps' spacing following the bias current times a resistor of R1's type, which takes out the part of the
     corner's spread that follows vdd (ss -5 %, ff +5 %): at ff it lowers the middle tap to about 0.88 V and puts the
     low ties deeper into the knee (worst tie 1.16 MHz at TrimNum 323): not built;
   - the three taps raised by 1/48, 1/24 or other fractions of vdd, the span unchanged: 1/48 raised the worst tie
     from 1.49 to 1.58 MHz and kept every bin's band but ff's 10 + 2/3, which moved to band 6 above the middle
     tap (1.84 MHz for 1.60); 1/24 moved band search at ss's bin 8 to the band that locks above the middle tap, at about 2.6 MHz,
     above the row's 2.5 MHz. No TrimNum between 300 and 400 widened the margin at both ends (ss's high ties and
     ff's low ones move together).
3. The design built (below), `signoff sim signoff/ustapll.toml model --corner C` at tt, ss and ff: every row of the
   bench met; bw_tie_mhz 1.5924 .. 2.2621 at tt, 1.7300 .. 2.4045 at ss, 1.5889 .. 2.0334 at ff; the bins'
   bandwidths 1.7959 .. 2.0542 / 2.0439 .. 2.2905 / 1.7366 .. 2.1175 MHz, ff's 10 + 2/3 on band 6 (1.8257 MHz) where
   it took band 7 at 0.798 V before (1.5813 MHz); cal_vctrl 0.7385 .. 1.0823 V. `signoff sim signoff/ustapll.toml
   logic` on the logic bench's parameter file made anew from that tt run (benches/logic/make_params.py): failures 0,
   bands 5 / 7 / 9 and codes 3 / 5 / 7 at 8, 9 + 1/3 and 10 + 2/3. The clean-clone CI of commit 738f8e4 gave the
   same model bench figures at the three corners, every row of both sign-offs met (README, Results).

Cause: the middle tap (the search's point) sat at 0.497 of vdd, so the range that band search leaves the lock in
(the middle tap within about half a band's step, 0.15 to 0.17 V) reached down into the knee below about 0.75 V.

Fix: analog/vctrl_preset.sp's ladder keeps its 12 units but the bottom one is 1.25 units long and the top one 0.75, so
that the taps sit at 21/48, 25/48 and 29/48 of vdd (0.782 / 0.932 / 1.081 V held at tt, `build/venv/bin/python
benches/pump/run_pump.py preset --corner tt`), 1/48 of vdd (37.5 mV at tt) above 5/12, 6/12 and 7/12, 1/12 of vdd
apart as before. The trim's span (the tap difference, 0.2985 V at tt) and TrimNum are unchanged. The reach check's
window (half the span beyond either tap) moves up with the taps, to 17/48..33/48 of vdd (rtl/ustapll_seq.sv, TRIM).
The model bench now runs, at each speed bin, the tie nearest it within the frequency plan with each of its two bands
(mode 2, the band from its register), and the project's row bandwidth_tie (signoff/parts/model.toml) holds the
bandwidth there to the specification's 1.5 to 2.5 MHz. What remains: the tie row's margin is 2.5 % at the bottom (tt,
since the PFD's shared reset lowered its gain: failure note "PFD: one slice paired a reference edge apart from the
other three") and 8.5 % at the top (ss), and one code of the trim is 11 to 20 % of the current at ff's codes 1 to 3, so where a
tie's count difference lands a code lower than the model's the bandwidth can fall below the row.
