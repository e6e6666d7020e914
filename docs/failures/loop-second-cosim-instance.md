# Loop: a second d_cosim instance crashes ngspice

**What failed.** The loop was to be closed first with behavioural views of every block. The views of mmd and
phase_sel were small Verilog models run in d_cosim beside the logic's own d_cosim instance. ngspice 45 ended with a
segmentation fault at the start of the transient, before any time step.

**Cause.** Isolated in a deck with nothing but bridges: two d_cosim instances in one run crash ngspice 45. This
happens with two different Verilator libraries, and with two instances of the same library. One instance runs well.

**Fix.** The logic keeps the only d_cosim instance. mmd and phase_sel have no behavioural view. The loop was
closed with behavioural views of the other blocks (bias, vco, clk_buf, pfd, cp_slice, lpf, vctrl_preset) and the
transistor mmd and phase_sel. Then those blocks were swapped for transistors one at a time
(benches/loop/behavioural/README.md).
