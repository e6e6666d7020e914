* phase_sel bench: fixed div pattern and sel patterns through kit buffers
* Placeholders (upper-case names between at-signs) are filled in by run_div.py.
.include @HEADER@
.include @STDCELLS@
.include @ANALOG@/phase_sel.sp
.param tck=@TCK@
Vdd vdd 0 {vdd}
Vss vss 0 0
* VCO clock: pulse sources with 50 ps edges through 200 Ohm
Vck ckp 0 pulse(0 {vdd} 0 50p 50p {tck/2-50p} {tck})
Rck ckp ck 200
Vckb ckbp 0 pulse({vdd} 0 0 50p 50p {tck/2-50p} {tck})
Rckb ckbp ckb 200
* div pattern (as the divider makes it: 2 or 3 ck cycles high) through a kit buffer
Vdv dvp 0 pwl(@DIV@)
Rdv dvp dvi 1k
Xbd dvi vss vss vdd vdd div sky130_fd_sc_hd__buf_2
C_w_div div vss 5f
* sel bits through kit buffers, as in the loop
Vs0 s0p 0 pwl(@S0@)
Vs1 s1p 0 pwl(@S1@)
Vs2 s2p 0 pwl(@S2@)
Vs3 s3p 0 pwl(@S3@)
Rs0 s0p s0i 1k
Rs1 s1p s1i 1k
Rs2 s2p s2i 1k
Rs3 s3p s3i 1k
Xb0 s0i vss vss vdd vdd sel0 sky130_fd_sc_hd__buf_2
Xb1 s1i vss vss vdd vdd sel1 sky130_fd_sc_hd__buf_2
Xb2 s2i vss vss vdd vdd sel2 sky130_fd_sc_hd__buf_2
Xb3 s3i vss vss vdd vdd sel3 sky130_fd_sc_hd__buf_2
C_w_sel0 sel0 vss 5f
C_w_sel1 sel1 vss 5f
C_w_sel2 sel2 vss 5f
C_w_sel3 sel3 vss 5f
Xp vdd vss ck ckb div sel0 sel1 sel2 sel3 lead ch0 ch1 ch2 ch3 phase_sel
* loads: lead -> kit buf_1 (the logic's clock input) + 10 fF wire;
* each ch_i -> one PFD input (5 fF) + 5 fF wire
C_w_lead lead vss 10f
Xbl lead vss vss vdd vdd lead_buf sky130_fd_sc_hd__buf_1
Cpfd0 ch0 vss 5f
Cpfd1 ch1 vss 5f
Cpfd2 ch2 vss 5f
Cpfd3 ch3 vss 5f
C_w_ch0 ch0 vss 5f
C_w_ch1 ch1 vss 5f
C_w_ch2 ch2 vss 5f
C_w_ch3 ch3 vss 5f
.option method=trap
.tran @TSTEP@ @TSTOP@ 0 @TSTEP@
.control
set num_threads=1
run
wrdata @OUT@ v(ck) v(div) v(lead) v(ch0) v(ch1) v(ch2) v(ch3) v(sel0) v(sel1) v(sel2) v(sel3) v(ckb) i(vck) i(vckb)
.endc
.end
