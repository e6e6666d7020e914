# loop bench: the ring's rail started from the stopped operating point drifted the VCO

What failed: a development run of the loop bench at tt (schematic, phase_sel extracted), after the V2I filter's
bypass was held open from the start (failure note "loop bench: the V2I filter's bypass closed at the start put a
moving frequency into the first cycles"), drifted 0.55 MHz over its run, and its comparison with the model gave no
settling figure (the transistors' 10-cycle mean had not settled by the end of the run). The figure is the one that
commit fcea240 records; that run's waveforms are not kept.

Cause: the loop deck took the ring's rail (vring) from the bench's DC operating point, where the ring does not
run: 1.6135 V at tt, against 1.1363 V for the running ring at the start's control voltage (start_op_vring_v and
start_vring_v of the loop bench's development run LOOP_CYCLES=280 at tt, schematic with phase_sel extracted). When
the ring started, the rail fell by about 0.48 V, and that step coupled through the band groups' gate-drain
capacitance into the V2I's filtered gate node gb. With the filter in (the bypass open) gb holds that charge and
lets it go into the filter resistor's own capacitance over microseconds, so the VCO's frequency drifted through
the whole run: a drift that the product, whose ring runs from the sequencer's BIAS state on, long before the
loop's release, never has. The "constant offset" that the bypass's note first claimed for the start-up charge was
this drift.

Fix (commit fcea240): the ring's rail and the V2I's group drains (db0..db3, dk0, dk1) start at their running
values: the VCO decks of the band scan and the outer taps record their means over the counted window
(curves.rail_means, rails=True), and the loop bench takes them linear in vctrl at the start's estimate
(startpoint.rail_at) as `.ic` values for the pre-run and the main run; the bench prints both rails
(start_op_vring_v, start_vring_v). The clean-clone CI of that commit then gave model_overshoot 0.64 / 1.04 /
0.82 % at tt / ss / ff, with a settling figure at each corner.
