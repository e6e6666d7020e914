* pfd_slice_tran: ref and fb at 100 MHz through kit inverters into one pfd and one cp_slice.
* ref's kit inverter also drives three more pfd slices (as in the vector PFD), whose fb come from a second inverter
* with the same timing; the four slices share one reset (pfd_reset), so all four are alike; fb is one channel.
* The pump output is held at VOUTV by a source (stand-in for the loop filter's large C1); the
* charge into it is integrated over five cycles after three cycles of settling.
* OFFS is the requested offset (ref earlier than fb by OFFS seconds at the sources); FBPER is fb's
* period (10 ns for the phase sweep, other values for the frequency-detector check).
.include HEADER
.include STDCELLS
.include ../../analog/pfd.sp
.include ../../analog/pfd_reset.sp
.include ../../analog/cp_slice.sp
.option method=trap
Vdd vdd 0 VDDV
Vss vss 0 0
Iib ib vss 10u
* sources: 100 ohm source impedance, 80 ps edges; the inverters make the pins rise on the source's fall
Vrs rsrc 0 PULSE(VDDV 0 {3n-OFFS} 80p 80p 4.92n 10n)
Vfs fsrc 0 PULSE(VDDV 0 3n 80p 80p {FBPER/2-80p} FBPER)
Rrs rsrc rin 100
Rfs fsrc fin 100
Xir rin vss vss vdd vdd refi sky130_fd_sc_hd__inv_2
Xif fin vss vss vdd vdd fbi sky130_fd_sc_hd__inv_1
C_w_refi refi vss 10f
C_w_fbi fbi vss 3f
* current probes into the pins of the measured slice
Vmr refi refp 0
Vmf fbi fbp 0
X1 vdd vss refp fbp up upb dn dnb rdyn0 rn rst pfd
X2 vdd vss ib up upb dn dnb out cp_slice
Vout out 0 VOUTV
* three more pfd slices on ref (their fb from a second inverter, same timing)
Xif2 fin vss vss vdd vdd fbi2 sky130_fd_sc_hd__inv_1
XD1 vdd vss refi fbi2 u1 ub1 d1 db1 rdyn1 rn rst pfd
XD2 vdd vss refi fbi2 u2 ub2 d2 db2 rdyn2 rn rst pfd
XD3 vdd vss refi fbi2 u3 ub3 d3 db3 rdyn3 rn rst pfd
* the shared reset, with pll_core's wire loads on its lines
XR vdd vss rdyn0 rdyn1 rdyn2 rdyn3 rn rst pfd_reset
C_w_rdyn0 rdyn0 vss 2f
C_w_rdyn1 rdyn1 vss 2f
C_w_rdyn2 rdyn2 vss 2f
C_w_rdyn3 rdyn3 vss 2f
C_w_rn rn vss 6f
C_w_rst rst vss 6f
* start every pfd in its idle state (both outputs low): a tri-state PFD holding a fixed offset
* otherwise keeps whichever of the two equivalent states (offset or offset - one period) it
* powered up in
.ic v(x1.yu)=VDDV v(x1.yd)=VDDV v(xd1.yu)=VDDV v(xd1.yd)=VDDV v(xd2.yu)=VDDV v(xd2.yd)=VDDV v(xd3.yu)=VDDV v(xd3.yd)=VDDV
.control
set num_threads=1
tran 5p TSTOP 0 10p
let half = VDDV/2
meas tran t_ref trig v(refp) val=half rise=5 targ v(refp) val=half rise=5
meas tran tr5 when v(refp)=half rise=1 td=40n
meas tran tf5 when v(fbp)=half rise=1 td=40n
meas tran q_tot integ i(vout) from=QFROM to=TSTOP
meas tran q_vdd integ i(vdd) from=QFROM to=TSTOP
meas tran qin_ref integ i(vmr) from={tr5-0.3n} to={tr5+0.7n}
meas tran qin_fb integ i(vmf) from={tf5-0.3n} to={tf5+0.7n}
meas tran yu_f when v(x1.yu)=half fall=1 td=40n
meas tran qu_r when v(x1.qu)=half rise=1 td=40n
meas tran rn_f when v(rn)=half fall=1 td=40n
meas tran rst_r when v(rst)=half rise=1 td=40n
meas tran xu_f when v(x1.xu)=half fall=1 td=40n
meas tran yu_r when v(x1.yu)=half rise=1 td=40n
meas tran dmp_avg avg v(x2.dmp) from=QFROM to=TSTOP
meas tran dmp_min min v(x2.dmp) from=QFROM to=TSTOP
meas tran dmp_max max v(x2.dmp) from=QFROM to=TSTOP
meas tran pus_min min v(x2.pus) from=QFROM to=TSTOP
meas tran pus_max max v(x2.pus) from=QFROM to=TSTOP
meas tran nds_min min v(x2.nds) from=QFROM to=TSTOP
meas tran nds_max max v(x2.nds) from=QFROM to=TSTOP
meas tran up_r when v(up)=half rise=1 td=40n
meas tran up_f when v(up)=half fall=1 td=40n
meas tran dn_r when v(dn)=half rise=1 td=40n
meas tran dn_f when v(dn)=half fall=1 td=40n
meas tran upb_f when v(upb)=half fall=1 td=40n
meas tran dnb_f when v(dnb)=half fall=1 td=40n
.endc
.end
