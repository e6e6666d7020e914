# rtl: f and MOD written non-atomically

**What failed.** f and MOD each span two register addresses and went to the modulator byte by byte, so
the modulator ran with mixed words between writes, and a new MOD smaller than an accumulator left that
accumulator above MOD for about a thousand updates.

**Cause.** No shadow registers, and no clear of the accumulators when MOD changes.

**Fix.** rtl/ustapll_regs.sv stages f (0x1, 0x2) and MOD (0x3); the write of MOD's high nibble (0x4)
copies both into the modulator at one edge (MOD = 0 taken as 1, f >= MOD as MOD - 1) and clears the
modulator's accumulators at that same edge. A first version cleared them one edge later, and test (k)
of tests/rtl/tb_ustapll_logic.sv saw one edge with an accumulator above the new MOD; with the clear at
the commit edge it sees none, and no mixed (f, MOD) pair.
