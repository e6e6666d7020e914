# CI: the loop bench ran past lock, and the flow waited for the pump's runs

**What failed.** CI on a clean clone took 5851 s (97.5 minutes; commit e0fd1ec) and 6048 s (commit 850f920, the
landing run) against the 70 minutes that leave room for a slower design: ustapll's spec check 4280 s and its faults
check 1376 s, after about 4 minutes of set-up and tests.

**Cause.** Read from the records of the clean-clone CI of commit e0fd1ec:
1. The loop bench's main run had a length planned from the linear loop of the taps' Kvco, at least 60 cycles:
   73 / 93 / 60 reference cycles at tt / ss / ff (2457 / 2533 / 2484 s of ngspice). The transistors met the lock
   criterion (the last 40 cycles' mean within 150 ps, halves within 30 ps, the VCO within 0.1 %) first after 58 /
   62 / 49 cycles, read from the same run's waveforms: the plan missed the slow corner's settling by 31 cycles, 14
   minutes of ngspice.
2. signoff starts a spec check's runs in the order of the limits' rows, with `-j` slots. With 16, the vco, model,
   budget and loop benches' 15 runs held 15 of them, and the pump bench's 270 runs (30 samples, three voltages,
   three corners) went through the rest; the logic and flow benches come after the pump's row, so the flow started
   30 minutes in (12:31 for 12:01) and, at nice 10, ended the spec check 21 minutes after the loop bench (its
   detailed routing alone 17 minutes).
3. The faults check reruns the model bench at three corners for the filter's fault and the vco bench at six
   points for the V2I's: 21 and 23 minutes side by side. The model bench measured its decks two or three at a
   time (the PFD deck 4.3 minutes on one core at tt, the VCO's bands in two decks, then the VCO's other gain
   codes, which none of its runs uses) and ran its nine model runs one after another.

**Fix.**
- benches/loop/loop.py runs the main deck through ngspice's pipe mode and stops it at the first reference cycle,
  from the 52nd on (the reset periods, the hold and the comparison's 10-cycle mean), at which the lock criterion
  holds over the last 40 cycles, or at 110 (main_run, stop_here, lock_so_far). The criterion and the hold are
  the verdict's own; the figures at lock are then those of the first hold that meets it. A run in pipe mode with
  stops and resumes gives the batch run's waveform exactly (tests/test_loop_steer.py, on a small RC deck).
- .ci/run starts ustapll's sign-off with 48 slots, so that the pump's runs, the logic and the flow start within
  minutes; the flow runs at the loop bench's priority (signoff/ustapll.toml).
- The model bench measures only what the model reads and runs its decks and model runs side by side
  (benches/model/).
