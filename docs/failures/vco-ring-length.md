# vco: twice-minimum ring length leaves no headroom for the starving source

What failed: the first ring used L = 0.3 um (twice minimum, for flicker). Driven by an ideal
current into vring (characterization deck, tt), it needed 300 uA and vring = 1.70 V for
1.18 GHz, and did not reach 1 GHz at 200 uA. At ss (vdd = 1.71 V) that leaves nothing across the
PMOS current source of vco_v2i.

Cause: pfet_01v8's threshold is about 0.9 V; at L = 0.3 um the ring needs a large overdrive for a
166 ps stage delay, so the rail rises towards vdd.

Fix: ring inverters at L = 0.15 um (1.0/3.0 um): 1.07 GHz at 100 uA and vring = 1.11 V (tt),
1.01 GHz at 100 uA and 1.10 V (ss). Flicker is held down instead by starving lightly: the bands
carry most of the ring current and Vctrl only moves about a third of it.
