* lpf_ac: the loop filter's elements at the corner, from two small-signal admittances (AC, 10 kHz .. 10 MHz:
* five times the loop's bandwidth, past its third pole).
* Run by python/ustapll/measure.py in its run folder (measure_include.sp: corner, leaves, kit cells, levels;
* measure_params.sp: .csparam vd, the supply).
*
* Copy a: cp held at 0.9 V by Vcpa (an AC short); 1 A AC into vctrl. Its admittance ya = 1 / v(vca) is R3 in
*   parallel with C3 and vctrl's load: the V2I's gate (bias block + vco level at the reset codes, band 8 and gain
*   code 2, through kit buffers) and the pll_core vctrl wire (10 fF).
* Copy b: vctrl loaded as in copy a; cp set to 0.9 V through 1 Gohm and loaded by the pll_core cp wire (20 fF)
*   and the released preset switches; 1 A AC into cp. Its admittance yb = 1 / v(cpb) is the R1-C1 branch, C2 with
*   that load, and the R3 branch.
* Copy c: the four idle pump slices (their own bias at cptrim 8) alone on a node cpc set to 0.9 V through
*   1 Gohm; 1 A AC into cpc: yc = 1 / v(cpc) is the pumps' load on cp: a capacitance (0.453 pF at tt, flat
*   within 0.1 % up to 1 MHz: the dump followers' input devices and the steering switches) and, above 1 MHz, a
*   small negative conductance growing with f^2 (the followers' phase lag; -1.0 uS at 10 MHz, tt). It is
*   measured apart because that conductance, not a term of the filter, biases the R-C fit: with the pumps on
*   copy b's node and R1 doubled the fit misfits by 5 % at ss (the same fit of a computed admittance with that
*   conductance added misfits alike). measure.py adds yc's capacitance over 10 kHz..1 MHz to C2.
* measure.py fits G and C to ya (R3 = 1/G, C3 = C), takes the R3 branch off yb, and fits R1, C1, C2 (and a
* shunt conductance: the 1 Gohm and the preset switches' leakage) to the rest.
* One line a frequency and copy: ROW ya (yb, yc) <f> <re> <im>.

* ---------------------------------------------------------------- Include
.include measure_include.sp

* ---------------------------------------------------------------- Options
.option method=trap

* ---------------------------------------------------------------- Parameters
.include measure_params.sp

* ---------------------------------------------------------------- Sources
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Vhi lhi 0 {vdd}
Vlo llo 0 0
Xbhi lhi 0 0 vddb vddb hi sky130_fd_sc_hd__buf_2
Xblo llo 0 0 vddb vddb lo sky130_fd_sc_hd__buf_2
Vcpa cpa 0 DC 0.9 AC 0
Iva 0 vca DC 0 AC 1
Vcpb cpbs 0 DC 0.9
Rbig cpbs cpb 1G
Icb 0 cpb DC 0 AC 1
Vcpc cpcs 0 DC 0.9
Rbigc cpcs cpc 1G
Icc 0 cpc DC 0 AC 1

* ---------------------------------------------------------------- DUT
.subckt v2i_load vdd hi lo vctrl
* the V2I's gate on vctrl: bias (en = 1, cptrim 8) and the vco level at band 8, gain code 2, fbyp 0 (the
* locked state; the bypass does not touch the vctrl path)
xbias vdd 0 hi lo lo lo hi ib_v2i ib_cp0 ib_cp1 ib_cp2 ib_cp3 bias
xvco vdd 0 vctrl ib_v2i lo hi lo lo lo hi lo ck ckb vco
c_w_ck ck 0 20f
c_w_ckb ckb 0 15f
c_w_ibv ib_v2i 0 10f
.ends v2i_load
* copy a
Xlpfa 0 cpa vca lpf
C_w_vca vca 0 10f
Xla vdd hi lo vca v2i_load
* copy b
Xlpfb 0 cpb vcb lpf
C_w_vcb vcb 0 10f
Xlb vdd hi lo vcb v2i_load
C_w_cpb cpb 0 20f
Xpre vdd 0 lo lo lo cpb vctrl_preset
* copy c
Xbiasc vdd 0 hi lo lo lo hi ibvc jc0 jc1 jc2 jc3 bias
Xv2idc ibvc ibvc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xq0 vdd 0 jc0 lo hi lo hi cpc cp_slice
Xq1 vdd 0 jc1 lo hi lo hi cpc cp_slice
Xq2 vdd 0 jc2 lo hi lo hi cpc cp_slice
Xq3 vdd 0 jc3 lo hi lo hi cpc cp_slice

* ---------------------------------------------------------------- Measures
* (in the control section: one ROW line a frequency and copy)

* ---------------------------------------------------------------- Control
.control
set num_threads=1
ac dec 10 10k 10meg
let ya = 1 / v(vca)
let yb = 1 / v(cpb)
let fr = real(frequency)
let yar = real(ya)
let yai = imag(ya)
let ybr = real(yb)
let ybi = imag(yb)
let yc = 1 / v(cpc)
let ycr = real(yc)
let yci = imag(yc)
let j = 0
while j < length(fr)
  let f = fr[j]
  let a = yar[j]
  let b = yai[j]
  let c = ybr[j]
  let d = ybi[j]
  echo "ROW ya $&f $&a $&b"
  echo "ROW yb $&f $&c $&d"
  let c = ycr[j]
  let d = yci[j]
  echo "ROW yc $&f $&c $&d"
  let j = j + 1
end
op
let vcp = v(cpb)
let vvc = v(vcb)
echo "ROW dc $&vcp $&vvc"
echo "ROW done"
.endc
.end
