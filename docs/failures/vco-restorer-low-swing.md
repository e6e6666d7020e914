# vco: output latch stuck at ff/125 C, band 0

What failed: with the NAND2 output latch in vco_ring (failure note "clkbuf: clk_out's duty cycle follows the
starved ring's slow edge") the vco bench at ff/125 C (`signoff sim signoff/ustapll.toml vco --corner ff`,
schematic) exited with "VCO point band 0 kvco 2 vctrl 0.6: frequency: 1 rising edges": ck and ckb stood still
while the ring ran (a2 0..0.86 V at vring = 0.84 V, 0.52 GHz).

Cause: at that point the ring node reaches only 0.86 V. The restorer's NMOS (1.5 um, gate on a2) fought the
a2-gated PMOS (1.0 um, source-gate 1.03 V at vdd = 1.89 V), and x1 went no lower than 0.82 V. The old output
inverter still switched on that (its threshold is higher; it gave the 18 % duty cycle measured there before),
but the NAND2's input threshold, with two NMOS in series, is lower, so the latch never saw x1 low.

Fix: restorer NMOS 3.0 um (and the dummy loads on a0, a1, b0, b1 with it): x1 now reaches 0.15 V at ff/125 C,
band 0, vctrl 0.6 and 0.3 V (python/ustapll/curves.py on an edited copy, schematic). The heavier ring node lowers
the frequency by about 10 % at a fixed code (band 15 at 1.2 V, ff/125 C: 1.77 GHz).
