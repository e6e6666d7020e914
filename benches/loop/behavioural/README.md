# Behavioural views of the loop's blocks

The loop was first closed on these views, with the blocks' own ports, and then each block was swapped for its
transistors one at a time (`USTAPLL_BEHAVIOURAL=vco,pfd ... make loop CORNER=tt` keeps the named blocks behavioural;
the failures met on the way are in docs/failures/). The signoff bench and `make loop` use none of them: with the
variable unset, every block of the loop is transistors.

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
