* Behavioural view of vctrl_preset (development only): 1 mS to 0.5 vdd while preset1 is high.
.subckt vctrl_preset vdd vss preset0 preset1 preset2 cp
bi cp vss I = (v(preset1) > 0.9 ? 1e-3 * (v(cp) - 0.5 * v(vdd)) : 0)
.ends vctrl_preset
