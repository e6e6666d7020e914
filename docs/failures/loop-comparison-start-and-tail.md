# Loop: the model's comparison was made on the loop's start and on the filter's slow tail

**What failed.** The rows model_settling and model_overshoot missed at ss and ff (28.6 / 27.2 % at ss; clean-clone
CI of commit b1a8ad4, loop bench with phase_sel extracted): the model settled 22 / 27 / 13 cycles after the start
against the transistors' 18 / 21 / 12 (tt / ss / ff), with overshoots of 0.6 to 2 % of the step in both.

**Cause.** Read from that CI's records of all three corners, not from new runs:
1. The comparison started at the loop's start. The ring leaves its `.ic` state running about 50 MHz fast for 3 to
   5 ns, the filter is kicked before the first reference edge, and the divider's two reset periods at ratio 9 and
   the modulator's first values move the channels by about -0.81 ns. So the step the loop saw was about 0.44 ns,
   not the 0.85 to 0.98 ns that the figures divided by, and the transistors' first cycles held a start that the
   model had no parameter for.
2. The "final value" was the mean of the run's last 20 cycles, which lies on the tail that the filter's
   0.16 MHz zero leaves: the loop's phase error crosses zero after about 25 cycles and comes back from 13 to 14 %
   of the step past it over about 100 cycles (the linear loop of budget/phase_step.py). The model read -52 / -56 /
   -41 ps there against its settled +4 / -6 / +9 ps, and its own overshoot read 0.59, 1.81 and 3.73 % at 76, 96 and
   136 cycles (tt): a figure of 1 to 4 ps whose 20 % no run could hold.

**Fix.** benches/loop/loop.py now steps a running loop: one pre-run with vctrl held measures the VCO in the
running loop, the reference path's delay, the ring's start transient (fitted, and given to the model) and where
the channels sit once the reset periods are over; the main run starts from the same state with the reference
aligned to that, runs a lead-in of about 20 cycles, and only then steps the reference by 1.25 ns. Settling and
overshoot are measured against the settled static error (the model's after 1000 cycles past the step; the
transistors' from the 10 cycles before the step, less the share of the start-up that the model still shows
there), and divided by the step that the loop sees. The VCO's gain is read from the main run itself (each
cycle's frequency against its vctrl). In a development run at tt (the first one of this bench) the transistors'
step response followed the linear loop within 14 ps rms: its tail is part of the loop, not of the comparison.

**What it costs.** The lock criterion over the last 40 cycles (halves within 30 ps) now has to wait for a
1.25 ns step's tail, where the old start gave the loop 0.44 ns: in that development run the halves were still
46.4 ps apart 78 cycles after the step (locked = 0; the model from the same start: 42.3 ps). The run's length
after the step is therefore counted on the model's run of the planned start, until its last 40 cycles meet the
criterion with two thirds of the drift limit (110 cycles at tt; the linear loop's count with the same margin is
125), and the loop bench runs about twice the 76 cycles it ran before.
