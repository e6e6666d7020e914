# The model held the calibration taps through its first design's 520 ohm bound, not the amplifier's 30 to 58 ohm

What failed: the jitter budget's pump trim and the model bench's calibrated trim parted at the jitter's bin
(N + alpha = 9.3): at ff the budget's rule gave cptrim 3 and the model's sequencer 4 (clean-clone CI of commit
44c8b22). Read from that CI's model records (each cold run's per-cycle vctrl over its two gain windows): while
the sequencer counted, the model's held node sat 14.5 to 21.4 mV below the ladder's taps at every corner and bin,
pulled by the four slices' DN current (the channels run faster than the reference during calibration) through
the hold. The block holds cp through an amplifier with a Kelvin sense (analog/vctrl_preset.sp): 2.1 to 4.3 mV
for 57.6 uA. The sequencer's rule on the model's curves at the held node's mean gives the model's codes at 10 of
the 12 bins (the other two within the counts' resolution of a step), and on the ladder's taps about 2 % lower
ratios: one code lower at tt 8, ff 9.3 and ff 10 + 2/3.

Cause: model/vctrl_preset_rnm.sv held each tap through HoldOhm = 520 ohm, "the block's design bound (tap
Thevenin resistance plus transmission gate)", a figure of the block's first design (transmission gates on cp).
It stayed when the block became an amplifier, and the model's measurement did not measure the hold, so the
model's calibration ran on a hold about 12 times weaker than the block's.

Fix: benches/model/pump_dc.sp sinks 40 uA (the order of the four slices' DN current at cptrim 8) from cp held
at each tap; python/ustapll/measure.py writes the fall over the current as preset_r_hold_ohm_c1 / _c2 / _c4
(python/ustapll/paramfile.py: all three or none; a file without them is of the earlier form and keeps 520 ohm),
and the model holds each tap through its own. Measured (schematic, pump_dc.sp with the corners' headers of
that CI): 39.75 / 41.88 / 43.50 ohm at tt, 53.28 / 55.20 / 57.53 at ss, 30.45 / 31.90 / 33.25 at ff. The jitter
budget takes the gain taps as calibration holds them too (python/ustapll/startpoint.py held_tap: each tap less its
hold resistance times the four slices' DN current at cptrim 8, the bound of DN on for the whole cycle).

Results (the model bench with the measured hold, `make model CORNER=C`, schematic, phase_sel extracted; codes at
N + alpha = 8 / 9 + 1/3 / 9.3 / 10 + 2/3):
- tt: cptrim 5 / 9 / 9 / 12 (before 6 / 10 / 9 / 14), bw_mhz 2.0388 / 1.8618 / 1.8264 / 1.8775, peaking at most
  0.813 dB; every row met.
- ff: cptrim 1 / 3 / 3 / 6 and band 6 at 10 + 2/3 (before 1 / 4 / 4 / 7, band 7: band search's held node moved
  too), bw_mhz 2.0610 / 1.7249 / 1.7036 / 2.0047 (the top bin's 1.6083 before), peaking at most 0.982 dB; every
  row met.
- ss: cptrim 12 / 15 / 15 / 15 as before (the ratio lies well above code 15's step), bw_mhz 2.1378 / 2.1923 /
  2.1698 / 1.6074; every row met.
The clean-clone CI of commit d35a407 gave every one of these figures to its last digit (spec OPEN on the jitter and
flow_setup rows only), and its faults check caught the planted R1 fault at every corner (peaking 2.433..2.854 /
2.997..4.489 / 1.389..1.930 dB at tt / ss / ff): with the 520 ohm hold its faulted loop had not held phase at tt's
top bin (cptrim 14), which the measured hold's code 12 does.

What stays: the sequencer's counts resolve the rule's ratio within 2 edges of about 28 to 63 (benches/loop/
startpoint.py trim_code_range), 3 to 7 %, wider than a code's step near it; at tt, 9.3 the rule's ratio sits
between codes 8 and 10 (expected 9). The jitter budget now reports the largest jitter over the codes the trim
reaches.
