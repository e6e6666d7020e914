# rtl: divider ratio truncated to four bits

**What failed.** At N + alpha = 15.375 (K = 61, f/MOD = 0.5, step 1/4) the DWA's ratio output
floor(y/4) + N_3 reaches 16, which the 4-bit output wrapped to 0: 149 of 399 updates gave the divider
ratio 0 (Verilator, test (j) of tests/rtl/tb_ustapll_logic.sv, before the fix).

**Cause.** rtl/ustapll_dwa.sv kept the low four bits of the 8-bit ratio; the range was only documented.

**Fix.** The ratio (and the restart value floor(K/Q)) is saturated to the divider's 4..15, and a sticky
flag, the output ratio_sat, records that a ratio was saturated (cleared by ctrl bit 4, a restart or
reset). Test (j): at 15.375 every ratio is 4..15 and equals the saturated value, none is 0, 149 updates
are saturated and ratio_sat = 1; at 3.25 the ratio is held at 4.
