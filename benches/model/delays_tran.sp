* delays_tran: ck rising -> lead rising and ck rising -> channel rising of the divider (mmd) and phase_sel.
* Run by python/ustapll/measure.py in its run folder (measure_include.sp: corner, leaves, kit cells, levels;
* measure_params.sp: .csparam vd, the supply).
*
* ck and ckb: complementary 930 MHz pulse sources (50 ps edges) through 200 ohm into kit inverters (inv_12, whose
* 12 um pull-up is near the 14 um of the VCO output stage that drives ck in the loop), with the pll_core wire
* loads (ck 20 fF, ckb 15 fF); the pins rise on the sources' falling edges. The divider at
* ratio 9 (ratio pins from kit buffers); sel = 0, 1, 0, 1 (channels 0 and 2 take the lead phase, 1 and 3 the lag),
* so both kinds of channel edge are measured. Loads as in pll_core: div 5 fF; lead 10 fF and the logic's kit
* input buffer (buf_1); each channel 5 fF and its PFD slice (the reference input held low; the four slices with their
* shared reset, which never fires with the reference low).
* Waveforms from 15 ns on (the divider's start-up state is arbitrary) go to delays.txt for measure.py.
* Why the run is as long as it is: 15 ns (one and a half periods of the divider at ratio 9) for the divider's
* arbitrary start to leave, then 30 ns: 28 ck cycles and 3 lead periods, where measure.measure_delays needs at least
* 20 ck edges and 3 lead edges and checks that every period is 9 ck cycles and that the delays agree within 5 ps;
* 50 steps a ck cycle at most. Only the vectors written are saved (.save).

* ---------------------------------------------------------------- Include
.include measure_include.sp

* ---------------------------------------------------------------- Options
.option method=trap
.save v(ck) v(lead) v(ch0) v(ch1) v(ch2) v(ch3)

* ---------------------------------------------------------------- Parameters
.include measure_params.sp
.param tck={1/930e6}

* ---------------------------------------------------------------- Sources
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Vcks cks 0 PULSE({vdd} 0 0.3n 50p 50p {tck/2-50p} {tck})
Vckbs ckbs 0 PULSE(0 {vdd} 0.3n 50p 50p {tck/2-50p} {tck})
Rck cks cki 200
Rckb ckbs ckbi 200
Xick cki 0 0 vddb vddb ck sky130_fd_sc_hd__inv_12
Xickb ckbi 0 0 vddb vddb ckb sky130_fd_sc_hd__inv_12
C_w_ck ck 0 20f
C_w_ckb ckb 0 15f
Vhi lhi 0 {vdd}
Vlo llo 0 0
Xbhi lhi 0 0 vddb vddb hi sky130_fd_sc_hd__buf_2
Xblo llo 0 0 vddb vddb lo sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- DUT
* ratio 9 = 1001 (ratio0 .. ratio3)
Xmmd vdd 0 ck hi lo lo hi div mmd
C_w_div div 0 5f
Xsel vdd 0 ck ckb div lo hi lo hi lead ch0 ch1 ch2 ch3 phase_sel
C_w_lead lead 0 10f
Xlbuf lead 0 0 vddb vddb lead_logic sky130_fd_sc_hd__buf_1
C_w_ch0 ch0 0 5f
C_w_ch1 ch1 0 5f
C_w_ch2 ch2 0 5f
C_w_ch3 ch3 0 5f
Xp0 vdd 0 lo ch0 u0 ub0 d0 db0 rdy0 rn rst pfd
Xp1 vdd 0 lo ch1 u1 ub1 d1 db1 rdy1 rn rst pfd
Xp2 vdd 0 lo ch2 u2 ub2 d2 db2 rdy2 rn rst pfd
Xp3 vdd 0 lo ch3 u3 ub3 d3 db3 rdy3 rn rst pfd
Xpr vdd 0 rdy0 rdy1 rdy2 rdy3 rn rst pfd_reset

* ---------------------------------------------------------------- Measures
* (measure.py: edges of ck, lead and ch0..3 in delays.txt)

* ---------------------------------------------------------------- Control
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
* 50 steps a VCO cycle at most (1 / 930 MHz / 50 = 21.5 ps); saved from 15 ns on
tran 21.5p 45n 15n 21.5p
wrdata delays.txt v(ck) v(lead) v(ch0) v(ch1) v(ch2) v(ch3)
echo "ROW done"
.endc
.end
