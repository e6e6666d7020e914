* vco bypass bench, V2I part: bias + vco_v2i with vring held by a source at one corner; (1) operating points
* with fbyp 1 and 0 (the ring current and gb - ib_v2i), (2) the filter's small-signal corner (ac current into
* ib_v2i, v(gb)/v(ib_v2i), fbyp 0), (3) start-up: en rising through a kit buf_2 with fbyp 1
.include @HDR@
.include @CELLS@
.include @BIAS@
.include @V2I@
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
* en: DC level for the operating points, a step at @TEN@ s for the start-up (through 1 kOhm into buf_2)
vsen sen 0 dc {vdd} pwl(0 0 @TEN@ 0 @TENR@ {vdd})
rsen sen aen 1k
xben aen 0 0 vddl vddl en sky130_fd_sc_hd__buf_2
@CODES@
vp0 cp0 0 1.0
vp1 cp1 0 1.0
vp2 cp2 0 1.0
vp3 cp3 0 1.0
xb vdd 0 en cptrim0 cptrim1 cptrim2 cptrim3 ib_v2i cp0 cp1 cp2 cp3 bias
iac 0 ib_v2i dc 0 ac 1n
vvc vctrl 0 @VC@
vr vring 0 @VRING@
xv vdd 0 vctrl ib_v2i kvco0 kvco1 band0 band1 band2 band3 fbyp vring vco_v2i
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
alter vs_fbyp dc=0
op
echo "RESULT op0"
let ir = i(vr)
let gboff = v(xv.gb) - v(ib_v2i)
print ir gboff
ac dec 20 10 10meg
let h = vm(xv.gb)/vm(ib_v2i)
wrdata @ACWAVE@ h
alter vs_fbyp dc=@VDD@
op
echo "RESULT op1"
let ir = i(vr)
let gboff = v(xv.gb) - v(ib_v2i)
print ir gboff
tran @TMAX@ @TSTOP@ 0 @TMAX@
wrdata @WAVE@ i(vr) v(xv.gb) v(ib_v2i)
echo "RESULT done"
.endc
.end
