# The loop bench: record of runs outside the configuration

The bench that signoff runs (benches/loop/loop.py, deck benches/loop/loop.sp, start rules python/ustapll/startpoint.py)
runs each corner at its hardest speed bin (tt 9.3, ss 10 + 2/3, ff 8; LOOP_BIN runs another) from the band, gain
and trim codes that the real-number model's cold start at that bin leaves after calibration, on the parameters
that the same run measures at the corner. The reference starts ahead of the first channel edge (the channels late)
by the bin's planned start error, 1.25 / 2.060 / 0.497 ns at 9.3 / 10 + 2/3 / 8, so that the loop sees about
0.5 ns once the logic's two reset periods at its reset ratio 9 / 10 / 8 and the modulator's delayed start are over
(design arithmetic; the bench prints the error it sees, start_error_after_reset_periods_ps). Its header says why one sign is fixed and what the
reset periods do to it. The other sign was run once at tt, before the bins and the calibrated codes (at 9.3 from
band search's band and the reset codes), by the same code with the start error set to -1.25 ns (a development
run: benches/loop/loop.py with signoff's tt header and netlist, schematic, the committed circuits of this record's
commit); it is not in the configuration.

| start error (first reference edge) | corner | cycles run | locked | hold mean error | hold halves differ | VCO over the hold |
|---|---|---|---|---|---|---|
| +1.25 ns (the bench's) | tt | 76 | 1 | -7.77 ps | +4.2 ps | 930.02 MHz |
| -1.25 ns | tt | 110 (the bench's cap) | 0 | +278.9 ps | -57.8 ps | 930.27 MHz |

With -1.25 ns the logic's first two division periods, at its reset ratio 9, take the channels a further 0.6 ns
early: the error per cycle went -1250, -1637, -1958, -1992, -2010 ps over the first five reference cycles; its
10-cycle mean then overshot to +356 ps (cycles 53 to 62) and was +239 ps at the end of the run, decaying through
the filter's zero (about 1 us). The linear loop
(budget/phase_step.py) gives the same shape for a step of about -1.9 ns. With +1.25 ns the same periods bring the
error down to about +0.6 ns before the modulator's first value is used, and the loop settled within the 76 cycles
that the linear loop counted. `make sweeps` runs the other sign again (benches/sweeps/run.py; its result is in docs/sweeps.md).
