# clkbuf: clk_out's duty cycle follows the starved ring's slow edge

What failed: no bench measured clk_out's duty cycle until the vco bench (benches/vco/vco_bench.py, through
python/ustapll/curves.py: vdd/2 crossings of clk_out into 100 fF, every band at vctrl 0.6 / 0.9 / 1.2 V). On the
schematic before the fix, `signoff sim signoff/ustapll.toml vco --corner C` gave duty_min_pct / duty_max_pct
35.1 / 45.3 % (tt, -40 C), 26.2 / 49.7 % (tt, 125 C), 36.5 / 46.3 % (ss, -40 C), 34.1 / 52.1 % (ss, 125 C),
32.7 / 44.2 % (ff, -40 C), 18.3 / 46.4 % (ff, 125 C); a DDR3 clock needs 47 to 53 %. At tt/27 C (the same
deck, header .temp changed) it read 34.1 % at band 0 (0.377 GHz) and 47.4 % at band 15 (1.685 GHz).

Cause: the ring inverters are starved only in their PMOS (from vring), so a ring node rises slowly (tpLH) and
falls fast (tpHL). In a three-stage ring a node is high for 2 tpHL + tpLH of a period of 3 (tpHL + tpLH),
i.e. towards a third of the period when tpLH dominates (low bands, low current). The level restorer and the
inverters after it pass the timing of one ring node (both edges of x1 follow a2), so clk_out inherits that
share. Only the crossing events of the two antiphase rings (a2 rising and b2 rising) are half a period apart
by symmetry.

Attempts (tt/27 C, bands 0, 5, 10, 15 at 0.6 and 1.2 V, curves.py on edited copies, schematic):
- the restorer's a2-gated PMOS moved in series with the cross-coupled PMOS, so that x1 rises only when x2
  falls (b2 rising): 54..76 %; the pull-up through two series PMOS came about 100 ps after x2's fall.
- a cross-coupled NAND2 latch in place of the first output inverters (y1 = NAND(x1, y2), y2 = NAND(x2, y1)),
  driving the 6/14 um output inverter directly: 53..64 %; y1's second edge (y2 rising -> y1 falling) came
  about 70 ps late under that load.
- the same latch with a 2.0/4.5 um inverter between it and the output inverter: 41.7..48.1 %, an offset of
  about -50 ps at every band (the latch's second edge), no longer a share of the period.

Fix: the NAND2 latch with the light load (vco_ring: every edge of y1 and y2 now starts at a2 rising or b2
rising) and clk_buf's first two stages skewed to take back that fixed offset (first stage 0.6/1.8 um, second
2.5/3.7 um, against 0.84/1.68 and 2.5/5.0 um before): clk_out's falling path is slowed by about 50 ps. With
the second stage's PMOS at 3.5 / 3.8 um band 15 at 1.2 V gave 52.4 / 51.1 % (ss, 125 C) and 49.3 / 48.1 %
(ff, -40 C); 3.7 um sits between. Figures of the fixed design: the vco.sp header.
