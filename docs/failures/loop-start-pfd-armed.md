# loop: UP high from time 0 in the loop deck's start

**What failed.** The first run of the rewritten loop bench (the filter started by `.ic` at 930 MHz, the reference
held high until its first falling edge; development run at tt, schematic, 6 cycles) showed every PFD slice's UP
output high from 29 ps on, 5 ns before the first reference edge. The PFDs' start error could not be measured
("0 UP pulses start within half a period after the reference edge") and cp rose by 50 mV before the first edge.

**Cause.** The `.ic` held only the PFD's outputs (up, dn and their complements). With the reference high at the
operating point, the reference half's arm node xu was left to the solver, which put it high; with the clock (ref)
high as well, MN2 and MN3 pulled the state node yu low as soon as the `.ic` let go, which is the PFD's response to
a reference edge.

**Fix.** python/ustapll/startpoint.py (`state_ic`) also sets the state elements: the reference half disarmed (xu low,
as after a reset while its clock is high) with yu high, the feedback half armed (xd high, fb low) with yd high,
q low, the transmission-gate nodes high and the reset line low. The next run had no pulse before the first
reference edge and PFDs' and channels' start errors of 1093 and 1122 ps.
