# Loop: the oscillator at a quarter of its frequency for the first 100 ns

**What failed.** In the first loop run with every block as transistors (tt), the VCO ran at 150 to 280 MHz instead
of 930 MHz for more than 100 ns after the logic raised en, and was still at 908 MHz when the preset was released.
The probe run therefore saw a phase error of many VCO cycles at the release.

**Cause.** Three slow things, found by saving the bias and pump nodes in a short copy of the loop deck:
1. The bias start-up device (mst, 0.42/1 um) discharged vbp, the gates of four 24/2 um PMOS (about 1.7 pF),
   slowly: the core took about 45 ns to start, and ib_v2i was within 2 % only 185 ns after en (cold start, tt).
2. The pump slices' reference gates (about 6 pF a slice, 30/8 um rail devices) charge from the slice current:
   about 0.4 us from a cold start.
3. With the loop deck starting at the operating point instead, the logic's en still reached the core about
   0.25 ns after time 0 (Verilator holds zeros until the reset edge). In that window the 0.42/0.15 um power-down
   clamps pulled vbn1 down by 195 mV, and the core took about 100 ns to recover.

**Fix.**
- bias: mst 2/0.5 um (ib_v2i within 2 % at 61 ns, tt); the power-down clamps 0.42/2 um (the same window now moves
  vbn1 by 13 mV). Steady-state currents and the off-state leakage are unchanged
  (`build/venv/bin/python benches/vco/run_vco.py tt --bias`).
- The loop bench starts near lock, as the specification has it: a DC run finds the operating point of the bias,
  the V2I and the pump slices with en = 1 and the start codes, and the loop deck starts those nodes there; rst_n
  falls at time 0, so en and the reset codes reach the core within about 50 ps. Cold start, with the measured
  times (`build/venv/bin/python benches/bias/run_bias.py CORNER cold`), belongs to the model.
