* step: phase_sel's lag step error at a 1.25 GHz clock
*
* What it measures. Each channel's edge moves by one VCO period between the lead input (sel_i = 0) and the lag
* input (sel_i = 1) ("A Fractional-N PLL With Space-Time Averaging for Quantization Noise Reduction", Section IV).
* For every channel edge the deck measures its delay d from the ck rising edge that retimed it (ck at the block's
* pin); the lag step error of a channel is d of a lag-selected edge minus d of the lead-selected edge in the
* adjacent divider period (equal to the lag-selected edge minus the lead-selected edge minus the whole number of
* ck periods between them, one more than between their lead edges). It is taken at every change of sel_i, in
* both directions (lead to lag and lag to lead), with the other three channels at both sel levels (sel counts
* through 0..15 in binary, one step per divider period), over the four channels and two divider ratios (9 and
* 10, the ratios of the loop at N + alpha = 9.3). Printed: lag_step_error_ps, the worst magnitude; and, to read
* beside it, ck_to_ch_ps (mean ck -> ch rising delay) and ch_delay_spread_ps (largest minus smallest d over all
* channel edges, which holds the channel-to-channel skew too).
* Every expected edge must be found where the pattern puts it: lead one divider period after the previous lead,
* ch_i one (sel_i = 0) or two (sel_i = 1) ck periods after lead, within half a period. A channel edge that is
* missing or out of place ends ngspice with exit status 1 (after the message 'step: ... missing').
*
* Stimulus, as in the loop (pll_core):
*   ck, ckb: complementary 1.25 GHz pulse sources (50 ps edges) through 200 Ohm into kit inverters (inv_16: its
*     pull-up, 16 x 1 um of high-threshold pMOS, is the kit inverter nearest the VCO output stage that drives ck
*     in the loop, 28 um of standard-threshold pMOS (analog/vco_ring.sp since the output stage was sized for the extracted clock loads), and still the weaker of the two); the pins rise on the
*     sources' falling edges. The source impedance matters here: each channel draws a charge from ck that
*     depends on its state, so a weaker source moves one channel's edge with the others' sel. Wire loads of pll_core: ck 20 fF, ckb 15 fF; ckb also drives clk_buf's input,
*     here a kit inv_2 of about the same gate area.
*   div: launched on ck's rising edge by a kit flip-flop (dfxtp_1, standing for the divider's last cell, whose
*     ck pin it also loads) through a kit buffer (buf_2) and 5 fF: high 2 + (N mod 2) ck cycles, one pulse every
*     N cycles, as the mmd makes it. ck -> div is printed as ck_to_div_ps, to compare with the mmd's (0.40 /
*     0.53 / 0.32 ns at tt / ss / ff, 27 C, schematic; benches/div/RESULTS.md): signoff simulates the kit cells
*     extracted, and the flip-flop and buffer give about 0.45 / 0.65 ns at tt / ss (-40 C), a little later
*     than the mmd, so the lead flop's setup time here is no easier than in the loop.
*   sel0..3: through 1 kOhm into kit buffers (buf_2) and 5 fF each, changed 5 ns after the ck edge that makes
*     lead (the logic launches sel on the reference's falling edge, half a 100 MHz period after the reference's
*     rising edge, near which lead rises in lock); that is inside the window (lag low, before the next lead).
*   loads: lead 10 fF and the logic's input buffer (buf_1); each ch_i 5 fF and one PFD slice's fb input (the
*     reference input held low, as in the model's delay deck; the four slices with their shared reset, which
*     never fires with the reference low).
* The cells (phase_sel, schematic or extracted; pfd and pfd_reset; the kit's standard cells) come from
*   signoff/phase_sel.toml.
* Run: signoff sim signoff/phase_sel.toml step --corner tt   (in signoff run at tt, ss, ff, -40 and 125 C)
* Why the runs are as long as they are: each ratio's run is m0 + 1 = 7 ck cycles before the first lead (the
*   launching flop and phase_sel leave their operating point), then 16 divider periods and the start of a 17th
*   (sel counts through 0..15 once: every channel's sel changes both ways with the other three at both levels, and
*   the 17th period's channel edges close the last change), to 4 cycles after that period's lead edge, for its
*   channel edges (one or two cycles after lead): the measurement reads no edge after those, so the run stops there
*   (it ran on to the end of the 17th period before: nratio more cycles, 276.6 ns of the two ratios' runs against
*   261.4 ns now, 5.5 % less; `signoff sim signoff/phase_sel.toml step --corner tt`, extracted, both temperatures:
*   every measure line of the two logs the same, and 931 s of ngspice CPU before against 658 s after, most of that
*   difference the shared machine's load, which was heavier during the first); at most 5 ps a step (160 a ck
*   cycle). Only the nets that the
*   control section reads are saved (.save), and the matrix is solved by KLU (a transient only): at tt, -40 C
*   (ratio 9 alone, signoff's deck of `signoff sim signoff/phase_sel.toml step --corner tt`, extracted) the run took
*   266 s of ngspice CPU with Sparse and every node saved, 233 s with KLU, 256 s with the .save, and
*   lag_step_error_ps 2.65, ck_to_ch_ps 104.525 and ch_delay_spread_ps 2.78 in all three.

* ---------------------------------------------------------------- Options
.option method=trap klu
.save v(vdd) v(ck) v(div) v(lead) v(ch0) v(ch1) v(ch2) v(ch3)

* ---------------------------------------------------------------- Parameters
.param tck=0.8n
.param nratio=9
.param hcyc={2 + nratio - 2*floor(nratio/2)}
* ck pin edge k (k = 0, 1, ...) rises near t0 + k*tck; the first div pulse is launched at edge m0
.param t0=0.3n
.param m0=6
* period j's lead is made at ck edge m0 + 1 + j*nratio; sel for period j is set 5 ns after period j-1's
.param tsel0={t0 + (m0 + 1)*tck + 5n}
.param tper={nratio*tck}
* the 17th lead edge (period 16, the last that the control section reads) is made at ck edge m0 + 1 + 16*nratio
.param tstop={t0 + (m0 + 1 + 16*nratio + 4)*tck}
* the same values for the control section
.csparam tck_c={tck}
.csparam t0_c={t0}
.csparam m0_c={m0}

* ---------------------------------------------------------------- Sources
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Vcks cks 0 PULSE({vdd} 0 {t0} 50p 50p {tck/2-50p} {tck})
Vckbs ckbs 0 PULSE(0 {vdd} {t0} 50p 50p {tck/2-50p} {tck})
Rck cks cki 200
Rckb ckbs ckbi 200
Xick cki 0 0 vddb vddb ck sky130_fd_sc_hd__inv_16
Xickb ckbi 0 0 vddb vddb ckb sky130_fd_sc_hd__inv_16
C_w_ck ck 0 20f
C_w_ckb ckb 0 15f
Xckbload ckb 0 0 vddb vddb ckb_next sky130_fd_sc_hd__inv_2
* div: D of the launching flop rises half a period before ck edge m0 + j*nratio and stays high hcyc periods
Vdd_d dd 0 PULSE(0 {vdd} {t0 + (m0 - 0.5)*tck} 50p 50p {hcyc*tck - 50p} {tper})
Xdiv ck dd 0 0 vddb vddb divq sky130_fd_sc_hd__dfxtp_1
Xdivb divq 0 0 vddb vddb div sky130_fd_sc_hd__buf_2
C_w_div div 0 5f
* sel_i = bit i of the period count j: first high in period 2^i, toggling every 2^i periods
Vs0 s0p 0 PULSE(0 {vdd} {tsel0 + 0*tper} 100p 100p {1*tper - 100p} {2*tper})
Vs1 s1p 0 PULSE(0 {vdd} {tsel0 + 1*tper} 100p 100p {2*tper - 100p} {4*tper})
Vs2 s2p 0 PULSE(0 {vdd} {tsel0 + 3*tper} 100p 100p {4*tper - 100p} {8*tper})
Vs3 s3p 0 PULSE(0 {vdd} {tsel0 + 7*tper} 100p 100p {8*tper - 100p} {16*tper})
Rs0 s0p s0i 1k
Rs1 s1p s1i 1k
Rs2 s2p s2i 1k
Rs3 s3p s3i 1k
Xbs0 s0i 0 0 vddb vddb sel0 sky130_fd_sc_hd__buf_2
Xbs1 s1i 0 0 vddb vddb sel1 sky130_fd_sc_hd__buf_2
Xbs2 s2i 0 0 vddb vddb sel2 sky130_fd_sc_hd__buf_2
Xbs3 s3i 0 0 vddb vddb sel3 sky130_fd_sc_hd__buf_2
C_w_sel0 sel0 0 5f
C_w_sel1 sel1 0 5f
C_w_sel2 sel2 0 5f
C_w_sel3 sel3 0 5f
Vlo lo 0 0

* ---------------------------------------------------------------- DUT
Xsel vdd 0 ck ckb div sel0 sel1 sel2 sel3 lead ch0 ch1 ch2 ch3 phase_sel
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

* ---------------------------------------------------------------- Analysis
.tran 5p {tstop} 0 5p

* ---------------------------------------------------------------- Measures and control
* For each ratio: the edges of lead and ch0..3 from the first div pulse on (td), 17 divider periods; d of each
* channel edge from the ck edge before it; the steps at every change of sel_i. Worst magnitude over both ratios.
.control
set num_threads=1
let worst = 0
let misses = 0
let dsum = 0
let dn = 0
let dmin = 1
let dmax = -1
let ckdiv = 0
foreach nr 9 10
  if $nr = 10
    alterparam nratio=10
    reset
  end
  run
  let vh = v(vdd)[0] / 2
  let tck = tck_c
  let tper = $nr * tck
  let tdly = t0_c + (m0_c - 0.5) * tck
  let nper = 17
  * the first div pulse: ck -> div
  meas tran ck_div trig v(ck) val=$&vh rise=1 td=$&tdly targ v(div) val=$&vh rise=1 td=$&tdly
  let ckdiv = max(ckdiv, ck_div)
  let tl0 = -1
  meas tran tl0 when v(lead)=$&vh rise=1 td=$&tdly
  if tl0 lt 0
    echo "step: ratio $nr: lead edge 0 missing"
    let misses = misses + 1
  end
  let ch = 0
  while ch lt 4
    let dprev = 0
    let sprev = -1
    let jp = 0
    while jp lt nper
      let kk = jp + 1
      let tl = -1
      meas tran tl when v(lead)=$&vh rise=$&kk td=$&tdly
      let sv = floor(jp / 2^ch) - 2 * floor(jp / 2^(ch + 1))
      let tc = -1
      if ch = 0
        meas tran tc when v(ch0)=$&vh rise=$&kk td=$&tdly
      end
      if ch = 1
        meas tran tc when v(ch1)=$&vh rise=$&kk td=$&tdly
      end
      if ch = 2
        meas tran tc when v(ch2)=$&vh rise=$&kk td=$&tdly
      end
      if ch = 3
        meas tran tc when v(ch3)=$&vh rise=$&kk td=$&tdly
      end
      let okl = (tl gt 0) and (abs(tl - tl0 - jp * tper) lt tck / 2)
      let okc = (tc gt 0) and (tl gt 0) and (abs(tc - tl - (1 + sv) * tck) lt tck / 2)
      if okl and okc
        let tfrom = tc - 0.9 * tck
        let tk = -1
        meas tran tk when v(ck)=$&vh rise=1 td=$&tfrom
        let dl = tc - tk
        if (tk lt 0) or (dl gt tck / 2) or (dl lt 0)
          echo "step: ratio $nr channel $&ch period $&jp: no ck edge within half a period before the channel edge"
          let misses = misses + 1
        else
          let dsum = dsum + dl
          let dn = dn + 1
          let dmin = min(dmin, dl)
          let dmax = max(dmax, dl)
          if (sprev ge 0) and (sv ne sprev)
            let err = (dl - dprev) * (2 * sv - 1)
            let worst = max(worst, abs(err))
          end
          let dprev = dl
          let sprev = sv
        end
      else
        echo "step: ratio $nr channel $&ch period $&jp: edge missing or out of place (lead $&tl, ch $&tc)"
        let misses = misses + 1
        let sprev = -1
      end
      let jp = jp + 1
    end
    let ch = ch + 1
  end
end
let worst_ps = worst * 1e12
let mean_ps = dsum / max(dn, 1) * 1e12
let spread_ps = (dmax - dmin) * 1e12
let ckdiv_ps = ckdiv * 1e12
echo "channel_edges = $&dn"
echo "ck_to_div_ps = $&ckdiv_ps"
echo "ck_to_ch_ps = $&mean_ps"
echo "ch_delay_spread_ps = $&spread_ps"
if misses gt 0
  echo "step: $&misses channel edges missing or out of place"
  quit 1
end
echo "lag_step_error_ps = $&worst_ps"
.endc
.end
