# Loop: the steered main run failed at its first stop on ngspice's report of the halt

**What failed.** The first development run of the steered main run (`signoff sim signoff/ustapll.toml loop
--corner ss`, the loop deck in ngspice's pipe mode) ended with "ngspice failed on loop.sp ... doAnalyses: Too many
iterations without convergence" at its first check, 52 cycles and about 25 minutes in.

**Cause.** When a run halts at a `stop when` condition, ngspice prints "condition met: stop ...", then a
"doAnalyses: ..." line with its last analysis message, then "simulation interrupted". On the small RC deck of the
tests that message was "pause requested"; on the loop deck it was a non-convergence that the time step's cut had
already overcome many steps before. The bench's error pattern, which fails on any "doAnalyses" line, read the
halt's report as a failure.

**Fix.** benches/loop/loop.py, spice_errors: a "doAnalyses:" line right after "condition met: stop", in an output
that says "simulation interrupted" and nothing "aborted", is the halt's report; every other error line still
fails the run (tests/test_loop_steer.py: both forms of the halt, a non-convergence without a halt, an aborted run,
an error line beside a halt). The same stop and resume were then run on the real loop deck for four cycles, and
the second development run at ss stopped after 62 cycles, locked.
