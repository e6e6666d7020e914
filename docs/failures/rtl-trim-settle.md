# rtl: pump trim two codes high at 10.67

**What failed.** In the logic bench around the model (benches/logic/run.py, hand-made tt parameter
file), the calibration at N + alpha = 10 + 2/3 set cptrim = 15 where the trim rule with the model's own
VCO curve gives 13.

**Cause.** The gain measurement settled 32 reference cycles after each preset change. The preset switch
(at most 520 ohm) also charges the filter's C1 (157.9 pF through 6.4 kohm, time constant 1.1 us), and
that current pulls the held node off the tap (11 mV at 1.05 V, 22 mV at 0.75 V at first), so the two
counts saw a smaller voltage step than the taps' 0.291 V and the gain read low.

**Fix.** The gain measurements settle 224 cycles (two time constants), and the bias wait before the
band search is 256 cycles, so C1 has charged from a cold start (rtl/ustapll_seq.sv). The bench then gave
cptrim 14 against 13 at 10.67 (hand-made file), and 12 against 12 at 10.67 and 8 against 8 at 9.33 with
the parameter file of a tt run of the model's measurement (python/ustapll/measure.py, schematic); the
bench allows one code.
