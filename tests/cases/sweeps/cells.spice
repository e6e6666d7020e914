* a stand-in netlist for the sweeps driver tests: every cell of the model bench, empty
.subckt bias a b
.ends bias
.subckt vco_v2i a b
.ends vco_v2i
.subckt vco_ring a b
.ends vco_ring
.subckt clk_buf a b
.ends clk_buf
.subckt div23 a b
.ends div23
.subckt phase_sel a b
.ends phase_sel
.subckt pfd a b
.ends pfd
.subckt cp_slice a b
.ends cp_slice
.subckt lpf a b
.ends lpf
.subckt vctrl_preset a b
.ends vctrl_preset
