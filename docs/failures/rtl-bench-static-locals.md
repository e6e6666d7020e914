# rtl: test-bench locals in an initial block were static

**What failed.** The first run of tests/rtl/tb_ustapll_logic.sv failed tests (a) and (b): the
range test printed K = 37 for a step-1 case and a constant y/Q - (N+alpha) of -9.3, and the
rebuilt-ratio queue of test (a) kept growing across configurations.

**Cause.** Variables declared with an initializer inside loops of an `initial` block are static
in SystemVerilog: the initializer runs once, not on every pass.

**Fix.** The test sequence is a `task automatic` called from the initial block, so every local is
automatic and re-initialized on each pass.
