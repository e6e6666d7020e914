# pump trim: its code range cannot hold the corners' VCO gain per speed bin

What failed: the filter and the trim's design point were to be resized from the measured oscillator gain so that
after trim the closed-loop bandwidth is 2 MHz within 25 % at every corner and speed bin with the trim code inside
1..14 (never saturated at 0 or 15). No choice of the trim's design point (TrimNum in the sequencer) does this:
the gain that the trim measures spreads over 3.30 : 1 across the corners and bins, and the code range spans at most
2.65 : 1. The filter and TrimNum were left as they were; nothing in analog/ or rtl/ was changed.

What was run: the model bench at each corner, one at a time, on the filter as built (R1 6.397 kOhm, C1 157.9 pF,
sized for 284.3 MHz/V): `signoff sim signoff/ustapll.toml model --corner C --out /tmp/wd-model-C` for tt, ss, ff
(model around the RTL, parameters measured from the schematic at the corner). Its codes and figures:

| corner, N + alpha | band | cptrim | D (MHz) | Kvco at lock (MHz/V) | I slice at cptrim 8 (uA) | bw (MHz) | peaking (dB) |
|---|---|---|---|---|---|---|---|
| tt 8 | 5 | 8 | 9.19 | 254.2 | 10.04 | 2.3005 | 1.011 |
| tt 9 + 1/3 | 7 | 12 | 7.25 | 231.4 | 10.04 | 2.1196 | 1.016 |
| tt 10 + 2/3 | 9 | 15 | 5.88 | 216.0 | 10.04 | 2.0001 | 1.048 |
| ss 8 | 7 | 15 | 6.27 | 162.8 | 8.72 | 2.1784 | 1.321 |
| ss 9 + 1/3 | 9 | 15 | 4.95 | 168.1 | 8.72 | 1.8707 | 1.007 |
| ss 10 + 2/3 | 12 | 15 | 3.88 | 151.6 | 8.72 | 1.4854 | 1.038 |
| ff 8 | 4 | 3 | 12.79 | 305.0 | 11.83 | 1.7533 | 1.225 |
| ff 9 + 1/3 | 5 | 6 | 10.51 | 284.2 | 11.83 | 1.7097 | 1.282 |
| ff 10 + 2/3 | 7 | 9 | 8.45 | 268.4 | 11.83 | 1.7088 | 1.282 |

D is what the trim measures: the VCO's frequency difference between the two gain windows over N + alpha, from the
corner's parameter file (the band's curve, interpolated as the model does, at the control voltage that the cold
run's record shows in each window: the ladder taps less 14 to 17 mV of the pump's pull). The sequencer's rule
(Sequence, TRIM, in the sequencer's header) steps the code up while 8 + c + 1/2 < 2 TrimNum f_ref / (1024 D); with
TrimNum = 729 this gives every code of the table (the tt bin 8 point lies on a code boundary: 7.48 against 7.5).

Cause: the code c is in 1..14 only while 8.5 <= 2 TrimNum f_ref / (1024 D) < 22.5, a span of 22.5 / 8.5 = 2.65 in
D; with saturation allowed (0..15) the slice current still spans only 23 / 8 = 2.875. The measured D runs from 3.88
MHz (ss, 10 + 2/3: the slowest corner at the top bin, on band 12) to 12.79 MHz (ff, 8, band 4): 3.30. The gain at
lock over N + alpha spans less, 14.2 to 38.1 MHz/V (2.68), because the curve bends: at ff the secant between the
nominal taps is 9 to 12 % above the gain at lock. TrimNum only moves the window along D; no value puts all nine inside it.

What the resize alone would give (an estimate, not a bench run: the model bench's own linear loop,
benches/model/model.py, with each corner's measured parameters and a new filter scaled by that corner's measured
R and C over the built values; the codes by the rule above): a filter for 0.9 times the old design product (third
pole at 8 x crossover, C3 = C2, 60 deg) with TrimNum = 660 gives 1.68 to 2.17 MHz at the nine points, but ss 9 + 1/3
and 10 + 2/3 at code 15 and peaking up to 1.36 dB (ff, where the corner's R1 and C1, 16 % and 11 % low, raise
the zero): the bandwidth row, not the code range.

Fix (not made: the trim's law is the bias's and the logic's): a wider trim, e.g. the same law 10 uA (8 + c)/16
with a 5-bit code (c = 0..31: 8.5 to 38.5, 4.5 : 1). The same estimate gives codes 2..24 at the nine points, 1.67 to
2.29 MHz and peaking up to 1.36 dB with the filter above; a law (4 + c)/12 on 4 bits holds the codes (1..14) but
its coarse low codes leave ff at 1.30 to 1.45 MHz. The ff peaking calls for a filter with more phase margin at
the design point (the corner's zero moves up by 1.35 x). Or a smaller gain spread at the VCO.

Found on the way (design figures of `python3 budget/loop_filter.py --kvco-mhz-per-v 284.3 --icp-ua 40.33 --n 9.3
--bw-mhz 2` with the options named, the built filter's design point): R3's thermal noise is not small against the
10 ps row: 1.35 ps rms over 10 kHz..50 MHz as built (30.35 kOhm, 0.96 pF; R1 0.59 ps); with `--p3 8 --c3-ratio 1`
R3 falls to 5.8 kOhm with 2.8 pF and its jitter to 0.56 ps at the same 60 deg and 1.04 dB. Moving the zero towards the crossover does not lower the VCO's noise under a phase margin of at least 55 deg and
peaking under 1.5 dB: with the third pole at 10 x crossover the zero at 0.20 / 0.25 / 0.30 MHz gives 57.1 / 50.5 /
44.7 deg, 1.29 / 1.92 / 2.71 dB, and a 1/f^3 VCO noise through 1/(1 + L) of 12.0 / 12.3 / 12.5 dB over an ideal
high-pass at the bandwidth: the peaking near crossover costs more than the plateau between zero and crossover
saves.
