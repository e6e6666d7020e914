# The sweeps' loop runs asked for a fixed ±1.25 ns start error that the loop bench no longer plans

**What failed.** The driver of `make sweeps` (benches/sweeps/run.py) was written while the loop bench still started
every corner from +1.25 ns at its first reference edge: it passed -1.25 ns through LOOP_START_ERROR_S for the other
sign and refused any run whose printed start_error_planned_ps was not ±1250 ps. The loop bench (benches/loop/loop.py)
now plans the first edge's error for each speed bin so that the loop sees the same +0.497 ns once the logic's reset
periods and the modulator's delayed start are over (python/ustapll/startpoint.py planned_start_error: 1.25 ns at
9.3, 1.390 ns at 9 + 1/3, 2.060 ns at 10 + 2/3, 0.497 ns at 8, design arithmetic). Read against the driver, every
run at another bin than 9.3 would have been recorded as failed ("the bench started from 2059.8 ps, not +1250.0
ps"), and a -1.25 ns first edge would have given steps of -2.0 ns at 9.3 and -2.8 ns at 10 + 2/3 against +0.5 ns on
the other side: not the same step with the other sign. Found by reading the two before any loop run (the driver's
tests ran on a stand-in that printed the driver's own expectation).

**Fix.** The two signs are the step that the loop sees: + is the bench's own plan (LOOP_START_ERROR_S unset), - is
the first edge's error that leaves -0.497 ns (planned_error: 0.255 ns at 9.3, 0.396 ns at 9 + 1/3, 1.065 ns at
10 + 2/3, -0.497 ns at 8), and the driver checks the printed planned error against that for each run. The stand-in
(tests/cases/sweeps/fake_loop.py) now prints the bench's plan from the same rule.
