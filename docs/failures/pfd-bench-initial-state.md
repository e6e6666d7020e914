# pfd: phase sweep point at +1000 ps came out as -88 fC per cycle

**What failed.** After the state node lost its clocked precharge, the phase sweep
(`build/venv/bin/python benches/pump/run_pump.py pfd --corner tt`, schematic) gave -88.6 fC per cycle at a
+1000 ps offset, i.e. DN on for 8.9 ns of every 10 ns, and the zero-crossing search found two
crossings.

**Cause.** Not the circuit: with a fixed offset a tri-state PFD has two equivalent periodic states
(offset, or offset minus one reference period), and it keeps the one it starts in. The bench's
operating point started the slice with DN set, so the first ref edge was taken as the reset of a
DN pulse. In the loop the pump would pull the phase back; a bench with fixed edges cannot.

**Fix.** The bench (benches/pump/pfd_slice_tran.sp) starts every pfd idle (`.ic` on the state nodes,
both outputs low) and measures the edges after 40 ns (`td=40n`) instead of counting edges from
t = 0. The sweep is now monotonic over +-1000 ps at every corner.
