# div: the frozen third cell lost its state

**What failed.** For ratios 4 to 7 mmd stops cell 3's clock (low), and cell 3 must resume in the state it
stopped in. At ff, 125 C its mb node moved 895 mV (and qb 176 mV) within a 180 ns stay at ratio 4, and the
first period after the stay was 8 ck cycles instead of 12 (`build/venv/bin/python benches/div/run_div.py hold --corner ff
--temp 125 --freeze-ns 200`, 0.8 GHz, the div23 without keepers run through `--analog`, schematic;
6 period errors of 72). The calibration holds the divider at ratio 4 for its whole length, so this freeze is
not short in use.

**Cause.** div23's flops are TSPC. With the clock low, stage 3 of each flop (outputs qb and mb) has both its
pull-up (gate at the precharged stage-2 node, high) and its pull-down (clocked NMOS, off) off: the outputs
float and hold their level only on their own capacitance (about 1 fF). Subthreshold leakage at ff, 125 C
moves them across the next inverter's threshold within tens of ns.

**Fix.** A weak keeper inverter (NMOS 0.42/1, PMOS 0.42/1 um) from fout back to qb and from modout back to
mb makes each stage-3 output a static latch with its output inverter while the clock is low; stage 3
overrides the keeper when it evaluates. With the keepers, in 380 ns at ratio 4 and 61 to 75 ns at each of
5, 6, 7, qb and mb move by at most 0.07 mV and every period is right (0 errors of 131) at ff, 125 C, at
ss, -40 C and at tt (`build/venv/bin/python benches/div/run_div.py hold --corner C [--temp T]`, schematic), so a stay of
any length holds.
