# loop: first channel edge 128 ps earlier in the main run than in the start run

**What failed.** The loop bench places the reference by the first channel edge of a start run (the same deck with
the reference held). In a development run at tt (schematic) the start run put that edge at 4.781 ns, and the main
run, from the same initial state, at about 4.653 ns: the start error came out 1122 ps instead of 1250 ps.

**Cause.** The two runs did not give the logic the same clock. In the main run the reference (the logic's clk_ref)
fell at 1.5 ns, before its first rising edge; in the start run it stayed high. The logic acts on the falling edge,
so only the main run's logic changed its outputs before the first channel edge.

**Fix.** Every run of the loop deck (the start runs and the main run) takes its reference from
startpoint.reference_pwl, whose first falling edge is always at the same time (1.5 ns), before the first rising
edge; the start runs then give the logic the same clock up to the first channel edge as the main run.
