* pfd_tran: the PFD and pump slices' charge per cycle against the offset of the channel edge from the reference
* edge, with the loop's edges and loads, at cp = 0.6, 0.9 and 1.2 V.
* Run by python/ustapll/measure.py in its run folder (measure_include.sp: corner, leaves, kit cells, levels;
* measure_params.sp: .csparam vd (the supply), cp0..cp2 (the pump outputs' held voltages), off0 (the first
* requested offset at the PFD pins, channel minus reference, s), dref0 (the reference's delay in the first run),
* tcal and tstop (the two runs' lengths); pfd_ref.sp: the reference source Vrs, a pwl written by measure.py
* (pfd_reference) with the delay td = {dref} that this deck sets).
*
* The edges and loads are the loop's (benches/loop/loop.sp, analog/pll_core.sp):
* - The channels come from phase_sel (drawn: its extracted netlist, C only), clocked by ck and ckb at 930 MHz from
*   complementary pulse sources (50 ps edges) through 200 ohm into kit inverters (inv_12), as in delays_tran.sp,
*   with the pll_core wire loads (ck 20 fF, ckb 15 fF). ck also clocks the divider's first div23 cell (dividing
*   by 2 here), which is what the divider presents to ck in the loop. phase_sel's div input is the divider's
*   output pulse at ratio 9 (high 3 ck cycles, rising about 0.45 ns after a ck rising edge, as mmd's div at tt):
*   a pulse source through 200 ohm into a kit inv_1, with the 5 fF div wire; div only has to meet the lead flop's
*   setup, and the channel edge comes from ck through the channel flop's stage 3 and output inverter (the
*   analog/phase_sel.sp header). lead carries its 10 fF and the logic's kit input buffer (buf_1). sel = 0, 0, 0, 0:
*   every channel takes the lead phase (one ck edge), so the four slices, which share one reset (pfd_reset: every
*   slice's outputs fall together once the reference and all four channels have come), see the same offset and the
*   reset follows the later of each slice's own two edges, as the model's table means it (model/pfd_rnm.sv); the
*   lag flop still runs on ck. Each channel has its 5 fF of wire and its PFD slice.
* - The reference: a pwl source with 100 ps linear edges (as the loop's, python/ustapll/startpoint.py
*   reference_pwl: it starts high, so the pin starts low) through 50 ohm into a kit inv_2, loaded as in the loop:
*   the four PFD slices' reference inputs, the ref wire (15 fF) and the logic's kit input buffer (buf_1, its
*   output open: in the loop it drives the co-simulation's bridge). Its rising edges follow the channels' period
*   (9 ck periods, 103.3 MHz) with the offset that measure.py asks for in each cycle.
* - Each PFD slice drives its pump slice through the pll_core wire loads (3 fF on up, upb, dn, dnb); slices 0..2
*   take their references from one bias block at cptrim 8 (bias lines 10 fF each; the V2I's and slice 3's
*   reference inputs a diode-connected PMOS each, as the slices present them). Pump slice j = 0, 1, 2 has its
*   output held at cp<j> by Vout<j>, so i(vout<j>) is its current into cp at that voltage. Slice 3's PFD drives
*   its outputs' wire loads only (its pump is not measured).
* Start: the phase selector and the PFDs from a defined state (.ic, as python/ustapll/startpoint.py state_ic gives
*   the loop's: lead, lag and the channels low; every PFD idle, both halves armed, the reference starting low).
* Runs: first, to tcal, with the reference at dref = dref0: the offset at the pins at the first edges (channel
*   1 minus the reference, the 0.9 V slice) less off0 is the error of the pwl's nominal edge times (the corner's
*   ck -> channel and reference path delays); then, to tstop, with dref = dref0 + that error, so that the
*   requested offsets hold at the pins. measure.py measures every cycle's offset again on each
*   slice's own pins. The second run's waveforms (the pins, up1, dn1, i(vout0..2)) go to pfd_sweep.txt.
*   measure.py may split the offsets over copies of this deck (measure() with jobs >= 4: three decks of three
*   consecutive offsets, pfd_decks), each in a run folder of its own with both runs; the three cp voltages stay
*   three slices of each run.
* Not as in the loop: the divider's other cells and its ratio register (div comes from the bench's inverter),
*   clk_buf on ckb (ckb drives only phase_sel's dummy load here), slice 3's pump, and the 100 MHz period (103.3 MHz
*   here; the pump's idle current into out, about 25 pA at tt, moves the charge by 0.01 aC for the difference).
* Integration: trap, at most 10 ps a step (at least 107 steps a ck cycle), KLU (a transient only; the start is
*   defined by the .ic below), and only the vectors that the control section reads and writes are saved (.save):
*   on the budget's deck of the first three offsets at tt (`signoff sim signoff/ustapll.toml budget --corner tt`'s
*   header and netlist, schematic, phase_sel extracted) Sparse with every vector saved took 90 s of ngspice CPU,
*   KLU 81 s, KLU with the .save 73 s, with the same reference error (0.141 ps) and each slice's charge over the run
*   the same to 1e-22 C (the .save's waveforms identical to KLU's in every digit).
* Why the run is as long as it is: each offset holds PFD_NCYC = 2 counted reference cycles (the two must agree,
*   measure.settled_mean: the check that the charge has settled) after one settling cycle at a deck's first offset
*   (PFD_SETTLE; each later offset follows the counted cycles of the one before), the first run only reaches the
*   first channel edge and 1 ns (the reference path's error at the pins), and the step bound is what the pulses
*   need (a pulse lasts the offset, up to 1.5 ns, plus the reset delay of analog/pfd_reset.sp). Time at tt before
*   KLU (one core each, schematic): every offset in one deck 259 s (the model bench, `signoff sim
*   signoff/ustapll.toml model --corner tt`, beside two other benches); three offsets a deck, three decks side by
*   side, 103 to 113 s each (by measure.pfd_deck with that run's header and netlist, beside two ngspice runs of the
*   loop bench).

* ---------------------------------------------------------------- Include
.include measure_include.sp

* ---------------------------------------------------------------- Options
.option method=trap klu
.save v(ref) v(ch0) v(ch1) v(ch2) v(up1) v(dn1) i(vout0) i(vout1) i(vout2)

* ---------------------------------------------------------------- Parameters
.include measure_params.sp
.param tck={1/930e6}
.param dref=0

* ---------------------------------------------------------------- Sources
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
* ck and ckb: the pins rise on the sources' falling edges
Vcks cks 0 PULSE({vdd} 0 0.3n 50p 50p {tck/2-50p} {tck})
Vckbs ckbs 0 PULSE(0 {vdd} 0.3n 50p 50p {tck/2-50p} {tck})
Rck cks cki 200
Rckb ckbs ckbi 200
Xick cki 0 0 vddb vddb ck sky130_fd_sc_hd__inv_12
Xickb ckbi 0 0 vddb vddb ckb sky130_fd_sc_hd__inv_12
C_w_ck ck 0 20f
C_w_ckb ckb 0 15f
* div: the pin rises on the source's falling edges, 0.75 ns + k 9 tck (about 0.45 ns after a ck rising edge)
Vds dsrc 0 PULSE({vdd} 0 0.75n 50p 50p {3*tck-50p} {9*tck})
Rds dsrc dsi 200
Xidv dsi 0 0 vddb vddb div sky130_fd_sc_hd__inv_1
C_w_div div 0 5f
* the reference (pfd_ref.sp: Vrs rsrc 0 pwl(...) td={dref})
.include pfd_ref.sp
Rrs rsrc rin 50
Xir rin 0 0 vddb vddb ref sky130_fd_sc_hd__inv_2
C_w_ref ref 0 15f
Xrbuf ref 0 0 vddb vddb ref_logic sky130_fd_sc_hd__buf_1
* levels for the code pins
Vhi lhi 0 {vdd}
Vlo llo 0 0
Xbhi lhi 0 0 vddb vddb hi sky130_fd_sc_hd__buf_2
Xblo llo 0 0 vddb vddb lo sky130_fd_sc_hd__buf_2
* the pump outputs held (set to cp0..cp2 in the control section, after each reset)
Vout0 out0 0 0.6
Vout1 out1 0 0.9
Vout2 out2 0 1.2

* ---------------------------------------------------------------- DUT
* the divider's first cell on ck (fin = ck, p = 0, modin = 0: divides by 2)
Xc1 vdd 0 ck lo lo f1 mo1 div23
C_w_f1 f1 0 2f
C_w_mo1 mo1 0 0.5f
* the phase selector (sel0..3 = 0, 0, 0, 0)
Xsel vdd 0 ck ckb div lo lo lo lo lead ch0 ch1 ch2 ch3 phase_sel
C_w_lead lead 0 10f
Xlbuf lead 0 0 vddb vddb lead_logic sky130_fd_sc_hd__buf_1
C_w_ch0 ch0 0 5f
C_w_ch1 ch1 0 5f
C_w_ch2 ch2 0 5f
C_w_ch3 ch3 0 5f
* four PFD slices on the reference, each on its channel, and their shared reset (pll_core's wire loads)
Xp0 vdd 0 ref ch0 up0 upb0 dn0 dnb0 rdyn0 rn rst pfd
Xp1 vdd 0 ref ch1 up1 upb1 dn1 dnb1 rdyn1 rn rst pfd
Xp2 vdd 0 ref ch2 up2 upb2 dn2 dnb2 rdyn2 rn rst pfd
Xp3 vdd 0 ref ch3 up3 upb3 dn3 dnb3 rdyn3 rn rst pfd
Xpr vdd 0 rdyn0 rdyn1 rdyn2 rdyn3 rn rst pfd_reset
C_w_rdyn0 rdyn0 0 2f
C_w_rdyn1 rdyn1 0 2f
C_w_rdyn2 rdyn2 0 2f
C_w_rdyn3 rdyn3 0 2f
C_w_rn rn 0 6f
C_w_rst rst 0 6f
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
* bias at cptrim 8 (en cptrim0..3 = 1 0 0 0 1) and pump slices 0..2
Xbias vdd 0 hi lo lo lo hi ib_v2i ib0 ib1 ib2 ib3 bias
Xv2id ib_v2i ib_v2i vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xib3d ib3 ib3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
C_w_ibv ib_v2i 0 10f
C_w_ib0 ib0 0 10f
C_w_ib1 ib1 0 10f
C_w_ib2 ib2 0 10f
C_w_ib3 ib3 0 10f
Xcp0 vdd 0 ib0 up0 upb0 dn0 dnb0 out0 cp_slice
Xcp1 vdd 0 ib1 up1 upb1 dn1 dnb1 out1 cp_slice
Xcp2 vdd 0 ib2 up2 upb2 dn2 dnb2 out2 cp_slice
* the defined start
.ic v(lead)=0 v(xsel.leadb)={vdd} v(xsel.lag)=0
+ v(ch0)=0 v(ch1)=0 v(ch2)=0 v(ch3)=0
+ v(xsel.chb0)={vdd} v(xsel.chb1)={vdd} v(xsel.chb2)={vdd} v(xsel.chb3)={vdd}
+ v(up0)=0 v(dn0)=0 v(upb0)={vdd} v(dnb0)={vdd} v(xp0.xu)={vdd} v(xp0.yu)={vdd} v(xp0.xd)={vdd} v(xp0.yd)={vdd}
+ v(up1)=0 v(dn1)=0 v(upb1)={vdd} v(dnb1)={vdd} v(xp1.xu)={vdd} v(xp1.yu)={vdd} v(xp1.xd)={vdd} v(xp1.yd)={vdd}
+ v(up2)=0 v(dn2)=0 v(upb2)={vdd} v(dnb2)={vdd} v(xp2.xu)={vdd} v(xp2.yu)={vdd} v(xp2.xd)={vdd} v(xp2.yd)={vdd}
+ v(up3)=0 v(dn3)=0 v(upb3)={vdd} v(dnb3)={vdd} v(xp3.xu)={vdd} v(xp3.yu)={vdd} v(xp3.xd)={vdd} v(xp3.yd)={vdd}
+ v(rdyn0)={vdd} v(rdyn1)={vdd} v(rdyn2)={vdd} v(rdyn3)={vdd} v(xpr.a)=0 v(xpr.b)=0 v(rn)={vdd} v(rst)=0

* ---------------------------------------------------------------- Measures
* (in the control section: the reference path's error from the first run; the second run's waveforms to
* pfd_sweep.txt, which measure.py reads)

* ---------------------------------------------------------------- Control
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
let half = vd / 2
echo "ROW cp $&cp0 $&cp1 $&cp2"
* first run: the offset at the pins at the first edges, with the reference at dref = dref0
alterparam dref = $&dref0
reset
alter vout0 dc = $&cp0
alter vout1 dc = $&cp1
alter vout2 dc = $&cp2
tran 10p $&tcal 0 10p
meas tran tr1 when v(ref)=half rise=1
meas tran tc1 when v(ch1)=half rise=1
let err = tc1 - tr1 - off0
let dnew = dref0 + err
echo "ROW skew $&err $&dnew"
* second run: the reference moved by the error
alterparam dref = $&dnew
reset
alter vout0 dc = $&cp0
alter vout1 dc = $&cp1
alter vout2 dc = $&cp2
tran 10p $&tstop 0 10p
wrdata pfd_sweep.txt v(ref) v(ch0) v(ch1) v(ch2) v(up1) v(dn1) i(vout0) i(vout1) i(vout2)
echo "ROW done"
.endc
.end
