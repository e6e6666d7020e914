# Loop: the co-simulated logic started with every register at zero

**What failed.** The first closed-loop run was made with behavioural analog views. The preset was never released,
and the preset switches never held cp. The logic's preset, band and cptrim outputs were all 0 from the start.

**Cause.** The logic was built by Verilator, which is two-state, and it starts with rst_n = 0. Its registers reset
asynchronously on the falling edge of rst_n. A signal that is low from time zero has no falling edge, so the reset
branch never ran. The bench then raised rst_n before the first falling edge of clk_ref. So no clock edge ran the
reset branch either, and the registers kept Verilator's initial zeros.

**Fix.** The loop bench holds rst_n low until after the first falling edge of clk_ref (benches/loop/loop.py). That
edge runs the reset branch and loads every reset value.
