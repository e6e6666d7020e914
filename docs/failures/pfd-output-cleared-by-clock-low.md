# pfd: output cleared whenever its clock went low (no frequency detection)

**What failed.** With fb 10 % slower than ref the first `analog/pfd.sp` gave -0.18 uA of average
pump current, with fb 10 % faster -0.90 uA (`build/venv/bin/python benches/pump/run_pump.py freq --corner tt`,
schematic); a tri-state PFD gives about +5 and -5 uA. Phase offsets within +-500 ps looked right,
so the phase sweep alone did not show it.

**Cause.** The evaluate node (upb/dnb before buffering) had a clocked precharge PMOS, as in the
second stage of a TSPC flop, but no third (output-holding) stage: every falling clock edge
precharged it and so ended UP or DN. Any phase error longer than half a reference period was lost.

**Fix.** The clocked precharge is gone: the node is set only by the clock's rising edge (through
the armed first stage) and cleared only by the reset, and a weak keeper pair (PMOS 0.42/0.5, NMOS
0.42/1, gates on the internal state) holds it in between. The same bench now gives +5.31 and
-4.87 uA at tt.
