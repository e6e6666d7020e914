# loop: first channel edge 128 ps earlier in the main run than in the start run

**What failed.** The loop bench places the reference by the first channel edge of a start run (the same deck with
the reference held). In a development run at tt (schematic) the start run put that edge at 4.781 ns, and the main
run, from the same initial state, at about 4.653 ns: the start error came out 1122 ps instead of 1250 ps.

**Cause.** The two runs did not give the logic the same clock. In the main run the reference (the logic's clk_ref)
fell at 1.5 ns, before its first rising edge; in the start run it stayed high. The logic acts on the falling edge,
so only the main run's logic changed its outputs before the first channel edge.

**Fix.** The start run's reference falls at the same time as the main run's (startpoint.held_reference_pwl) and
is then held low; the first falling edge of the main run is always at that time (startpoint.reference_pwl).
