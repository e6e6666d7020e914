# Loop bench: the main run stopped before its comparison could be made

**What failed.** With the PFD's shared reset (failure note "PFD: one slice paired a reference edge apart from the
other three"), `USTAPLL_NGSPICE_STORE=off signoff sim signoff/ustapll.toml loop --corner ff` (schematic, phase_sel
extracted) locked, but gave no figure for the model comparison's two locked rows, settling and overshoot: the main
run stopped at cycle 59, the first check at which the lock criterion held (hold mean -17.6 ps, halves -28.7 ps),
while the transistors' 10-cycle mean at the run's end was still 50.1 ps from their settled value, outside 10 % of the
448 ps step, so the comparison's settling was undefined (loopmeas.NotSettled). The settled value is the hold's mean
less the filter's slow tail that the model still shows over the same cycles, here 36.6 ps: the lock criterion (within
150 ps, halves within 30 ps) holds while the response is still in that tail. The run at tt and ss with the same tree
gave both figures.

**Cause.** The main run's stop rule judged only the lock criterion, while the comparison after it needs the response
settled to within 10 % of the step by the run's end; with the loop's new PFD gain and static offset at ff the first
check that met the criterion came a few cycles before that.

**Fix.** The stop rule asks both (benches/loop/loop.py, stop_here and comparison_ready): once the lock criterion holds
at a check, the model runs from the same start on the running loop's VCO line so far and the rows' comparison of the
run so far is tried; the run goes on while it is not settled, up to the 110 cycles it had as its maximum. At the
check where the run stops, the check's edges are the whole run's, so the comparison after the run is the one that the
check made. The lock criterion, the comparison and their limits are unchanged.
