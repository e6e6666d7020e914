# CI's CPU time above its goal

What failed: the clean-clone CI of commit e8b5982 took 32536 s of CPU (user 32081 s, system 455 s) on the 8-core
machine, against a goal of at most 31611 s, and the oscillator and filter being redesigned may add to it.

Why: every bench and every fault rerun simulates its own decks (no store of runs: failure note "Benches shared
their ngspice runs through a store"), and some decks simulated more than their measurement read: each VCO point
ran on past the last edge that its measurement reads, sized for the worst error of its frequency guess (29 % of
the model bench's simulated VCO time at tt in that CI, 26 % of the vco bench's); phase_sel's step deck ran to the
end of the 17th divider period, whose first cycles alone are read (5.5 % of its simulated time); and the
real-number model and the logic bench were compiled at Verilator's default -Os, under which the model's longest
run (scenario resp) took 2.3 times its CPU at -O2.

Fix (the benches' headers and the section below give the runs): the VCO points halt once they hold what is read, by a
count of time points, never resumed, and a point that falls short is run again whole, so that every waveform is
the batch run's first rows; the step deck stops 4 cycles after the last lead edge read; the model is compiled at
-O2 in the model bench and at -O1 elsewhere, the logic bench at -O1. No printed figure moved in the benches rerun
at tt (vco, budget, model, logic, phase_sel's step). Estimated over a whole CI from those runs (each bench's cut
at tt times the runs that CI makes of it: three corners, and the faults check's reruns of the model bench at
three corners, of the vco bench at three and of the logic bench once): about 1300 to 1400 s of CPU on a quiet
machine, more under CI's load (its loop main runs took 1.17 times their time alone). That is short of a cut of
2500 s: what is left is mostly the loop bench's main runs (1908 s of ngspice at tt alone), phase_sel's step
runs, the PFD decks (165 to 230 s of CPU for the nine offsets at tt; in the model bench six times a CI, in the
loop bench and the budget three times each), the flow's pin access (run twice by the stock
flow, about 445 s of CPU each time) and the pump bench's 270 runs (most of each the kit's expansion), none of
which simulate more than their measurement reads.

Not kept: the model bench's PFD offsets in one deck instead of three (about 10 % of its PFD CPU, 18 s at tt) moved
bw_mhz, bw_linear_mhz, bw_diff_pct and peaking_db by one or two units of their last printed digit (each deck
corrects the reference path by its own first run, so the table's points move by up to 0.25 ps along the same
curve) and lengthened the bench's wall time; KLU in the VCO decks took 36 % more CPU than Sparse on a four-point
deck (29.3 against 21.5 s, one run each, one after the other).

## The cuts as measured

The three cuts of CPU time made after the clean-clone CI of commit e8b5982, all in the tree of the clean-clone CI of
commit dbc3804 (28580 s of CPU, user 28131 s and system 449 s, 3964 s of wall time, as CI's last line printed them; 9.6 % below the goal),
which move no printed figure, each measured at tt on the shared machine with the code before and after, one run after the
other (`/usr/bin/time -v signoff sim -j 1 signoff/ustapll.toml BENCH --corner tt`, user + system; the machine's load
moved the CPU of unchanged decks by 10 to 70 % between such runs, so the counts of time points and the simulated
times are the cuts' own measure):
- every VCO point of the vco, model, loop and budget benches halts once it holds the edges that its measurement
  reads (python/ustapll/curves.py, failure note "A VCO point halted and resumed by time gave other figures"): the vco
  bench 318 s before and 267 s after, 18.6 % fewer time points, its 69 figures at each temperature the same in
  every digit; the budget's VCO decks 17909 and 14912 time points (90 and 58 s of ngspice), every figure the same;
  the model bench's VCO decks 159133 and 125213 time points (21.3 % fewer), its parameter file, its model runs'
  records and its 48 printed figures the same (its CPU, 837 s before, was not comparable after: the machine's load
  had grown, and its unchanged PFD, delay and pump decks took 37 to 69 % more CPU than in the run before);
- phase_sel's step deck stops 4 cycles after the last lead edge that its measurement reads (`signoff sim
  signoff/phase_sel.toml step --corner tt`: 276.6 ns of simulated time a temperature before, 261.4 ns after; 931
  and 658 s of ngspice at both temperatures, every measure line the same);
- the real-number model's C++ at -O2 in the model bench and at -O1 elsewhere, the logic bench's at -O1, for
  Verilator's default -Os (python/ustapll/rnm.py: the same records byte for byte; the logic bench 152 s before and
  125 s after, every figure the same).
The benches alone at tt the same day, before these cuts: the loop bench 2398 s of CPU (its
main run 1908 s of ngspice), the model bench 837 s (MEASURE_JOBS set to 2 for the count), the jitter budget 576 s,
the pump bench 307 s (90 runs, 278 s of them ngspice, about 2.3 s of each run the kit's subcircuit and parameter
expansion), the logic bench 152 s, `make test` 288 s.

