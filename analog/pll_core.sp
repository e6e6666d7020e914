* pll_core (level): every analog block of ustapll with the estimated wiring between them, and the logic's ports as pins.
*
* Assembly (the blocks page): the reference `ref` goes to four PFD slices; the VCO (vco_v2i + vco_ring) makes ck/ckb;
* ck clocks the multi-modulus divider (mmd, ratio 4..15) and the phase selector, which makes the lead edge and,
* one VCO cycle later, the lag edge, and per channel i retimes the edge that sel_i picks (0 lead, 1 lag) into ch_i;
* channel i's PFD slice drives pump slice i (a quarter of the total current, its reference ib_cp_i from the bias), and
* the four PFD slices share one reset (pfd_reset: every slice's outputs fall together once the reference and all four
* channels have come);
* the four pump slices sum into `cp`, the third-order filter makes `vctrl`, and vctrl_preset can hold `cp` at a ladder
* voltage (one-hot `preset`) for start-up and calibration. ckb drives clk_buf, which drives `clk_out` (100 fF in the PHY).
*
* Pins: vdd vss ref ratio0..3 sel0..3 band0..3 kvco0..1 cptrim0..3 preset0..2 en fbyp lead clk_out vctrl
*   Digital inputs (ratio, sel, band, kvco, cptrim, preset, en, fbyp) are full-swing CMOS from the logic's kit buffers.
*   fbyp: the bypass of the V2I's bias-noise filter (analog/vco_v2i.sp header), 1 = bypassed (the band mirror's
*   gates follow its input diode within ns), 0 = the filter in (the locked, low-noise state). The sequencer drives
*   it: 1 during reset and from every start, restart or recalibration through BIAS, band search, gain measurement
*   and trim (and in FAIL); 0 from the first cycle of FINAL (preset 010 still holds the loop filter for 2.56 us,
*   while the step that opening the bypass makes is small and decays with the filter's time constant) through
*   RELEASE, ACQ and LOCKED. Manual mode: 1 while the preset code is on, 0 from its release.
*   lead goes back to the logic as its clk_div; vctrl is brought out for observation and the model's comparison.
*
* Wire loads between blocks (estimates until the block is drawn; a top-level wire of 50..150 um of met1/met2 at
* about 0.1..0.15 fF/um):
*   ck 20 fF (VCO to divider and phase selector), ckb 15 fF (VCO to phase selector and clk_buf),
*   ref 15 fF (spread to four PFD slices), div 5 fF, lead 10 fF (to the logic's input buffer),
*   ch0..3 5 fF each (equal lengths, phase selector to PFD slice), up/upb/dn/dnb 3 fF each (PFD to its pump slice),
*   rdyn0..3 2 fF each (slice to the shared reset, about 15 um), rn and rst 6 fF each (the shared reset to all four
*   slices side by side, about 45 um),
*   cp 20 fF (four pump outputs, filter, preset switches), vctrl 10 fF (filter to V2I), ib_cp0..3 and ib_v2i 10 fF each
*   (bias lines), clk_out 10 fF (buffer to the pin; the PHY's 100 fF is the bench's).
* This file holds instances and wire loads only; the leaves and the levels mmd and vco are included by the deck.

.subckt pll_core vdd vss ref ratio0 ratio1 ratio2 ratio3 sel0 sel1 sel2 sel3 band0 band1 band2 band3 kvco0 kvco1
+ cptrim0 cptrim1 cptrim2 cptrim3 preset0 preset1 preset2 en fbyp lead clk_out vctrl

* bias: reference currents for the V2I and the four pump slices
xbias vdd vss en cptrim0 cptrim1 cptrim2 cptrim3 ib_v2i ib_cp0 ib_cp1 ib_cp2 ib_cp3 bias

* oscillator
xvco vdd vss vctrl ib_v2i kvco0 kvco1 band0 band1 band2 band3 fbyp ck ckb vco
xbuf vdd vss ckb clk_out clk_buf

* divider and phase selection
xmmd vdd vss ck ratio0 ratio1 ratio2 ratio3 div mmd
xsel vdd vss ck ckb div sel0 sel1 sel2 sel3 lead ch0 ch1 ch2 ch3 phase_sel

* vector PFD and pump: one slice a channel; the PFD's four slices share one reset (pfd_reset)
xpfd0 vdd vss ref ch0 up0 upb0 dn0 dnb0 rdyn0 rn rst pfd
xpfd1 vdd vss ref ch1 up1 upb1 dn1 dnb1 rdyn1 rn rst pfd
xpfd2 vdd vss ref ch2 up2 upb2 dn2 dnb2 rdyn2 rn rst pfd
xpfd3 vdd vss ref ch3 up3 upb3 dn3 dnb3 rdyn3 rn rst pfd
xpfdr vdd vss rdyn0 rdyn1 rdyn2 rdyn3 rn rst pfd_reset
xcp0 vdd vss ib_cp0 up0 upb0 dn0 dnb0 cp cp_slice
xcp1 vdd vss ib_cp1 up1 upb1 dn1 dnb1 cp cp_slice
xcp2 vdd vss ib_cp2 up2 upb2 dn2 dnb2 cp cp_slice
xcp3 vdd vss ib_cp3 up3 upb3 dn3 dnb3 cp cp_slice

* loop filter and preset
xlpf vss cp vctrl lpf
xpre vdd vss preset0 preset1 preset2 cp vctrl_preset

* estimated wire loads
c_w_ck ck vss 20f
c_w_ckb ckb vss 15f
c_w_ref ref vss 15f
c_w_div div vss 5f
c_w_lead lead vss 10f
c_w_ch0 ch0 vss 5f
c_w_ch1 ch1 vss 5f
c_w_ch2 ch2 vss 5f
c_w_ch3 ch3 vss 5f
c_w_up0 up0 vss 3f
c_w_upb0 upb0 vss 3f
c_w_dn0 dn0 vss 3f
c_w_dnb0 dnb0 vss 3f
c_w_up1 up1 vss 3f
c_w_upb1 upb1 vss 3f
c_w_dn1 dn1 vss 3f
c_w_dnb1 dnb1 vss 3f
c_w_up2 up2 vss 3f
c_w_upb2 upb2 vss 3f
c_w_dn2 dn2 vss 3f
c_w_dnb2 dnb2 vss 3f
c_w_up3 up3 vss 3f
c_w_upb3 upb3 vss 3f
c_w_dn3 dn3 vss 3f
c_w_dnb3 dnb3 vss 3f
c_w_rdyn0 rdyn0 vss 2f
c_w_rdyn1 rdyn1 vss 2f
c_w_rdyn2 rdyn2 vss 2f
c_w_rdyn3 rdyn3 vss 2f
c_w_rn rn vss 6f
c_w_rst rst vss 6f
c_w_cp cp vss 20f
c_w_vctrl vctrl vss 10f
c_w_ibv ib_v2i vss 10f
c_w_ib0 ib_cp0 vss 10f
c_w_ib1 ib_cp1 vss 10f
c_w_ib2 ib_cp2 vss 10f
c_w_ib3 ib_cp3 vss 10f
c_w_out clk_out vss 10f
.ends pll_core
