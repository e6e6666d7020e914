* slice_dc: one cp_slice with a 10 uA bench sink on ib and out held by a source.
* Sweeps out 0.5..1.3 V with UP alone and with DN alone; prints I_up, I_dn, mismatch and output resistance.
* The run script puts the corner header on the first line (HEADER) and the supply value (VDDV).
.include HEADER
.include ../../analog/cp_slice.sp
.option method=trap
Vdd vdd 0 VDDV
Vss vss 0 0
Iib ib vss IBV
Vup up 0 VDDV
Vupb upb 0 0
Vdn dn 0 0
Vdnb dnb 0 VDDV
Vout out 0 0.9
X1 vdd vss ib up upb dn dnb out cp_slice
.control
set num_threads=1
op
let vib = v(ib)
let vnd = v(x1.nd)
let vdmp_up = v(x1.dmp)
let idd_up = -i(vdd)
print vib vnd vdmp_up idd_up
dc vout 0.5 1.3 0.01
let iup = i(vout)
meas dc iup_0p6 find iup at=0.6
meas dc iup_0p9 find iup at=0.9
meas dc iup_1p2 find iup at=1.2
meas dc iup_a find iup at=0.8
meas dc iup_b find iup at=1.0
alter vup dc = 0
alter vupb dc = VDDV
alter vdn dc = VDDV
alter vdnb dc = 0
dc vout 0.5 1.3 0.01
let idn = -i(vout)
meas dc idn_0p6 find idn at=0.6
meas dc idn_0p9 find idn at=0.9
meas dc idn_1p2 find idn at=1.2
meas dc idn_a find idn at=0.8
meas dc idn_b find idn at=1.0
* both dumped: the dump-node follower's tracking error
alter vdn dc = 0
alter vdnb dc = VDDV
dc vout 0.5 1.3 0.01
let dtrk = v(x1.dmp) - v(out)
meas dc dtrk_0p6 find dtrk at=0.6
meas dc dtrk_0p9 find dtrk at=0.9
meas dc dtrk_1p2 find dtrk at=1.2
.endc
.end
