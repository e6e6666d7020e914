# vco: latch-only level restorer stalls at the slow corner

What failed: the first vco_ring output stage was a latch level shifter (NMOS inputs on ring nodes
a2/b2, cross-coupled PMOS pull-ups to vdd). In `build/venv/bin/python benches/vco/run_vco.py ss --bands 0,15`
(schematic, ss/1.71 V/125 C) band 0 at Vctrl = 0.6 V gave no ck edges: the ring ran (a2 swung
0..0.98 V at vring = 0.95 V) but the restorer node x1 only reached 0.58 V.

Cause: with the ring swinging only to vring (about 1 V) the NMOS overdrive is small, and the
cross-coupled PMOS (0.6 um, weak pfet_01v8 at 1.71 V) could not both lose the fight and then
recharge the following inverter's gate inside half a period.

Fix: a PMOS from vdd gated by the same ring node (1.0 um) in parallel with each cross-coupled
pull-up, so the restorer is an inverter from vdd with a latch assist that cuts the PMOS's
static current when the ring node sits at vring. Same-size dummy gate loads were added on the
other four ring nodes to keep the stage delays equal.
