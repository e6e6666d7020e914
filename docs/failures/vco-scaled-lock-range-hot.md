# vco: the scaled oscillator's vctrl drifts out of its window at 125 C

What failed: on the oscillator scaled by three for its noise (failure note "budget: the oscillator's own noise
keeps the jitter over 10 ps"), the temperature range of a calibrated loop (`build/venv/bin/python
benches/vco/lock_range.py --header H --netlist N --dir D --vdd 1.8`, tt, schematic; the band chosen at 27 C, its
curve measured from -40 to 125 C) no longer spans -40..125 C: 0.9333 GHz in band 6 needs vctrl 1.154 / 0.831 /
0.618 V at -40 / 27 / 100 C and below 0.6 V at 125 C (inside the 0.6..1.2 V window up to 110.6 C only); 1.0667
GHz in band 8 up to 120.3 C; 0.800 GHz in band 4 stays inside (1.179 / 0.875 / 0.627 V). On the earlier blocks
all three bins stayed inside over -40..125 C (vctrl +0.24..+0.25 V from 27 to -40 C, -0.13..-0.15 V from 27 to
125 C); now +0.32 V and -0.25 V or more.

Cause: not isolated. The frequency at a fixed code moves more with temperature than before (band 7 at 0.9 V, tt:
+13.3 % from -40 to 125 C against +9.4 %, the vco bench's tables), with Kvco nearly as before (227.6 / 190.2 MHz/V
in band 7 at -40 / 125 C against 228.6 / 191.7). What changed besides the scale: the band plan (91 + 26 B units
against a plain 72 + 27 B), the degeneration's length (20 um for 60 um: its two heads do not scale), the ring's
node wire loads (3 fF, the same ratio to the devices as before) and the output latch, not scaled, which now loads
the restorer three times less.

Fix: none yet. Not tried: a run of the earlier and the scaled blocks' band-7 curve over temperature with one
change at a time (degeneration, band plan) to find which part moved the temperature coefficient; centring the
27 C lock nearer 0.9 V (the window would then hold about 0.55 V of the 0.6 V swing); a band re-choice over
temperature (the logic recalibrates only on request). The jitter budget (tt, ss 125 C, ff -40 C) and the vco
bench's band rows are met on these blocks; this range is not a sign-off row, but the product claims -40..125 C.
