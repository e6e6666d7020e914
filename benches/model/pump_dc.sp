* pump_dc: the model's pump currents at the cptrim codes asked for and the preset taps' held voltages (DC).
* Run by python/ustapll/measure.py in its run folder, which writes measure_include.sp (corner header, the leaf
* netlist, kit cells, the levels) and measure_params.sp (.csparam vd, the supply; ncode and code0..code<ncode-1>:
* the cptrim codes to measure, in the order given).
*
* Part 1, pump: the bias (en = 1, cptrim from kit buffers) and four cp_slice on its four pump lines. Slice 0 has
* UP alone on (DN steered to its dump node) and gives the current sourced into out (ammeter Vmu); slice 1 has DN
* alone on and gives the current sunk from out (ammeter Vmd); the two are the same circuit on identical bias
* lines (schematic: no mismatch), so together they give one slice's UP and DN currents in one sweep. Slices 2
* and 3 idle (both steered to their dump nodes) with out at 0.9 V. Vout sweeps out 0.3 / 0.6 / 0.9 / 1.2 V (0.3 V:
* acquisition takes cp below the 0.6..1.2 V control window, see python/ustapll/measure.py PUMP_VOUT).
* One line a point: ROW pump_up (or pump_dn) <code> <vout> <current>.
* Part 2, preset taps: a second bias at cptrim 8 with four idle slices on cp, the loop filter and vctrl_preset;
* each one-hot preset code in turn (from kit buffers), cp read at the operating point:
* ROW preset <code> <v(cp)>; then the same code with a test current ihold (.csparam, amperes) sunk from cp by
* Ihold, the way the four slices' DN pulses pull the held node while calibration counts (the channels run faster
* than the reference at every tap): ROW preset_hold <code> <v(cp)>. The model takes the hold as a Thevenin pair
* per tap, v(cp) at no current and (that - the loaded v(cp)) / ihold (python/ustapll/measure.py).
* Every digital input comes from a DC level through a kit buffer (buf_2) on its own supply vddb.

* ---------------------------------------------------------------- Include
.include measure_include.sp

* ---------------------------------------------------------------- Options
.option method=trap

* ---------------------------------------------------------------- Parameters
.include measure_params.sp

* ---------------------------------------------------------------- Sources
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
* levels for the digital inputs (altered in the control loop)
Vc0 lc0 0 0
Vc1 lc1 0 0
Vc2 lc2 0 0
Vc3 lc3 0 {vdd}
Vp0 lp0 0 0
Vp1 lp1 0 0
Vp2 lp2 0 0
Vhi lhi 0 {vdd}
Vlo llo 0 0
Xbc0 lc0 0 0 vddb vddb c0 sky130_fd_sc_hd__buf_2
Xbc1 lc1 0 0 vddb vddb c1 sky130_fd_sc_hd__buf_2
Xbc2 lc2 0 0 vddb vddb c2 sky130_fd_sc_hd__buf_2
Xbc3 lc3 0 0 vddb vddb c3 sky130_fd_sc_hd__buf_2
Xbp0 lp0 0 0 vddb vddb p0 sky130_fd_sc_hd__buf_2
Xbp1 lp1 0 0 vddb vddb p1 sky130_fd_sc_hd__buf_2
Xbp2 lp2 0 0 vddb vddb p2 sky130_fd_sc_hd__buf_2
Xbhi lhi 0 0 vddb vddb hi sky130_fd_sc_hd__buf_2
Xblo llo 0 0 vddb vddb lo sky130_fd_sc_hd__buf_2
* the measured slices' output (through their ammeters) and the idle slices' outputs
Vout out 0 0.9
Vmu outu out 0
Vmd outd out 0
Vidle oid 0 0.9

