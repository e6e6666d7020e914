* Behavioural view of clk_buf (development only).
.subckt clk_buf vdd vss in out
bo o vss V = v(vdd) * (v(in) > 0.9 ? 0 : 1)
ro o out 100
.ends clk_buf
