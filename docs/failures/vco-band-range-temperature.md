# vco: band range too narrow for the temperature extremes

What failed: with a band current of I_B * (48 + 5*B)/8 the bands covered 0.800..1.067 GHz at
tt and ff (run_vco.py tt / ff, all bands) and ss (bands 0 and 15), schematic, but `run_vco.py ss --temp -40 --bands 0,15`
gave band 15 at Vctrl 1.2 V = 1.006 GHz (< 1.067) and `run_vco.py ff --temp 125 --bands 0,15`
gave band 0 at Vctrl 0.6 V = 1.000 GHz (> 0.800).

Cause: the ring runs close to the pfet_01v8 threshold (vring about 1.1 V), so at a fixed code its
frequency moves about 2.2:1 between ff/125 C and ss/-40 C; the beta-multiplier current that feeds
the bands also rises with temperature. The code range was only 2.2:1 at one corner.

Fix: band current I_B * (24 + 9*B)/8 (smaller offset, larger LSB): about 4.4:1 at one corner,
with adjacent bands still overlapping by 31..53% of the lower band's span (tt, ss, ff). A threshold-referenced
(Vgs/R) core for ib_v2i, whose current falls with temperature, was tried to cancel the drift
instead; in the bias DC deck it settled in its degenerate state at tt/-40 C, ss/27 C and ss/-40 C
(its PMOS diode plus Vgs stack leaves almost no headroom at 1.71..1.8 V), so it was dropped.

Later: with the band groups switched in their drain paths (docs/failures/vco-band-switch-glitch.md) the minimum
overlap reads 47.1 / 36.0 / 53.6 % (tt / ss / ff, `build/venv/bin/python benches/vco/run_vco.py CORNER`, schematic).
