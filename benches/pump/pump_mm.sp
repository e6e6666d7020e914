* pump_mm: one cp_slice fed by the bias (cptrim 8), its output held at vctrl; the signoff `pump` bench.
* Operating point in each of the four steering states (UP only, DN only, both on out, both dumped):
* the current into the held output (i(vout) > 0 when the slice drives current into out) and the dump
* node's offset from the output.
* benches/pump/pump_bench.py fills in HEADER, NETLIST and VCTRLV and reads the `name = value` lines.
* ---------------------------------------------------------------- Include
.include HEADER
.include NETLIST
* ---------------------------------------------------------------- Options
.option method=trap
* ---------------------------------------------------------------- Parameters
* vdd and vctrl come from the corner header (.param vdd, .param vctrl); VCTRLV is the same number, for alter.
* ---------------------------------------------------------------- Sources
Vdd vdd 0 {vdd}
Vss vss 0 0
* bias controls: en = 1, cptrim = 8 (binary 0001, LSB first), each through 1 kohm
Ven ens 0 {vdd}
Ren ens en 1k
Rt0 ct0 vss 1k
Rt1 ct1 vss 1k
Rt2 ct2 vss 1k
Vt3 ct3s 0 {vdd}
Rt3 ct3s ct3 1k
* steering levels of the measured slice, each through 1 kohm (full-swing complementary pairs)
Vup ups 0 0
Vupb upbs 0 {vdd}
Vdn dns 0 0
Vdnb dnbs 0 {vdd}
Rup ups up 1k
Rupb upbs upb 1k
Rdn dns dn 1k
Rdnb dnbs dnb 1k
* the measured slice's output, held at vctrl (the instrument)
Vout out 0 {vctrl}
* the V2I's diode-connected PMOS load on ib_v2i (4/1 um, as the bias bench's load)
XMV ibv ibv vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ---------------------------------------------------------------- DUT
XB vdd vss en ct0 ct1 ct2 ct3 ibv ib0 ib1 ib2 ib3 bias
X0 vdd vss ib0 up upb dn dnb out cp_slice
* the other three slices load the bias as in the loop; idle (both dumped), outputs on their own held node
X1 vdd vss ib1 vss vdd vss vdd cpo cp_slice
X2 vdd vss ib2 vss vdd vss vdd cpo cp_slice
X3 vdd vss ib3 vss vdd vss vdd cpo cp_slice
Vcpo cpo 0 {vctrl}
* ---------------------------------------------------------------- Measures
* (in .control: op in each state, printed as name = value)
* ---------------------------------------------------------------- Control
.control
set num_threads=1
* state 1: UP on out, DN dumped
alter vup dc = VDDV
alter vupb dc = 0
op
let i_up = i(vout)
let trk_up = v(x0.dmp) - v(out)
print i_up trk_up
* state 2: DN on out, UP dumped
alter vup dc = 0
alter vupb dc = VDDV
alter vdn dc = VDDV
alter vdnb dc = 0
op
let i_dn = -i(vout)
let trk_dn = v(x0.dmp) - v(out)
print i_dn trk_dn
* state 3: both on out
alter vup dc = VDDV
alter vupb dc = 0
op
let i_both = i(vout)
let trk_both = v(x0.dmp) - v(out)
print i_both trk_both
* state 4: both dumped
alter vup dc = 0
alter vupb dc = VDDV
alter vdn dc = 0
alter vdnb dc = VDDV
op
let i_idle = i(vout)
let trk_idle = v(x0.dmp) - v(out)
let v_out = v(out)
print i_idle trk_idle v_out
.endc
.end