* ---------------------------------------------------------------- DUT
* part 1: bias and four slices (wire loads of pll_core on the bias lines)
Xbias vdd 0 hi c0 c1 c2 c3 ib_v2i ib0 ib1 ib2 ib3 bias
Xcp0 vdd 0 ib0 hi lo lo hi outu cp_slice
Xcp1 vdd 0 ib1 lo hi hi lo outd cp_slice
Xcp2 vdd 0 ib2 lo hi lo hi oid cp_slice
Xcp3 vdd 0 ib3 lo hi lo hi oid cp_slice
* the V2I's reference input: a diode-connected PMOS to vdd as vco_v2i presents it (its own figure is not used here)
Xv2id ib_v2i ib_v2i vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
C_w_ib0 ib0 0 10f
C_w_ib1 ib1 0 10f
C_w_ib2 ib2 0 10f
C_w_ib3 ib3 0 10f
C_w_ibv ib_v2i 0 10f
* part 2: bias at cptrim 8, four idle slices on cp, the filter, the preset switches
Xbias2 vdd 0 hi lo lo lo hi ibv2 jb0 jb1 jb2 jb3 bias
Xv2id2 ibv2 ibv2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xq0 vdd 0 jb0 lo hi lo hi cp cp_slice
Xq1 vdd 0 jb1 lo hi lo hi cp cp_slice
Xq2 vdd 0 jb2 lo hi lo hi cp cp_slice
Xq3 vdd 0 jb3 lo hi lo hi cp cp_slice
Xlpf 0 cp vctrl lpf
Xpre vdd 0 p0 p1 p2 cp vctrl_preset
C_w_cp cp 0 20f
C_w_vctrl vctrl 0 10f
* the hold's test current (0 but for the preset_hold points)
Ihold cp 0 0

* ---------------------------------------------------------------- Measures
* (in the control section: one ROW line a point, read by python/ustapll/measure.py)

* ---------------------------------------------------------------- Control
.control
set num_threads=1
option numdgt=10
* loop state in shell variables (each dc opens a new plot; the .csparam vectors stay visible)
let nn = ncode
set nmax = $&nn
set kk = 0
while $kk < $nmax
  let c = code{$kk}
  let b0 = c - 2 * floor(c / 2)
  let b1 = floor(c / 2) - 2 * floor(c / 4)
  let b2 = floor(c / 4) - 2 * floor(c / 8)
  let b3 = floor(c / 8) - 2 * floor(c / 16)
  let lv0 = b0 * vd
  let lv1 = b1 * vd
  let lv2 = b2 * vd
  let lv3 = b3 * vd
  alter vc0 dc = $&lv0
  alter vc1 dc = $&lv1
  alter vc2 dc = $&lv2
  alter vc3 dc = $&lv3
  dc vout 0.3 1.2 0.3
  let vo = v(out)
  let iu = i(vmu)
  let idn = -i(vmd)
  let j = 0
  while j < length(vo)
    let a = vo[j]
    let b = iu[j]
    let d = idn[j]
    echo "ROW pump_up $&c $&a $&b"
    echo "ROW pump_dn $&c $&a $&d"
    let j = j + 1
  end
  let knext = $kk + 1
  set kk = $&knext
end
* preset taps, one-hot codes 1, 2, 4 (preset0, preset1, preset2): unloaded, then with ihold sunk from cp
alter vp0 dc = $&vd
op
let vcp = v(cp)
echo "ROW preset 1 $&vcp"
alter ihold dc = $&ihold
op
let vcp = v(cp)
echo "ROW preset_hold 1 $&vcp"
alter ihold dc = 0
alter vp0 dc = 0
alter vp1 dc = $&vd
op
let vcp = v(cp)
echo "ROW preset 2 $&vcp"
alter ihold dc = $&ihold
op
let vcp = v(cp)
echo "ROW preset_hold 2 $&vcp"
alter ihold dc = 0
alter vp1 dc = 0
alter vp2 dc = $&vd
op
let vcp = v(cp)
echo "ROW preset 4 $&vcp"
alter ihold dc = $&ihold
op
let vcp = v(cp)
echo "ROW preset_hold 4 $&vcp"
alter ihold dc = 0
echo "ROW done"
.endc
.end
