* bias pump-sink compliance: DC sweep of ib_cp0 (written from benches/bias/compliance.sp.tpl by run_bias.py)
* en = 1, cptrim = 8, the other pump pins at 1.0 V, ib_v2i at 0.7 V.
.include {HEADER}
.include {ROOT}/analog/bias.sp
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
vt0 cptrim0 0 0
vt1 cptrim1 0 0
vt2 cptrim2 0 0
vt3 cptrim3 0 {{vdd}}
xb vdd 0 en cptrim0 cptrim1 cptrim2 cptrim3 ib_v2i cp0 cp1 cp2 cp3 bias
vv ib_v2i 0 0.7
vp cp0 0 1.0
vp1 cp1 0 1.0
vp2 cp2 0 1.0
vp3 cp3 0 1.0
.control
dc vp 0.35 1.30 0.05
let isink = -i(vp)
print isink
.endc
.end
