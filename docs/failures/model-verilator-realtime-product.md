# model: the oscillator stopped after its first edge

**What failed.** The first step run of the model (scenario step, typed-in tt test parameters) gave one rising
edge of ck at 1.002 ns and none after it; the divider never started a period.

**Cause.** The model's time in seconds was written `$realtime * 1e-9`. Verilator 5.046 evaluates that
product as 0 inside the model's expressions (`$realtime / 1e9` and `$realtime` alone are right; a
four-line test showed it), so every elapsed time was 0 and the phase never advanced between steps.

**Fix.** The time is the macro `RNM_NOW_S` = `($realtime / 1e9)` (model/rnm_pkg.sv). A comment that began
with the simulator's name was also read as one of its pragmas; the comment was reworded.
