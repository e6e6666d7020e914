* Test input for benches/vco/ck_load.py's wiring_ff (hand-written, garbled on purpose): a capacitor on ck whose
* value is not a number must fail the reading.
.subckt phase_sel vdd vss ck ckb
Cw1 ck a 1.5f
Cw2 ck b lots
.ends
