* pfd_tran: one PFD slice and its pump slice against the offset of the channel edge from the reference edge.
* Run by benches/model/measure.py in its run folder (measure_include.sp: corner, leaves, kit cells, levels;
* measure_params.sp: .csparam vd (the supply), noff and off0..off<noff-1> (the requested offsets at the PFD pins,
* channel minus reference, s)).
*
* The reference and the channel come from pulse sources (80 ps edges) through 100 ohm into kit inverters, so the
* pins see the inverters' edges; the reference's inverter (inv_2) also drives the three other PFD slices and the
* pll_core reference wire (15 fF), the channel's (inv_1) the channel wire (5 fF). The pump slice takes its
* reference from the bias block at cptrim 8 (the bias's other pump lines load it with idle slices, as in the
* loop); its output is held at 0.9 V by Vout, so i(vout) is the current into cp. Every PFD starts idle (.ic).
* The reference pins rise near 3 ns + k * 10 ns. A first run at a requested offset of zero measures the skew
* that the two inverters add between the pins (the fourth reference rising edge); every later run puts
* the channel source at (offset - skew), so that the offsets hold at the pins. Each run writes its waveforms
* (pin voltages, up, dn, i(vout)) to pfd_<k>.txt for measure.py, which integrates the charge per cycle.

* ---------------------------------------------------------------- Include
.include measure_include.sp

* ---------------------------------------------------------------- Options
.option method=trap

* ---------------------------------------------------------------- Parameters
.include measure_params.sp
.param dch=0

* ---------------------------------------------------------------- Sources
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
* the inverters make the pins rise on the sources' falling edges (3 ns, and 3 ns + dch)
Vrs rsrc 0 PULSE({vdd} 0 3n 80p 80p 4.92n 10n)
Vfs fsrc 0 PULSE({vdd} 0 {3n + dch} 80p 80p 4.92n 10n)
Rrs rsrc rin 100
Rfs fsrc fin 100
Xir rin 0 0 vddb vddb refi sky130_fd_sc_hd__inv_2
Xif fin 0 0 vddb vddb fbi sky130_fd_sc_hd__inv_1
C_w_ref refi 0 15f
C_w_ch fbi 0 5f
Vhi lhi 0 {vdd}
Vlo llo 0 0
Xbhi lhi 0 0 vddb vddb hi sky130_fd_sc_hd__buf_2
Xblo llo 0 0 vddb vddb lo sky130_fd_sc_hd__buf_2
Vout out 0 0.9

* ---------------------------------------------------------------- DUT
Xbias vdd 0 hi lo lo lo hi ib_v2i ib0 ib1 ib2 ib3 bias
Xv2id ib_v2i ib_v2i vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpfd vdd 0 refi fbi up upb dn dnb pfd
Xcp vdd 0 ib0 up upb dn dnb out cp_slice
C_w_up up 0 3f
C_w_upb upb 0 3f
C_w_dn dn 0 3f
C_w_dnb dnb 0 3f
* the other three PFD slices on the reference (their channel input low: they stay idle after their first edge)
Xd1 vdd 0 refi lo u1 ub1 d1 db1 pfd
Xd2 vdd 0 refi lo u2 ub2 d2 db2 pfd
Xd3 vdd 0 refi lo u3 ub3 d3 db3 pfd
C_w_ib0 ib0 0 10f
C_w_ib1 ib1 0 10f
C_w_ib2 ib2 0 10f
C_w_ib3 ib3 0 10f
.ic v(xpfd.yu)={vdd} v(xpfd.yd)={vdd} v(xd1.yu)={vdd} v(xd1.yd)={vdd}
+ v(xd2.yu)={vdd} v(xd2.yd)={vdd} v(xd3.yu)={vdd} v(xd3.yd)={vdd}

* ---------------------------------------------------------------- Measures
* (in the control section: the skew from the first run; the waveforms of every run to pfd_<k>.txt)

* ---------------------------------------------------------------- Control
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
let half = vd / 2
* skew of the pins at a requested offset of zero
alterparam dch = 0
reset
tran 10p 29n
meas tran tr2 when v(refi)=half rise=2
meas tran tf2 when v(fbi)=half rise=2
let skew = tf2 - tr2
echo "ROW skew $&skew"
* loop state in shell variables (each tran opens a new plot; the .csparam vectors stay visible)
set sk = $&skew
let nn = noff
set nmax = $&nn
set kk = 0
while $kk < $nmax
  let want = off{$kk}
  let dly = want - $sk
  echo "ROW offset $kk $&want $&dly"
  alterparam dch = $&dly
  reset
  tran 10p 29n
  wrdata pfd_{$kk}.txt v(refi) v(fbi) v(up) v(dn) i(vout)
  let knext = $kk + 1
  set kk = $&knext
end
echo "ROW done"
.endc
.end
