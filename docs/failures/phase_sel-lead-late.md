# phase_sel: lead late after extraction, lag step error at ss

**What failed.** The step bench (`signoff run signoff/phase_sel.toml`, bench step, 1.25 GHz, extracted layout) gave
a lag step error of 32.9 ps at ss, -40 C and 21.2 ps at ss, 125 C against the 5 ps limit (tt 3.5 / 2.7 ps, ff
3.6 / 2.6 ps). The schematic, which has no wire loads since the block is drawn, gave 1.3 ps at tt.

**Cause.** In the drawn block lead carries about 24 fF of wire (its met3 trunk and the jogs to the four
multiplexers) and leadb about 6 fF. Lead rose through the lead flop's stage-3 nMOS stack (0.64 um) and one
inverter (1.26 / 2.52 um): 418 ps after ck at ss, -40 C, while lag, which rises through the lag flop's stage 2
(1.26 um stack) and its stage-3 pMOS, came 254 ps after ck. A channel that takes lead therefore had 380 ps, not
545 ps, for its stage-1 node to fall before it sampled; the node was still at 58 mV (29 mV for lag) and the
precharged stage-2 node drooped further during evaluation (to 1.40 V against 1.46 V), so the lead-selected edge
came 8 ps later than the lag-selected one (ratio 9, one transient of 45 ns at ss, -40 C, extracted netlist). The
bench's divider edge, 770 ps after ck through a kit flip-flop and two buffers, took more of the lead flop's setup
time than the mmd's 525 ps would.

**Fix.** The lead flop's stage-3 stack widened to 1.68 um and the lead inverter doubled (two parallel inverters of
1.26 / 2.52 um, one more slot in the layout's middle row): ck -> lead 232 ps at ss, -40 C, and the difference
1.9 ps in the same transient (the extracted netlist with the widths changed). The bench's divider edge now goes
through one kit buffer (buf_2) after the flip-flop, nearer the mmd's delay.
