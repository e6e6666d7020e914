* mmd bench: ratio sequence driven through kit buffers, div loaded by phase_sel
* mmd_hold: mmd_ratio.sp with the frozen third cell's dynamic nodes (qb, mb) and its gated clock recorded.
* Placeholders (upper-case names between at-signs) are filled in by run_div.py (bench hold): corner header, kit cells,
* analog folder, ck period, stop time, ratio waveforms, output file.
.include @HEADER@
.include @STDCELLS@
.include @ANALOG@/div23.sp
.include @ANALOG@/mmd.sp
.include @ANALOG@/phase_sel.sp
.param tck=@TCK@
Vdd vdd 0 {vdd}
Vss vss 0 0
* VCO clock: pulse sources with 50 ps edges through 200 Ohm
* (separate sources for mmd and phase_sel so that each block's ck charge is
* measured on its own; both pins see the same edges)
Vck ckp 0 pulse(0 {vdd} 0 50p 50p {tck/2-50p} {tck})
Rck ckp ck 200
Vckm ckmp 0 pulse(0 {vdd} 0 50p 50p {tck/2-50p} {tck})
Rckm ckmp ckm 200
Vckb ckbp 0 pulse({vdd} 0 0 50p 50p {tck/2-50p} {tck})
Rckb ckbp ckb 200
* ratio bits: PWL (100 ps edges) through 1 kOhm into kit buf_2, as in the loop
Vr0 r0p 0 pwl(@R0@)
Vr1 r1p 0 pwl(@R1@)
Vr2 r2p 0 pwl(@R2@)
Vr3 r3p 0 pwl(@R3@)
Rr0 r0p r0i 1k
Rr1 r1p r1i 1k
Rr2 r2p r2i 1k
Rr3 r3p r3i 1k
Xb0 r0i vss vss vdd vdd ratio0 sky130_fd_sc_hd__buf_2
Xb1 r1i vss vss vdd vdd ratio1 sky130_fd_sc_hd__buf_2
Xb2 r2i vss vss vdd vdd ratio2 sky130_fd_sc_hd__buf_2
Xb3 r3i vss vss vdd vdd ratio3 sky130_fd_sc_hd__buf_2
C_w_ratio0 ratio0 vss 5f
C_w_ratio1 ratio1 vss 5f
C_w_ratio2 ratio2 vss 5f
C_w_ratio3 ratio3 vss 5f
Xm vdd vss ckm ratio0 ratio1 ratio2 ratio3 div mmd
C_w_div div vss 5f
* phase_sel as div's load (sel all 0 through kit buffers)
Xs0 vss vss vss vdd vdd sel0 sky130_fd_sc_hd__buf_2
Xs1 vss vss vss vdd vdd sel1 sky130_fd_sc_hd__buf_2
Xs2 vss vss vss vdd vdd sel2 sky130_fd_sc_hd__buf_2
Xs3 vss vss vss vdd vdd sel3 sky130_fd_sc_hd__buf_2
Xp vdd vss ck ckb div sel0 sel1 sel2 sel3 lead ch0 ch1 ch2 ch3 phase_sel
C_w_lead lead vss 10f
Xbl lead vss vss vdd vdd lead_buf sky130_fd_sc_hd__buf_1
Cch0 ch0 vss 10f
Cch1 ch1 vss 10f
Cch2 ch2 vss 10f
Cch3 ch3 vss 10f
.option method=trap
.tran @TSTEP@ @TSTOP@ 0 @TSTEP@
.control
set num_threads=1
run
wrdata @OUT@ v(ck) v(div) v(lead) v(ratio0) v(ratio1) v(ratio2) v(ratio3) v(xm.xc3.qb) v(xm.xc3.mb) v(xm.f3g) v(xm.f3)
.endc
.end
