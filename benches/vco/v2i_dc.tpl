* vco_v2i DC bench: bias + vco_v2i, vring held by a source; one code, Vctrl and vring points
.include @HDR@
.include @BIAS@
.include @V2I@
vdd vdd 0 {vdd}
* en and cptrim 8 as in the vco bench; pump pins held at 1.0 V (slice diode); codes as DC levels
ven en 0 {vdd}
vc0 cptrim0 0 0
vc1 cptrim1 0 0
vc2 cptrim2 0 0
vc3 cptrim3 0 {vdd}
vp0 cp0 0 1.0
vp1 cp1 0 1.0
vp2 cp2 0 1.0
vp3 cp3 0 1.0
xb vdd 0 en cptrim0 cptrim1 cptrim2 cptrim3 ib_v2i cp0 cp1 cp2 cp3 bias
@CODES@
vvc vctrl 0 @VC@
vr vring 0 1.2
xv vdd 0 vctrl ib_v2i kvco0 kvco1 band0 band1 band2 band3 fbyp vring vco_v2i
.control
foreach v @VRS@
alter vr dc=$v
op
echo "RESULT vr=$v"
let ir=i(vr)
@LETS@
print ir @KEYS@
end
.endc
.end
