* Behavioural view of vco (development only): XSPICE d_osc controlled by vctrl and the band code.
.subckt vco vdd vss vctrl ib_v2i kvco0 kvco1 band0 band1 band2 band3 ck ckb
* effective control voltage: vctrl plus 25 MHz / (300 MHz/V) for each band step
bx x vss V = v(vctrl) + (25/300) * ((v(band0) > 0.9 ? 1 : 0) + 2 * (v(band1) > 0.9 ? 1 : 0) + 4 * (v(band2) > 0.9 ? 1 : 0) + 8 * (v(band3) > 0.9 ? 1 : 0))
aosc x ckd osc
.model osc d_osc(cntl_array=[-1 4] freq_array=[0.22e9 1.72e9] duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
ainv ckd ckbd inv
.model inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
adac [ckd ckbd] [cki ckbi] dac
.model dac dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=40e-12 t_fall=40e-12)
r1 cki ck 100
r2 ckbi ckb 100
.ends vco
