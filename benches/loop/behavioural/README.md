# Behavioural views of the loop's blocks

The loop was first closed on behavioural views of its blocks, with the blocks' own ports, and then each block was
swapped for its transistors one at a time (the failures met on the way are in docs/failures/). The views (.sp files)
and the variable that selected them were removed once every block of the loop was transistors: the loop bench has no
way to select a behavioural block. The tables below are the record of the views and of the swaps made with them.

| view | stands for | how |
|---|---|---|
| bias.sp | bias | no currents; the behavioural pump sets its own |
| vco.sp | vco (vco_v2i + vco_ring) | XSPICE d_osc, f = 700 MHz + 25 MHz x band + Kvco (vctrl - 0.6 V), Kvco 300 MHz/V |
| clk_buf.sp | clk_buf | B-source inverter with 100 Ohm output resistance |
| (none) | mmd and phase_sel | no behavioural view: a second d_cosim instance beside the logic's crashes ngspice (docs/failures/loop-second-cosim-instance.md); the loop uses their transistors from the start |
| pfd.sp | pfd | XSPICE flip-flops with a 200 ps reset delay |
| cp_slice.sp | cp_slice | B-source current, 10 uA a slice, steered by up and dn |
| lpf.sp | lpf | ideal R and C of the same values as the transistor view's |
| vctrl_preset.sp | vctrl_preset | B-source conductance of 1 mS to the tap (5/12, 6/12 or 7/12 of vdd) of the preset line that is high |

## Record of the swaps (tt, schematic)

Each stage kept the listed blocks behavioural and ran `benches/loop/loop.py` directly, with `$SIGNOFF_HEADER` the
tt header that signoff writes, `$SIGNOFF_NETLIST` the ten leaf files concatenated, its own `$SIGNOFF_DIR`, and
`USTAPLL_BEHAVIOURAL` set; up to eight stages ran at once, one ngspice thread each.

First pass (bench of that time: the start error's sign chosen against the start's frequency error, 60 settling
cycles): every stage ran to its end with the loop pulling the right way, and none met the lock criterion.

| stage | behavioural | start error (ps) | mean error over the hold (ps) | VCO (MHz) |
|---|---|---|---|---|
| S0 | all seven | +1540 | -882 | 929.04 |
| S1 | all but bias | +1540 | -883 | 929.03 |
| S2 | all but bias, lpf | +1541 | -884 | 929.04 |
| S3 | vco, clk_buf, pfd, cp_slice | +1576 | -897 | 929.02 |
| S4 | vco, clk_buf, pfd | +1576 | -918 | 928.98 |
| S5 | vco, clk_buf | +1575 | -861 | 929.00 |
| S6 | vco | +1575 | -861 | 929.00 |

Every stage printed `locked = 0`. The cause of the slow
settling, and its fix in the bench, are in docs/failures/loop-settling-through-the-zero.md. During this pass the
stages also shared one edited netlist (docs/failures/loop-shared-transistor-netlist.md), so their figures are not
a clean record of each set of blocks.

Second pass (the bench as it stands, settling count from the linear loop): S0 (all behavioural), S2 (lpf, bias and
preset as transistors: all but vco, clk_buf, pfd, cp_slice, vctrl_preset), S4 (vco, clk_buf, pfd behavioural) and
S6 (vco behavioural).

| stage | start error, PFDs (ps) | settling cycles | locked | mean error over the hold (ps) | VCO (MHz) |
|---|---|---|---|---|---|
| S0 | +3417 | 67 | 0 | +383 | 930.39 |
| S2 | +3420 | 66 | 0 | +387 | 930.39 |
| S4 | +1284 | 63 | 0 | +344 | 930.34 |
| S6 | +1292 | 63 | 0 | +348 | 930.32 |

With the behavioural oscillator the loop follows the linear loop (budget/phase_step.py) for the first 100 ns and
then settles more slowly than it: after 0.8 us the mean error is still 350..390 ps and falling by about 20 ps in
50 ns, with the oscillator 0.3..0.4 MHz fast. The cause was not found; the behavioural views are development aids
only and none of them is in the loop that signoff runs. With every block as transistors the loop locks at tt (the
README's table).
