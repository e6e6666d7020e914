# Loop bench at the speed bins: the reset periods ate the start error, and the hold cut the modulator's pattern

**What failed.** Moving the transistor loop bench from N + alpha = 9.3 at every corner to each corner's hardest bin
(ss at 10 + 2/3, ff at 8), the start that the bench had planned for 9.3 no longer gave the loop the step that its
header and its model comparison expect. Found by design arithmetic before the first run at the new bins, not by a
failed run:
1. The reference's first edge came +1.25 ns before the first channel edge at every corner. The logic's two reset
   periods run at its reset ratio floor(K / 4) before the modulator's first value is used, and the modulator's
   first two updates give no share of f/MOD (its output is z^-2 f/MOD plus shaped noise): at 9.3 (ratio 9) the
   periods are 0.3 VCO cycles short each and the modulator's start 0.1 cycle, together 0.753 ns, leaving about
   0.5 ns; at 10 + 2/3 (ratio 10) the periods are 2/3 of a cycle short each and the modulator's start 1/3 cycle,
   1.5625 ns at 1066.67 MHz, leaving -0.31 ns: a step of the other sign from the other corners'; at 8 (ratio 8)
   nothing, and the loop would see the whole 1.25 ns. Before the modulator's share was counted, a first run at ss
   planned 1.855 ns for 0.605 ns left, and its pre-run placed the channels at -1562.4 ps, not -1250 ps: the loop
   would have seen 292 ps (`signoff sim signoff/ustapll.toml loop --corner ss`, stopped at its main run).
2. The model's step scenario started its divider's first period at ratio 9 whatever the logic's reset words
   (model/tb_rnm.sv), and pll_rnm passed no K, f or MOD reset value to the logic.
3. The lock criterion's 40-cycle hold (two halves of 20) holds whole periods of the modulator's pattern at 9.3
   (5 cycles) and at 8 (1), but not at 10 + 2/3, whose MASH 1-1-1 output repeats every 9 cycles: the halves'
   means then differ by a share of the pattern (its channels' mean error swings by about +-156 ps over a period,
   up to about 15 ps between the halves, against the criterion's 30 ps; design arithmetic), and the spur fit's
   floor frequencies (odd multiples of the window's 2.5 MHz) would hold the pattern's lines at multiples of
   11.1 MHz.

**Fix.** python/ustapll/startpoint.py and benches/loop/loop.py:
- each bin's first-edge start error is planned so that the same error is left after the reset periods and the
  modulator's start (start_shift, planned_start_error: 0.497 ns left, 1.25 / 2.060 / 0.497 ns planned at 9.3 /
  10 + 2/3 / 8), and the verdict's least start error at the first edge follows the planned one (min_start_error:
  0.25 ns less, 1 ns at 9.3 as before); the reference's least low time before its first rising edge is 0.6 ns, not
  1.0 ns (startpoint.MIN_LOW), so that the 2.06 ns fit before the slow corner's first channel edge at 4.52 ns;
- the hold is the smallest multiple of twice the modulator's period of at least 40 cycles (hold_cycles: 54 at
  10 + 2/3), so each half holds whole periods and the window an even number of them;
- the model's step scenario starts its divider at the logic's reset ratio, and tb_rnm and pll_rnm pass KRst,
  FracRst and ModRst to the logic (the loop bench builds the step model with the bin's words).
The printed start_error_after_reset_periods_ps says what the loop sees at each run.
