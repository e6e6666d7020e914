# rtl: logic bench's register writes lost at start

**What failed.** In the first logic bench (benches/logic/tb_logic.sv) the case at N + alpha = 8
calibrated for 9.33: the write of K never landed.

**Cause.** The bench waited for `rst_n === 1` before its writes, but rst_n is 1 at time 0 (it falls at
2 ps): the wait ended at once, the writes began at the falling edge at 10 ns, and the K write fell on an
edge at which the logic's synchronised reset release still held its registers.

**Fix.** The bench waits for the rising edge of rst_n, then three falling edges of the reference.
