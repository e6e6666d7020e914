* pairing: the four PFD slices with their shared reset and the four pump slices of the vector PFD, wired as
* analog/pll_core.sp wires them, with the loop's edges and loads, started in a pairing where one slice is a reference
* edge apart from the other three; the net charge per reference cycle into cp held at 0.9 V (transistors, schematic).
* Run by benches/pump/pairing.py (the signoff bench `pairing`), one run a folder, which writes beside this deck:
*   pairing_include.sp  the corner's header ($SIGNOFF_HEADER: models, .temp, .param vdd), the leaf netlist
*                       ($SIGNOFF_NETLIST: bias, pfd, pfd_reset, cp_slice) and the kit's standard cells;
*   pairing_params.sp   .csparam tstop (the run's length, python/ustapll/pairing.py schedule);
*   pairing_src.sp      the five sources Vrs (the reference) and Vcs0..Vcs3 (the channels): pwl waveforms that start
*                       high (each pin low) and fall over 100 ps centred on each scheduled edge (the pin rises), as
*                       the loop's reference pwl (python/ustapll/startpoint.py reference_pwl; pairing.source_pwl).
*
* Topology (analog/pll_core.sp): the reference net ref drives the four PFD slices xp0..xp3; slice i takes channel
* ch<i> and drives pump slice xcp<i> through up/upb/dn/dnb<i>; each slice's rdyn<i> goes to the shared reset xpr
* (pfd_reset), whose rn and rst reset all four slices together; the four pump outputs sum on cp; the bias (en = 1,
* cptrim 8: cptrim0..3 = 0, 0, 0, 1, LSB first, analog/bias.sp) feeds the four pump slices on ib0..ib3.
* Sources and loads, and why:
* - Reference: Vrs through 50 ohm into a kit inv_2, the loop's reference path (benches/loop/loop.sp, as
*   benches/model/pfd_tran.sp), loaded as in the loop: the four slices' reference inputs, the ref wire (15 fF) and the
*   logic's kit input buffer (buf_1, its output open: in the loop it drives the co-simulation's bridge).
* - Channels: in the loop each channel edge is phase_sel's channel flop output inverter (n 0.84 / p 1.68 um,
*   analog/phase_sel.sp) into its 5 fF wire and one PFD input; here each channel has its own source Vcs<i> through
*   200 ohm into a kit inv_1 (n 0.65 / p 1.0 um), the same kind of edge, so that every channel can be scheduled on
*   its own (phase_sel's channels all follow one lead edge and cannot start a slice a period apart).
* - Wire loads of pll_core: ref 15 fF, ch0..3 5 fF each, up/upb/dn/dnb 3 fF each, rdyn0..3 2 fF each, rn and rst
*   6 fF each, cp 20 fF, the bias lines (ib0..3 and ib_v2i) 10 fF each; the V2I's reference input a
*   diode-connected PMOS (4/1 um, as pfd_tran.sp).
* - The code pins en and cptrim0..3 from kit buf_2 at the rails (the logic's buffers drive them in the loop).
* - Vcp holds cp at 0.9 V, a stand-in for the loop filter's 142 pF C1 (cp moves by 0.7 mV for 100 fC): i(vcp) is
*   the four slices' net current into cp (UP positive), and its integral over a reference period the net charge
*   per cycle (python/ustapll/pairing.py point).
* - The bench's inverters and buffers run from vddb, the IP's blocks from vdd (same voltage, apart for reading).
* Start: every PFD slice idle and the shared reset released (.ic as benches/model/pfd_tran.sp and
*   python/ustapll/startpoint.py state_ic: up and dn low, their complements high, both halves armed with the
*   reference and the channels starting low, q low, the gate node t high, each ready line rdyn<i> high; the reset's
*   NOR outputs xpr.a and xpr.b low, rn high, rst low); the pump and the bias from the operating point with every
*   switch dumped.
* Why the run is as long as it is: N_SKIP + N_COUNT = 4 reference edges (python/ustapll/pairing.py schedule): the
*   first shared reset puts the four slices in one pairing within the first two cycles (start 3-1 with the channels
*   late: every slice's UP from the first reference edge lasts until channel 3's first edge, in the second cycle,
*   and the second reference edge is lost), which are not counted; the last two are counted and must agree within
*   0.2 fC + 2 % (measure.settled_mean), the check that the pairing and the pump's dump node have settled; the
*   earliest edge 1 ns after the start (from the operating point), the run 1 ns past the last counted window: 37 to
*   52 ns a run (start 1-3 at -4.5 ns, whose extra channel edge comes 14.5 ns before the first reference edge, the
*   longest).
* Integration: trap, at most 10 ps a step (a pulse of the reset overlap lasts 0.26 to 0.44 ns), KLU (a transient only;
*   the start is defined by the .ic), and only the vectors that the script reads are saved.
* Figures (schematic; `USTAPLL_NGSPICE_STORE=off signoff sim signoff/ustapll.toml pairing --corner C`, the four PFD
*   slices with their shared reset; benches/pump/pairing.py's header has the whole runs): one run 10 to 21 s of
*   ngspice CPU at tt, 11 to 18 s at ss, 12 to 26 s at ff (4054 time points at tt, start 3-1, -2.5 ns requested:
*   pin offset -2538.9 ps, net charge +298.50 fC a cycle, every slice's UP minus DN +7.41 ns, reference edge k with
*   channel edge k + 1); restoring zeros at +4.3 / +4.5 ps (tt), -0.6 / -0.4 ps (ss), +2.2 / +2.3 ps (ff) for starts
*   3-1 / 1-3.

* ---------------------------------------------------------------- Include
.include pairing_include.sp

* ---------------------------------------------------------------- Options
.option method=trap klu
.save v(ref) v(ch0) v(ch1) v(ch2) v(ch3) i(vcp) v(up0) v(up1) v(up2) v(up3) v(dn0) v(dn1) v(dn2) v(dn3)

* ---------------------------------------------------------------- Parameters
* vdd comes from the corner header (.param vdd); tstop from pairing_params.sp
.include pairing_params.sp

* ---------------------------------------------------------------- Sources
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
* the reference and the channel sources (pairing_src.sp: Vrs rsrc 0 pwl(...), Vcs<i> cs<i> 0 pwl(...))
.include pairing_src.sp
Rrs rsrc rin 50
Xir rin 0 0 vddb vddb ref sky130_fd_sc_hd__inv_2
Xrbuf ref 0 0 vddb vddb ref_logic sky130_fd_sc_hd__buf_1
Rcs0 cs0 cin0 200
Rcs1 cs1 cin1 200
Rcs2 cs2 cin2 200
Rcs3 cs3 cin3 200
Xic0 cin0 0 0 vddb vddb ch0 sky130_fd_sc_hd__inv_1
Xic1 cin1 0 0 vddb vddb ch1 sky130_fd_sc_hd__inv_1
Xic2 cin2 0 0 vddb vddb ch2 sky130_fd_sc_hd__inv_1
Xic3 cin3 0 0 vddb vddb ch3 sky130_fd_sc_hd__inv_1
* levels for the code pins
Vhi lhi 0 {vdd}
Vlo llo 0 0
Xbhi lhi 0 0 vddb vddb hi sky130_fd_sc_hd__buf_2
Xblo llo 0 0 vddb vddb lo sky130_fd_sc_hd__buf_2
* the pump output held
Vcp cp 0 0.9

* ---------------------------------------------------------------- DUT
* the vector PFD: one slice a channel, all on ref (analog/pll_core.sp)
Xp0 vdd 0 ref ch0 up0 upb0 dn0 dnb0 rdyn0 rn rst pfd
Xp1 vdd 0 ref ch1 up1 upb1 dn1 dnb1 rdyn1 rn rst pfd
Xp2 vdd 0 ref ch2 up2 upb2 dn2 dnb2 rdyn2 rn rst pfd
Xp3 vdd 0 ref ch3 up3 upb3 dn3 dnb3 rdyn3 rn rst pfd
* the shared reset of the four slices (rn low once all four have fired)
Xpr vdd 0 rdyn0 rdyn1 rdyn2 rdyn3 rn rst pfd_reset
* the bias at cptrim 8 (en cptrim0..3 = 1 0 0 0 1) and the four pump slices on cp
Xbias vdd 0 hi lo lo lo hi ib_v2i ib0 ib1 ib2 ib3 bias
Xv2id ib_v2i ib_v2i vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcp0 vdd 0 ib0 up0 upb0 dn0 dnb0 cp cp_slice
Xcp1 vdd 0 ib1 up1 upb1 dn1 dnb1 cp cp_slice
Xcp2 vdd 0 ib2 up2 upb2 dn2 dnb2 cp cp_slice
Xcp3 vdd 0 ib3 up3 upb3 dn3 dnb3 cp cp_slice
* wire loads of pll_core
C_w_ref ref 0 15f
C_w_ch0 ch0 0 5f
C_w_ch1 ch1 0 5f
C_w_ch2 ch2 0 5f
C_w_ch3 ch3 0 5f
C_w_up0 up0 0 3f
C_w_upb0 upb0 0 3f
C_w_dn0 dn0 0 3f
C_w_dnb0 dnb0 0 3f
C_w_up1 up1 0 3f
C_w_upb1 upb1 0 3f
C_w_dn1 dn1 0 3f
C_w_dnb1 dnb1 0 3f
C_w_up2 up2 0 3f
C_w_upb2 upb2 0 3f
C_w_dn2 dn2 0 3f
C_w_dnb2 dnb2 0 3f
C_w_up3 up3 0 3f
C_w_upb3 upb3 0 3f
C_w_dn3 dn3 0 3f
C_w_dnb3 dnb3 0 3f
C_w_rdyn0 rdyn0 0 2f
C_w_rdyn1 rdyn1 0 2f
C_w_rdyn2 rdyn2 0 2f
C_w_rdyn3 rdyn3 0 2f
C_w_rn rn 0 6f
C_w_rst rst 0 6f
C_w_cp cp 0 20f
C_w_ibv ib_v2i 0 10f
C_w_ib0 ib0 0 10f
C_w_ib1 ib1 0 10f
C_w_ib2 ib2 0 10f
C_w_ib3 ib3 0 10f
* every PFD slice idle, their shared reset released
.ic v(up0)=0 v(dn0)=0 v(upb0)={vdd} v(dnb0)={vdd}
+ v(xp0.xu)={vdd} v(xp0.yu)={vdd} v(xp0.qu)=0 v(xp0.tu)={vdd} v(xp0.xd)={vdd} v(xp0.yd)={vdd} v(xp0.qd)=0
+ v(xp0.td)={vdd} v(rdyn0)={vdd}
+ v(up1)=0 v(dn1)=0 v(upb1)={vdd} v(dnb1)={vdd}
+ v(xp1.xu)={vdd} v(xp1.yu)={vdd} v(xp1.qu)=0 v(xp1.tu)={vdd} v(xp1.xd)={vdd} v(xp1.yd)={vdd} v(xp1.qd)=0
+ v(xp1.td)={vdd} v(rdyn1)={vdd}
+ v(up2)=0 v(dn2)=0 v(upb2)={vdd} v(dnb2)={vdd}
+ v(xp2.xu)={vdd} v(xp2.yu)={vdd} v(xp2.qu)=0 v(xp2.tu)={vdd} v(xp2.xd)={vdd} v(xp2.yd)={vdd} v(xp2.qd)=0
+ v(xp2.td)={vdd} v(rdyn2)={vdd}
+ v(up3)=0 v(dn3)=0 v(upb3)={vdd} v(dnb3)={vdd}
+ v(xp3.xu)={vdd} v(xp3.yu)={vdd} v(xp3.qu)=0 v(xp3.tu)={vdd} v(xp3.xd)={vdd} v(xp3.yd)={vdd} v(xp3.qd)=0
+ v(xp3.td)={vdd} v(rdyn3)={vdd}
+ v(xpr.a)=0 v(xpr.b)=0 v(rn)={vdd} v(rst)=0

* ---------------------------------------------------------------- Measures
* (in python/ustapll/pairing.py point, from pairing_wave.txt: the pin offset, the net charge per cycle, each
* slice's UP minus DN time)

* ---------------------------------------------------------------- Control
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 10p $&tstop 0 10p
wrdata pairing_wave.txt v(ref) v(ch0) v(ch1) v(ch2) v(ch3) i(vcp) v(up0) v(up1) v(up2) v(up3) v(dn0) v(dn1) v(dn2) v(dn3)
echo "ROW done"
.endc
.end
