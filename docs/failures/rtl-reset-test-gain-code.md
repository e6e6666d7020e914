# rtl: Icarus reset test expected the old gain-code reset value

**What failed.** `make test-rtl-icarus` failed check (a): it expected kvco = 1 after reset, while the
logic's reset gain code is 2 (the code the VCO's curves and the loop bench use); and `make test`
ran neither the Icarus test nor the lint target.

**Cause.** The test's expectation was not updated when the reset gain code changed; mk/rtl.mk's
test-logic target listed only the Verilator known-answer bench.

**Fix.** The test now expects the documented reset values of two instances (the product default and the
loop bench's manual start), checks every one of the 27 output bits of each for X or Z over reset,
calibration, writes and restarts, and prints reset_unknown_outputs; test-logic runs lint-rtl, test-rtl
and test-rtl-icarus.
