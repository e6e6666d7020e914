* Test input for benches/vco/ck_load.py's wiring_ff (written by hand for tests/test_vco_ck_load.py, not a real
* extraction): ck touches Cw1 (1.5 fF), Cw2 (2.5e-16 F), Cw4 (0.25f) and Cw5 (ck at the second end, 3e-15):
* 5.0 fF in all; ckb touches Cw3 (4 fF) alone.
.subckt phase_sel vdd vss ck ckb
X0 a ck vdd vdd sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
Cw1 ck a 1.5f
Cw2 b ck 2.5e-16
Cw3 ckb vss 4e-15
Cw4 ck vss 0.25f
Cw5 c ck 3e-15
.ends
