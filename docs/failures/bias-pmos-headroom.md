# bias: core PMOS too small, cascode-bias branch in triode

What failed: the first bias core used 8/2 um PMOS mirrors. The DC bench (tt) showed vbp = 0.33 V,
i.e. |Vgs| = 1.47 V for about 14 uA, and the m6 branch that feeds the cascode-bias diode had only
0.49 V across it: in triode, so vbc (1.31 V) and the current were set by the PMOS, not the core.

Cause: pfet_01v8 K' is about 21 uA/V^2 and its threshold about 0.9..1 V; 8/2 um needs a large
overdrive at 10 uA.

Fix: 24/2 um PMOS (vbp about 0.55 V at tt) and a wider cascode-bias diode (0.55/1 um, vbc about
1.0..1.1 V); the resistor was then reset (l = 36 um) for 10 uA at cptrim = 8.
