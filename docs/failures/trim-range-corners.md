# pump trim: its code range cannot hold the corners' VCO gain per speed bin

What failed: the filter and the trim's design point were to be resized from the measured oscillator gain so that
after trim the closed-loop bandwidth is 2 MHz within 25 % at every corner and speed bin with the trim code inside
1..14 (never saturated at 0 or 15). No choice of the trim's design point (TrimNum in the sequencer) does this:
the gain that the trim measures spreads over 3.30 : 1 across the corners and bins, and the code range spans at most
2.65 : 1. The filter and TrimNum were left as they were; nothing in analog/ or rtl/ was changed.

What was run: the model bench at each corner, one at a time, on the filter as built (R1 6.397 kOhm, C1 157.9 pF,
sized for 284.3 MHz/V): `signoff sim signoff/ustapll.toml model --corner C` for tt, ss, ff (each run's `--out` a scratch folder of its own)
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

Found on the way (design figures of `build/venv/bin/python -m ustapll.loop_filter --kvco-mhz-per-v 284.3 --icp-ua 40.33 --n 9.3
--bw-mhz 2` with the options named, the built filter's design point): R3's thermal noise is not small against the
10 ps row: 1.35 ps rms over 10 kHz..50 MHz as built (30.35 kOhm, 0.96 pF; R1 0.59 ps); with `--p3 8 --c3-ratio 1`
R3 falls to 5.8 kOhm with 2.8 pF and its jitter to 0.56 ps at the same 60 deg and 1.04 dB. Moving the zero towards the crossover does not lower the VCO's noise under a phase margin of at least 55 deg and
peaking under 1.5 dB: with the third pole at 10 x crossover the zero at 0.20 / 0.25 / 0.30 MHz gives 57.1 / 50.5 /
44.7 deg, 1.29 / 1.92 / 2.71 dB, and a 1/f^3 VCO noise through 1/(1 + L) of 12.0 / 12.3 / 12.5 dB over an ideal
high-pass at the bandwidth: the peaking near crossover costs more than the plateau between zero and crossover
saves.

## Built afterwards: the resize alone (filter and TrimNum), measured on the model bench

What was built: the trim's law left as it is (4-bit code, 10 uA (8 + c)/16) and its design point moved to
Kvco0 = 245.7 MHz/V (TrimNum 630 = 630/729 of the first design point, 0.864 times its product; 630 in place of
the estimate's 660 so that the tt codes stay off 15: 5..13 by the rule above), the filter sized for that product
with more phase margin at the design point and a far third pole: `build/venv/bin/python -m ustapll.loop_filter
--kvco-mhz-per-v 245.7 --icp-ua 40.33 --n 9.3 --bw-mhz 2 --pm-deg 64 --p3 8 --c3-ratio 1`: R1 7.877 kOhm,
C1 142.0 pF, C2 1.857 pF, R3 8.418 kOhm, C3 1.857 pF; 64.0 deg, 0.81 dB, zero 0.142 MHz, R1*C1 1.12 us (1.01 us
before); R3's thermal jitter 0.57 ps (1.35 ps before), R1's 0.54 ps. Why 64 deg and not 60: the linear estimate
of this note (each corner's R and C scaled, the measured gains, the codes by the rule) gave ff peaking 1.30..1.40
dB with 60 deg and 1.07..1.14 dB with 64 deg; the bandwidth spread stays (1.53..2.03 MHz linear at 60, 1.61..2.06
at 64 with TrimNum 630).

What was run: the model bench on the new filter, one corner at a time (model around the RTL with TrimNum 630,
parameters measured from the schematic at the corner): `signoff sim signoff/ustapll.toml model --corner C` for
ss, ff, tt (each run's `--out` a scratch folder of its own). All rows met at every corner: bandwidth, peaking, cal_window, model_assertions
(0), cold_start (locked at every bin), qn_step_gain, frac_spur.

| corner, N + alpha | band | cptrim | Kvco at lock (MHz/V) | cal vctrl (V) | bw (MHz) | bw linear (MHz) | peaking (dB) |
|---|---|---|---|---|---|---|---|
| tt 8 | 5 | 5 | 252.85 | 0.8338 | 2.1798 | 2.0995 | 0.760 |
| tt 9 + 1/3 | 7 | 9 | 232.30 | 0.8116 | 2.0990 | 2.1581 | 0.800 |
| tt 10 + 2/3 | 9 | 13 | 214.94 | 0.8343 | 2.1153 | 2.1511 | 0.808 |
| ss 8 | 7 | 12 | 169.26 | 0.7381 | 2.3351 | 2.2825 | 0.929 |
| ss 9 + 1/3 | 9 | 15 | 162.23 | 0.8888 | 2.1069 | 2.1626 | 0.764 |
| ss 10 + 2/3 | 12 | 15 | 155.62 | 0.8152 | 1.7880 | 1.8219 | 0.764 |
| ff 8 | 4 | 2 | 305.36 | 0.7751 | 1.8641 | 1.8090 | 0.968 |
| ff 9 + 1/3 | 5 | 4 | 288.41 | 0.9171 | 1.7241 | 1.7494 | 1.022 |
| ff 10 + 2/3 | 7 | 7 | 273.58 | 0.7884 | 1.7881 | 1.8113 | 1.016 |

The bench's linear loop (same parameters) gives peaking 0.810..0.821 / 0.764..0.811 / 1.065..1.088 dB at tt / ss / ff.
Lock time 22.75..24.22 us (tt), 23.36..25.35 (ss), 23.98..24.99 (ff); frac_spur -48.78 / -51.99 / -46.98 dBc;
qn_step_gain 14.68 / 14.64 / 15.08 dB. The filter as measured (benches/model/lpf_ac.sp, schematic): R1 7.864 /
9.412 / 6.573 kOhm, C1 142.0 / 158.4 / 126.3 pF at tt / ss / ff.

Result: bandwidth 1.724..2.335 MHz over the nine points (margins 0.22 MHz to the 1.5 minimum at ff 9 + 1/3 and
0.165 MHz to the 2.5 maximum at ss 8), peaking at most 1.022 dB (ff). The trim still saturates at ss 9 + 1/3 and
10 + 2/3 (code 15): the bandwidth there rests on the filter's margin, not on the trim, so the code-range limit
above still stands for any larger gain spread (a wider trim remains the fix for that). The logic bench
(`signoff sim signoff/ustapll.toml logic`, model around the RTL with TrimNum 630; its tt parameter file is the
earlier one, with the first filter) gives codes 5 / 9 / 12 at the three bins against its rule's 5 / 9 / 13
(within its one-code tolerance), failures 0. The file was not regenerated from the tt run above: the model
bench writes no gain-code curves, which the logic bench's file and its tests carry (a development run with
the regenerated file gave 5 / 9 / 14, failures 0). Later the file was regenerated without gain-code curves
(the logic bench's tests no longer need them), last from a model bench run on the scaled oscillator and the
widened trim (its first lines name it; the section "Built afterwards: the wider trim" below).
The planted fault (R1 drawn with the 0.69 um cell, tests/faults/circuit_lpf_r1_width.patch, on a copy of the
project): the model bench at tt gives bandwidth 3.350..3.552 MHz and peaking 3.467..3.871 dB (row peaking
missed), model_assertions 296.

## Built afterwards: the wider trim (with the scaled oscillator)

The fix named above, in the form of the same 4-bit code with fewer always-on units: analog/bias.sp's slice
current is I(8) (4 + c)/12 (4 always-on units, the reference and the V2I's branch of 12 units, so code 8 stays
at 10 uA), the sequencer's rule takes the offset from its new parameter TrimBase = 4 and TrimNum is 340, and
the filter is sized again for the new design point (analog/lpf.sp: Kvco0 172.4 MHz/V with 40.24 uA at cptrim
8, 1.81 MHz at 64 deg). Codes 1..14 of (4 + c) span 4.1 : 1; the gain that the trim measures spreads 3.3 : 1
(3.7 : 1 with the counts' 2 edges) over tt, ss, ff and the bins with the oscillator of branch quietvco (commit
7b8341b, merged). The model bench (`signoff sim signoff/ustapll.toml model --corner C`, tt, ss, ff, schematic
parameters at the corner, that oscillator) calibrates codes 3/5/5/7, 6/9/9/13 and 1/2/2/4 (N + alpha 8 /
9 + 1/3 / 9.3 / 10 + 2/3), 1..14 within the counts at every point, and gives 1.7583..2.2614 MHz with peaking at
most 0.904 dB; every row of the bench met. The code range is no longer the limit: what the trim cannot see is
(the design failure note "pump trim: the gain between the taps is not the gain at lock", with the runs): the
bandwidth at 9.3 reads 1.851 / 2.174 / 1.764 MHz at tt / ss / ff, not within 5 % of 2 MHz.
(These figures and constants are of the oscillator of that time; on the restored oscillator the filter and TrimNum
were sized again, TrimNum 323 and the filter for 163.7 MHz/V, 1.885 MHz and 65 deg: that note's section on the
restored oscillator. The figures above were not rerun.)
