* vco bypass-step bench: bias + vco + clk_buf at one corner, a lock-like point (band, kvco, cptrim 8, vctrl held
* through the vco bench's 5 kOhm / 2 pF), the V2I filter's bypass opened (fbyp 1 -> 0) after the ring settled
.include @HDR@
.include @CELLS@
.include @BIAS@
.include @V2I@
.include @RING@
.include @VCO@
.include @BUF@
.option method=trap
* supplies: core (bias + vco), clk_buf, logic (code buffers)
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vddl vddl 0 {vdd}
* static codes and fbyp (a PWL step): sources through 1 kOhm into kit buf_2 cells
@CODES@
* Vctrl: source through the filter's R3 estimate (5 kOhm) with a 2 pF bypass
vvc vcs 0 @VC@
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
.ic v(xvco.xring.a0)=0 v(xvco.xring.b0)={vdd} v(vctrl)=@VC@
.tran @TMAX@ @TSTOP@ 0 @TMAX@
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata @WAVE@ v(ck) v(ib_v2i) v(xvco.xv2i.gb) v(xvco.vring) v(fbyp)
echo "RESULT done"
.endc
.end
