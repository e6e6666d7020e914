# CI: the whole run past 120 minutes

**What failed.** The clean-clone CI of commit c66c546 (`bash .ci/run` with the flow and jitter-budget benches added
to the sign-off) took 8369 s, past the 120-minute cut. The sweeps ran beside its last ten minutes. Its parts: the
ustapll spec check took 4960 s and the faults check 2387 s. The main decks of the loop bench ran 2744 / 2692 / 2558 s
at tt / ss / ff.

**Cause.** signoff starts the benches' runs in the order of the limits' rows, with one slot for each core (8). The
loop bench's three runs are the longest, about 45 minutes each, and they come after the vco, model and budget runs.
They started 21 minutes into the spec check. The faults check reruns each fault's benches with the slots divided
among the three faults, which is -j 2 each (the model bench at three corners, the vco bench at six points). Listing
the configuration's fragments in another order did not change the start order, and that change was taken back.

**Fix.** `.ci/run` gives ustapll's sign-off `-j 16`. The loop's runs then start at once, and each fault's rerun gets
5 slots. The time-outs are unchanged (patience 3). No CI run has tested this setting yet. The lasting fix is a
shorter loop bench, which is the critical path at about 45 minutes a corner.
