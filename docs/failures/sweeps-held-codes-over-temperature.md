# Sweeps: codes calibrated at 27 C do not hold at every point of temperature and supply

**What failed.** `make sweeps` runs the model around the logic, with the blocks measured from the schematic at
each point (docs/sweeps.md). The test: calibrate at 27 C, then hold the codes with the parameters of -40 C and of
125 C at the same process and supply. 21 of those 51 runs passed (locked, vctrl within 0.6..1.2 V, no assertion).
- At -40 C with 1.89 V (tt and ss), vctrl settled at up to 1.241 V, outside the window.
- At ff, 1.71 V, 125 C, N + alpha = 9 + 1/3, the loop lost lock.
- Most of the other runs fired the pump's compliance bracket in their re-acquisition from the preset tap.
The earlier check with benches/vco/lock_range.py had passed, but only at 1.80 V, tt and ss.

**Cause.** Not analysed yet. The band chosen at 27 C leaves too little vctrl room for the VCO's temperature drift
at the supply ends. The re-acquisition starts from the middle preset tap, so cp dips below the pump's measured
range (docs/failures/model-acquisition-cp-below-compliance.md). The test is a step between parameter sets, not a
ramp; a slow ramp would not need the re-acquisition.

**Fix.** Not made. Options:
- recalibrate when vctrl nears a window edge (the lock detector already watches it);
- choose the band for margin at both temperature ends;
- start the acquisition at the preset tap nearest the band's control voltage.
