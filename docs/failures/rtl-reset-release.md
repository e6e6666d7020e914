# rtl: reset release not synchronised

**What failed.** Every register of the logic was reset asynchronously by rst_n and released by it
directly, in both the clk_ref and the clk_div domain; a release near a clock edge could leave part of a
domain one edge ahead of the rest.

**Cause.** No reset synchronizer.

**Fix.** rtl/ustapll_rst_sync.sv in each domain (two flops on clk_ref's falling edge, two on clk_div's
rising edge). rst_n still resets every register asynchronously; the synchronizer's output holds each
domain at its reset values synchronously until its second edge after rst_n rises, so when rst_n's own
release reaches a flop, its D input equals its Q. rst_n itself, not the synchronizer, is the
asynchronous reset because Verilator (and so ngspice's d_cosim) starts every flop at 0 and sees no edge
on a synchronizer output that is 0 from the start: only rst_n gives the reset values before the first
clock edge, which the loop bench needs. Consequence: update 1 of the modulator is the third falling edge
of clk_ref after rst_n rises, and writes at the first two are ignored. Tests (f) and (l) of
tests/rtl/tb_ustapll_logic.sv; the Icarus reset test (make test-rtl-icarus).
