# pfd: reset pulse far too long (640 ps)

**What failed.** The first cut of `analog/pfd.sp` produced a 640 ps UP/DN overlap pulse at tt
(`build/venv/bin/python benches/pump/run_pump.py pfd --corner tt`, schematic), more than twice the 150-300 ps
wanted: the pump's both-on time, and with it the reference spur and the mismatch's effect, grew.

**Cause.** The reset went NAND -> three inverters of L = 0.5 um (about 170 ps each) -> rst, and the
precharge stage's pull-up (driven one inverter earlier than rst) fought the still-conducting
evaluate stack until rst finally pulled the first stage low.

**Fix.** rst is now one minimum-length inverter after the NAND, and the NAND output itself is the
active-low reset of the state node's pull-up (later widened to 1.68 um). The loop delay (clock
edge -> state -> NAND -> rst -> state cleared -> output) alone sets the overlap, now 152-271 ps over
tt/ss/ff (same command at each corner, schematic; figures in the header of analog/pfd.sp).
