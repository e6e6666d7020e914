# loop bench: the V2I filter's bypass closed at the start put a moving frequency into the first cycles

What failed: with the band-gate filter and its bypass in vco_v2i and the logic's fbyp wired through its kit buffer
into pll_core's pin (1 at the reset, 0 from the logic's update 1 on in manual mode), the loop bench's pre-run at tt
(`signoff sim signoff/ustapll.toml loop --corner tt`, a development run of the merged tree with the filter of
commit c7bab34, schematic, phase_sel extracted) fitted the ring's start transient as 164099 MHz decaying with
0.200 ns, the fit's shortest time constant: a start phase of about 33 VCO cycles, where the runs before the
filter read 91.4 MHz over 3.70 ns (0.34 cycles). The run was stopped there, since the model's start would have
carried that phase.

Cause: the ring starts from its `.ic` state, and the move of vring and of the band groups' drains when it starts
couples through the groups' gate-drain capacitance into gb. Before the filter the diode node recovered within ns;
now gb carries the filter's 13.6 pF, and with the bypass closed the charge leaves with about 0.12 us (the failure
note "vco_v2i: the band-gate filter with its bypass"). At update 1 (about 30 ns) the bypass opened and froze what
was left, with the opening's own step (+887 ppm at tt, vco_v2i's header). The frequency then moved through the
first 30 ns and stepped at their end: neither an exponential start transient nor a constant, so the fit of
startpoint.start_transient (the edges up to 30 ns against the pre-run's frequency over its reference cycles 1 to 7)
fell to the edge of its grid.

Fix: the loop deck holds the core's fbyp pin at 0 V from the start (the filter in), the state of the product after
calibration, where the sequencer opens the bypass at FINAL, 2.56 us before the release; the logic's fbyp still
leaves the co-simulated logic through its kit buffer, onto a net of its own (benches/loop/loop.sp). The bypass no
longer opens during the runs, so nothing freezes the start-up charge at update 1 and its step is gone. Same
development run after the fix (tt): start transient 814.4 MHz over 0.564 ns (0.46 cycles), the pre-run's VCO
931.260 MHz at vctrl 0.7926 V.

What the fix did not do: the start-up charge did not stay on gb as a constant offset. With the ring's rail started
from the operating point with the ring stopped, its fall of about 0.48 V when the ring starts coupled into gb, and
with the filter in (bypass open) gb then drifted for microseconds: a later development run at tt drifted 0.55 MHz
over its run, and its comparison had no settling figure. That drift has its own note ("loop bench: the ring's
rail started from the stopped operating point drifted the VCO"); since commit fcea240 the ring's rail and the
V2I's group drains start at their running values.
