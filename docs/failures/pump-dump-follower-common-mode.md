# pump: dump-node follower lost the output at low output voltage and under one-sided steering

**What failed.** With one source on out and the other dumped, the dump node of `analog/cp_slice.sp` did not
follow out: at out = 0.6 V it sat 555 to 568 mV below out with UP on out and 177 to 194 mV above with DN on
out; at 0.9 and 1.2 V it was still 63 to 103 mV off (`signoff sim signoff/ustapll.toml pump --corner tt`,
30 mismatch samples, schematic; the slice's own header gave only the both-dumped figure, a few mV).

**Cause.** The follower was one NMOS-input five-transistor OTA. At out = 0.6 V its input pair's source
sits at about 0.6 V minus the pair's gate-source voltage (about 0.6 V), so the tail was in triode and the
follower had no current to give; the DN sink then pulled the dump node to ground. Higher up, the tail of
1.5 times the slice current had to supply or sink the whole slice current, splitting the pair 12.5 : 2.5 uA,
which takes tens of mV of input difference.

**Fix.** Two five-transistor OTAs in parallel on the dump node, both in unity gain: an NMOS-input one (works
above about 0.8 V) and a PMOS-input one (works below about 1.0 V), each with a tail of 4.5 times the slice
current from its own wide diode (a PMOS copy of ib into an NMOS diode, an NMOS copy of nd into a PMOS diode),
input pairs 40/0.5 um. A first cut left a wire-load capacitor on a node that no device used any more; the
operating point then failed to converge (gmin and source stepping failed, a transient operating point gave
a UP current 8 % high); the pump bench now fails whenever ngspice reports a singular matrix or an
aborted analysis. The dump node now stays within 39.3 mV of
out in every steering state (worst: ss, 1.2 V, UP on out), 34.8 mV at tt and 31.7 mV at ff; the slice's UP
and DN currents and their matching are unchanged (pump_mismatch met, worst 1.76 %, ff, 1.2 V), same
command at tt, ss and ff with `-j 1` (schematic).
