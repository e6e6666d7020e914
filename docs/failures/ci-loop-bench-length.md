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
- .ci/run starts ustapll's sign-off with 24 slots, so that the pump's runs go nine at a time and the logic and the
  flow start within minutes; the flow runs at the loop bench's priority with four threads (signoff/ustapll.toml,
  flow/config.mk). phase_sel's sign-off starts before the tests, at nice 10, in a process group of its own but in
  CI's session: two clean-clone CIs that started it in a session of its own (setsid; commits 02a3d6b and 5fb79d9,
  with 48 and 24 slots, stopped after 27 and 9 minutes) showed why. The kernel's autogroup scheduling shares the
  CPU equally between sessions, so its six step runs took 78 % of a core each against 40 % for the loop bench's
  nice-0 runs, whose start then ran three to six times slower than in the CI of commit e0fd1ec (the band scan's
  decks 35 to 40 s against 6 s, the pre-run 12 minutes against 5).
- The model bench measures only what the model reads (not the VCO's other gain codes) and runs its decks four at
  a time (the VCO's bands in four decks, the PFD's offsets in three) and its nine model runs four at a time: 323 s
  against 514 s at tt (`signoff sim signoff/ustapll.toml model --corner tt`, development runs beside one other
  bench), with the same figures but one bandwidth's last digit (2.3007 to 2.3005 MHz at N + alpha = 8, from the
  PFD decks' own settling).

- The vco bench runs its bands in two decks side by side (benches/vco/vco_bench.py, DECKS): the clean-clone CI of
  commit 72b6fee ended with the V2I fault's vco runs, whose points outside their first guess run again. At tt
  (`signoff sim signoff/ustapll.toml vco --corner tt`, development run) it printed that CI's figures to the last
  digit at -40 and 125 C, in 170 s (beside two ngspice runs of that CI's faults check) against 338 s before (beside
  the model and budget benches).

**Runs since.** The clean-clone CI of commit 72b6fee (before the vco bench's split): green, 4411 s (73.5 minutes):
set-up and tests 256 s, ustapll's spec check 3017 s (its last bench the budget's, at 50 minutes; the loop bench
40.6 / 35.9 / 44.1 minutes at tt / ss / ff, its main runs 58 / 62 / 52 cycles, 2000 / 1778 / 2095 s of ngspice;
the flow started 16 minutes in and took 29.5), the faults check 1138 s (the V2I fault's vco runs its end);
phase_sel's sign-off, beside them, SIGNOFF PASS. And `signoff sim signoff/ustapll.toml loop --corner ss` (development run, the commit of this fix): the
main run stopped after 62 cycles (the criterion first held there: hold mean +64.85 ps, halves -28.07 ps, VCO
930.131 MHz), 1632 s of ngspice, the bench 1911 s against 2874 s in the CI of commit e0fd1ec (its run folder's first and last files); settling 38 /
39 cycles (transistors / model, 2.63 %), overshoot 0 and 0 (no relative figure, as before at ss), static phase
error 64.85 ps, spur -69.96 dBc, power 2.971 mW.
