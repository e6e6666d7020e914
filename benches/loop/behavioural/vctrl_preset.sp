* Behavioural view of vctrl_preset (development only): 1 mS to the tap of the one-hot code that is high
* (preset0, preset1, preset2: 5/12, 6/12, 7/12 of vdd), released when all are low.
.subckt vctrl_preset vdd vss preset0 preset1 preset2 cp
bi0 cp vss I = (v(preset0) > 0.5 * v(vdd) ? 1e-3 * (v(cp) - 5 / 12 * v(vdd)) : 0)
bi1 cp vss I = (v(preset1) > 0.5 * v(vdd) ? 1e-3 * (v(cp) - 6 / 12 * v(vdd)) : 0)
bi2 cp vss I = (v(preset2) > 0.5 * v(vdd) ? 1e-3 * (v(cp) - 7 / 12 * v(vdd)) : 0)
.ends vctrl_preset
