# model: the cold start ran at the reset registers' N + alpha

**What failed.** Scenario cold at N + alpha = 9 + 1/3 (K 37, f 1, MOD 3) locked at 9.4655 times the
reference, and the runs at other register values all locked at 9.3.

**Cause.** The logic ignores register writes at the first two falling reference edges after the reset
release (its synchronised release, rtl/ustapll_regs.sv); the bench's first writes fell there, so K was
lost and the rest combined with the reset values.

**Fix.** The bench starts its writes at the fourth reference cycle after the release
(model/tb_rnm.sv). The three speed bins then locked at 8.0000, 9.3333 and 10.6667 times the reference.
