# vco_v2i: the band-gate filter with its bypass (start-up switch too weak; the vco bench's top bands read low)

The band mirror's gates of vco_v2i moved to their own node gb behind a 10 MOhm res_xhigh_po resistor with a
MOS capacitor (250 x pfet 5/2 um, about 13.6 pF at tt) to vdd, and a transmission gate across the resistor
closed at fbyp = 1 (analog/vco_v2i.sp header). Two things failed on the way.

## 1. Start-up at ss/125 C with a 1/0.15 um bypass switch

What failed: in an exploration copy of the netlist (the same filter with 4 resistor segments, 4.6 MOhm), the
start-up circuit of the bypass bench (bias + vco_v2i, vring held at 1.0 V, band 7, en rising at 10 ns through
kit buf_2, fbyp = 1; schematic) brought the ring current within 0.1 % of its final value 1.93 us after en at
tt but 2.77 us at ss/125 C, beyond the sequencer's 2.56 us BIAS phase (0.20 % off at its end).

Cause: the last approach of gb goes with tau = C (1/gm_diode + R_on); at ss/125 C the nfet of the gate has
little overdrive (source at gb, about 0.86 V, with body effect), and 1 um of width left R_on comparable with
the diode's 8 kOhm: gb lagged ib_v2i by 24 mV 1 us after en, tau about 0.3 us.

Fix: 4/0.15 um nfet and pfet. Same circuit: 1.42 us (tt), 1.87 us (ss/125 C), 1.56 us (ss/-40 C) in the
exploration copy. The product netlist (8 segments, 10.1 MOhm; `build/venv/bin/python benches/vco/run_bypass.py CORNER
--skip-step`): 1.575 us (tt), 2.110 us (ss/125 C), 1.906 us (ss/-40 C), 1.194 us (ff/-40 C), 1.313 us
(ff/125 C), all inside the 2.56 us BIAS phase; ss/125 C keeps 0.45 us of margin, so C is not made larger.

## 2. The vco bench's top bands read up to 0.9 % low with fbyp = 1

What failed: `signoff sim signoff/ustapll.toml vco --corner tt` (schematic) after the change, fbyp = 1: the rows
are met, but band_high reads 1.4434 / 1.4649 GHz at -40 / 125 C against 1.4569 / 1.4767 before (-0.93 /
-0.80 %); band_low is unchanged (0.2667 / 0.3584), band_overlap 49.32 / 43.29 % against 47.98 / 42.12 %. The
earlier attempt without a bypass (failure note "budget: the bias's noise ...", Attempt 1) saw the same
-0.88 / -0.78 %.

Cause: the bench starts each point from an operating point with the ring stopped; when the ring starts, vring
and the band groups' drains move, and that step couples through the groups' gate-drain capacitance into gb.
Before the change the diode node (a few hundred fF) recovered within ns. Now gb carries C even with the bypass
closed, and the charge leaves with tau = C (1/gm_diode + R_on), about 0.12 us at tt, while the bench counts ck
edges 4..12, a few ns after the start. The error grows with the number of units on gb (band 15 most), and it is
a property of the bench's start, not of the DC curve: the ring current with the filter is the same as before
at DC (bypass bench, operating points).

Not fixed. What real calibration sees is a band step with the ring running and the sequencer's 320 ns wait;
run_band_step.py with fbyp = 1 measures that: at tt, steps 7 -> 8 and 8 -> 7 a microsecond after the ring's
start settle within 0.1 % in 4.96 and 2.82 ns, and the band-7 period then differs by 56 ppm from its steady
value (vco_v2i header). A larger C (more noise
filtering) makes this worse and the start-up slower; a bypass that also took C off gb would leave C uncharged
when the bypass opens. The curves the vco bench reports at the top bands carry this start-up error of up to
0.9 %; the model's VCO table (python/ustapll/measure.py, same curves.py) carries it too.
