# model: run time grew with the square of the run's length

**What failed.** Scenario step took 1.2 s for 100 reference cycles, 4.9 s for 200 and 17.6 s for 300, with
the memory growing (11.5 to 21.8 MB).

**Cause.** The oscillator waited for its next step with `fork #dt; @(codes) join_any; disable fork;`.
Under Verilator 5.046 the waiting branches were not freed, so every step left one more process waiting on
the codes.

**Fix.** One plain wait per step (`#dt`), the codes read again at each step (at most 100 ps later), and a
wait on the codes only while the ring is stopped. 300 cycles now take 0.18 s at a constant 7 MB.
