# CI: the pairing bench past its time-out

**What failed.** The clean-clone CI of commit 7e46a3f (docs and comment lines after commit c2f9f86, whose clean-clone
CI passed) ended SIGNOFF FAIL: the row pairing_static_error had no value at tt, ss and ff, because the pairing bench
"had not finished after 30 minutes" at each corner (its 10 minutes, tripled by patience 3). Every other row was met
as in the run of c2f9f86, and phase_sel's sign-off passed.

**Cause.** The bench's 36 ngspice runs a corner, three at a time at nice 10, took 23.1 minutes a corner beside the
rest of the sign-off in the run of c2f9f86, 77 % of the time-out. In the run of 7e46a3f the same work took about 1.4
times as long throughout (the loop bench's same 56 cycles at tt took 2081.9 s of ngspice time against 1372.6 s; CI's
CPU time 31882 s against 22516 s, its wall time 4697 s against 3177 s, nothing else on the machine from this
project), and the bench's folders ran 28.9 to 29.9 minutes until the time-out stopped them.

**Fix.** The bench's minutes from 10 to 25 (75 with patience 3, about three times its time in the slower run), as the
other benches' minutes allow for their share of the machine (signoff/ustapll.toml). The clean-clone CI of commit
e8ca3dd, on the machine still slower than in the run of c2f9f86 (3908 s of wall time, 27811 s of CPU), passed: the
pairing bench took 31.1 minutes at tt.
