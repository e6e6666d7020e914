# Loop: the model's comparison was made on the loop's start and on the filter's slow tail

**What failed.** The rows model_settling and model_overshoot missed at ss and ff (28.6 / 27.2 % at ss; clean-clone
CI of commit b1a8ad4, loop bench with phase_sel extracted): the model settled 22 / 27 / 13 cycles after the start
against the transistors' 18 / 21 / 12 (tt / ss / ff), with overshoots of 0.6 to 2 % of the step in both.

**Cause.** Read from that CI's records of all three corners, not from new runs:
1. The comparison started at the loop's start. The ring leaves its `.ic` state running fast for 3 to 5 ns, the
   filter is kicked before the first reference edge, and the divider's two reset periods at ratio 9 and the
   modulator's first values move the channels by about -0.8 ns. So the step the loop saw was about 0.44 ns, not
   the 0.85 to 0.98 ns that the figures divided by, and the transistors' first cycles held a start that the model
   had no parameter for.
2. The "final value" was the mean of the run's last 20 cycles, which lies on the tail that the filter's 0.16 MHz
   zero leaves: the loop's phase error crosses zero after about 25 cycles and comes back from 13 to 14 % of the
   step past it over about 100 cycles (the linear loop of python/ustapll/phase_step.py). The model read -52 / -56 / -41 ps
   there against its settled +4 / -6 / +9 ps: an overshoot figure of 1 to 4 ps, whose 20 % no run could hold.

**Fix.** Made in benches/loop/loop.py:
- a pre-run with vctrl held measures the VCO in the running loop, the reference path's delay, the first channel
  edge and the ring's start transient (fitted: 91.3 MHz decaying with 3.70 ns at tt), which the model now has
  (model/vco_rnm.sv);
- the model takes the VCO's gain read from the main run itself (each cycle's frequency against its vctrl) and the
  PFD and pump tables measured with the loop's own edges and loads;
- settling and overshoot are measured against each side's settled static error and divided by the step that each
  side sees after the reset periods.

**Attempt: a step into a running loop.** The bench was also built (commits a86402f and 4aa130f) and run at tt (two
development runs before them) to step the reference by 1.25 ns into a running loop after a lead-in of 20 cycles, as
the comparison wants. With the start above (the model rebuilt with its count of the start transient's first edges
mended, and run on the second run's waveforms afterwards), the model followed the transistors closely: 10-cycle means within about 10 ps, rms
difference 13.7 ps, settling 49 against 53 cycles (8.2 %) and overshoot 10.43 against 11.08 % of the step (6.2 %).
But the lock criterion over the last 40 cycles (halves within 30 ps) then waits for a 1.25 ns step's tail, where
the start above gives the loop about 0.5 ns:
- at tt the halves were still 46.4 ps apart 78 cycles after the step, and 14.5 ps after 125 (locked);
- the model of the planned start asked for 111 / 105 / 142 cycles after the step at tt / ss / ff;
- the ff deck runs about 1.3 times as long a cycle as tt's (its pre-run: 55 against 42 s a cycle in CI).
So the ff bench alone would have run about 115 minutes and CI past its 120-minute cut. The clean-clone CI of commit
4aa130f (the same bench) was stopped 40 minutes in for this reason, and the bench keeps the start error at the first
edge.

**Left.** At the runs' length (the linear loop's count for the lock criterion, 60 to 110 cycles) the transistors'
10-cycle mean is still on the filter's tail, more than 10 % of the step from its settled value, at some corners,
and there neither figure is given. A filter whose zero settles faster would let the running-loop step, and the
settling to 10 %, fit in CI.
