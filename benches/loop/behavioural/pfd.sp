* Behavioural view of pfd (development only): two XSPICE flip-flops, reset through a 200 ps delay.
.subckt pfd vdd vss ref fb up upb dn dnb
ain [ref fb] [refd fbd] adc
.model adc adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1e-12 fall_delay=1e-12)
aone one pu
.model pu d_pullup(load=0)
afu one refd null rst upd upbd ff
afd one fbd null rst dnd dnbd ff
.model ff d_dff(clk_delay=30e-12 set_delay=30e-12 reset_delay=30e-12)
aand [upd dnd] rst and
.model and d_and(rise_delay=200e-12 fall_delay=30e-12)
adac [upd upbd dnd dnbd] [up upb dn dnb] dac
.model dac dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=30e-12 t_fall=30e-12)
.ends pfd
