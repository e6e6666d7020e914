* vco bench: bias + vco + clk_buf at one corner, one band, Vctrl points
.include @HDR@
.include @CELLS@
.include @BIAS@
.include @V2I@
.include @RING@
.include @VCO@
.include @BUF@
.option method=trap
.param vc=0.9
* supplies: core (bias + vco), clk_buf, logic (code buffers)
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vddl vddl 0 {vdd}
* codes: DC sources through 1 kOhm into kit buf_2 cells
@CODES@
* Vctrl: source through the filter's R3 estimate (5 kOhm) with a 2 pF bypass
vvc vcs 0 {vc}
r3 vcs vctrl 5k
cvc vctrl 0 2p
xb vdd 0 en cptrim0 cptrim1 cptrim2 cptrim3 ib_v2i cp0 cp1 cp2 cp3 bias
* pump-slice stand-ins: diode-connected PMOS to vdd (bench only)
@PUMPS@
xvco vdd 0 vctrl ib_v2i kvco0 kvco1 band0 band1 band2 band3 fbyp ck ckb vco
* loads: the vco bench's (python/ustapll/curves.py CK_LOAD + CK_WIRE, CKB_LOAD + CKB_WIRE): ck 80 fF of clock pins with
* phase_sel's extracted wiring + 20 fF of wire, ckb 45 fF + 15 fF + clk_buf into 100 fF (benches/vco/ck_load.py, tt)
cck ck 0 100f
cckb ckb 0 60f
xbuf vddb 0 ckb clko clk_buf
cout clko 0 100f
.ic v(xvco.xring.a0)=0 v(xvco.xring.b0)={vdd} v(vctrl)={vc}
.tran @TMAX@ @TSTOP@ 0 @TMAX@
.control
foreach v @VCS@
alterparam vc=$v
reset
run
meas tran t1 when v(ck)=@VH@ rise=@N0@
meas tran t2 when v(ck)=@VH@ rise=@N1@
let f=@NC@/(t2-t1)
meas tran idd avg i(vdd) from=$&t1 to=$&t2
meas tran iddb avg i(vddb) from=$&t1 to=$&t2
meas tran vr avg v(xvco.vring) from=$&t1 to=$&t2
meas tran ckmin min v(ck) from=$&t1 to=$&t2
meas tran ckmax max v(ck) from=$&t1 to=$&t2
meas tran tr trig v(ck) val=@V10@ rise=@N0@ targ v(ck) val=@V90@ rise=@N0@
meas tran tf trig v(ck) val=@V90@ fall=@N0@ targ v(ck) val=@V10@ fall=@N0@
meas tran trb trig v(ckb) val=@V10@ rise=@N0@ targ v(ckb) val=@V90@ rise=@N0@
meas tran tfb trig v(ckb) val=@V90@ fall=@N0@ targ v(ckb) val=@V10@ fall=@N0@
meas tran tro trig v(clko) val=@V10@ rise=@N0@ targ v(clko) val=@V90@ rise=@N0@
@DROPS@
echo "RESULT vc=$v"
print f idd iddb vr ckmin ckmax tr tf trb tfb tro@DROPKEYS@
end
.endc
.end
