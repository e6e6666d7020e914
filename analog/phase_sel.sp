* phase_sel -- lead/lag flops, four phase-select multiplexers and four
* retiming flops (space-time averaging with a single divider: "A Fractional-N
* PLL With Space-Time Averaging for Quantization Noise Reduction", Section IV,
* equation (14): channel i takes the lag phase where its flag F_i is 1)
*
* Ports: vdd vss ck ckb div sel0 sel1 sel2 sel3 lead ch0 ch1 ch2 ch3
*   ck        VCO clock (full swing); every flop triggers on its rising edge
*   ckb       complementary VCO output: not used by the logic; it carries a
*             dummy gate load equal to the ck gates of phase_sel plus the first
*             mmd cell, so that the two VCO outputs see equal loads
*   div       from mmd; lead = div retimed on ck
*   sel0..3   0 = channel takes lead, 1 = channel takes lag (static CMOS,
*             changed only while lead and lag are both low)
*   lead      to the logic's clock input (kit buf_1) and to the channels
*   ch0..3    to the PFD slices
*
* Function: lead flop retimes div on ck; lag flop retimes lead on ck (one VCO
* cycle later); channel i: ch_i = mux(sel_i; lead, lag) retimed on ck. So ch_i
* rises one ck cycle after lead (sel_i = 0) or two cycles after lead (sel_i = 1).
* lead, lag and ch_i keep div's high time (2 or 3 ck cycles).
*
* Topology: true-single-phase-clock (TSPC) positive-edge flops: stage 1 (logic
* with a clocked pMOS in the pull-up, transparent while ck is low), stage 2
* (precharged n-dynamic, evaluates while ck is high), stage 3 (clocked output
* stage, gives the complement of D). The multiplexer is merged into each
* channel flop's stage 1 as an AOI22: a = NOT(lead AND selb OR lag AND sel).
* The lag flop takes leadb (the lead flop's stage-3 node), so its own stage-3
* node is lag in true polarity and needs no inverter. ch_i rises through the
* stage-3 discharge (ck and the precharged node) and the output inverter only:
* the ck->ch rising delay does not depend on stage 2 or on lead/lag timing, as
* long as the data meets setup.
* The four channel paths are identical devices, identical wire estimates and
* identical loads; the skew between them in schematic is zero by symmetry
* except for sel-dependent internal states (measured, benches/div).
*
* Sizes (L = 0.15 um everywhere: speed-limited; channel delay mismatch from
* device mismatch is the reason to keep the ck->ch path short (two stages)):
*   clocked pMOS 1.26 um next to the stage-1 output (no charged pull-up node
*   can share charge with it while ck is high), stage-1 data pMOS 1.26 um
*   (stacks of three), stage-1 nMOS 0.64 um, stage 2 n 1.26 stack / p 0.84
*   (fast discharge keeps the stage-3 dip at the clock edge short), stage 3
*   n 0.64 stack with the data nMOS at the output / p 1.26 (lag: p 1.68, it
*   drives four channel gates and wire directly; lead flop: n 1.68 stack;
*   channel flops: n 1.26 stack, see below), lead inverter n 2.52 / p 5.04 as two parallel inverters of
*   n 1.26 / p 2.52 (one drawn slot each; buf_1 input, 10 fF wire, four
*   channel gate pairs), channel output inverters n 0.84 / p 1.68 (one PFD
*   input, about 10 fF), sel inverters n 0.42 / p 0.42 (static).
* Lead path: lead rises through the lead flop's stage-3 nMOS stack (leadb falls)
*   and the lead inverter; lag rises through the lag flop's stage 2 (n 1.26
*   stack) and its stage-3 pMOS. With the stack at 0.64 and the inverter at
*   1.26 / 2.52, the drawn block's lead (about 24 fF of wire, leadb 6 fF) rose
*   418 ps after ck at ss, -40 C against 254 ps for lag, and a lead-selected
*   channel then sampled its stage-1 node still falling: its edge came 8 ps
*   later than a lag-selected one (step bench, 1.25 GHz, ratio 9). The stack at
*   1.68 and the inverter doubled bring ck -> lead to 232 ps and that
*   difference to 1.9 ps (docs/failures/phase_sel-lead-late.md).
* Channel stage 3: each ck edge draws a different charge from ck in a channel
*   that fires (stage 3 discharges chb) and in one whose input is low (stage 2
*   discharges x, stage 3 dips): through the clock's source impedance this moved a
*   channel's edge by 1.1 ps for each other channel whose input was low (drawn
*   block, tt, -40 C), so a lead-selected edge among lag-selected channels came
*   late and the lag step error read 4.9 ps. The stage-3 stack at 1.26 (as
*   stage 2's) evens the two charges (0.7 ps a channel) and shortens ck -> ch
*   from 145 to 108 ps: step error 3.3 ps there, 4.5 ps at ss, -40 C
*   (docs/failures/phase_sel-clock-load-pattern.md).
* Devices: 98 + 2 dummy (ckb) = 100.
* Junction rule (every device, nf = 1): ad = as = w*0.29 um^2,
*   pd = ps = 2*(w+0.29) um.
* Wire loads: none in this schematic. The block is drawn (layout/phase_sel.tcl)
*   and LVS compares the layout with this netlist, which therefore holds
*   devices only; the benches that hold phase_sel simulate its extracted
*   netlist (C only), whose wiring capacitance replaces the estimates that
*   stood here before it was drawn (4 fF on ck and ckb, 2 fF on lead and lag,
*   1 fF on leadb and on each ch_i, 0.5 fF on each stage-3 output, 0.3 fF on
*   each flop-internal node). Loads outside the block (10 fF on lead, 5 fF on
*   each ch_i) belong to the parent.
* Figures of the drawn block (extracted, C only; `signoff run signoff/phase_sel.toml`,
* bench step: ck at 1.25 GHz from a kit inv_16, ratios 9 and 10, sel counting
* through 0..15, each channel into a PFD slice; at -40 / 125 C):
*   lag step error 2.65 / 2.07 ps tt, 3.49 / 2.77 ps ss, 1.93 / 1.57 ps ff
*   ck -> ch_i rising 104.6 / 102.8 ps tt, 140.4 / 132.0 ps ss, 83.4 / 85.2 ps ff
*   area 1458.1 um^2; wiring 242.9 fF in all: ck 28.1, ckb 4.6, lead 26.5,
*   lag 22.4, leadb 8.4 fF, each ch_i 1.68 fF and each chb_i 3.53 fF
*   (build/extracted/phase_sel.spice, every capacitor on the net summed).
*   The extracted ck now carries 23 fF more wiring than ckb; the ckb dummy
*   still balances only the gate charge (a difference left as it is).
* Figures (schematic with the wire-load estimates above, before the block was
* drawn, and before the lead flop's stage 3, the lead inverter and the channels'
* stage 3 were widened; `build/venv/bin/python benches/div/run_div.py phase_sel --corner
* tt|ss|ff`, 1.25 GHz, ck through 200 Ohm, loads as above; benches/div/RESULTS.md):
*   ck -> lead rising 157 ps tt, 207 ps ss, 123 ps ff
*   ck -> ch_i rising 105 ps tt, 136 ps ss, 84 ps ff (falling 112 / 149 / 88 ps)
*   channel-to-channel skew in one period: 0.22 ps tt, 0.30 ps ss, 0.12 ps ff;
*   with device mismatch (`--mismatch 1..5`, tt) 3.0 to 6.8 ps
*   ck input 32.1 fF (6.4 ps as 200 Ohm x C), ckb input 41.8 fF (8.4 ps), tt
*   sel window: sel_i may change from lag falling to 0.2 ns before the ck edge at
*   which lead rises (tested 0.15 ns after lag falls and there, every corner)

.subckt phase_sel vdd vss ck ckb div sel0 sel1 sel2 sel3 lead ch0 ch1 ch2 ch3
* lead flop (D = div): stage 1 inverter through the clocked pMOS
Xld1_pc lda ck ld1u vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xld1_pd ld1u div vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xld1_nd lda div vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* ld stage 2: precharge while ck low, ldx = NOT lda while ck high
Xld2_p ldx ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xld2_na ldx lda ld2d vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xld2_nc ld2d ck vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* ld stage 3: leadb = NOT ldx while ck high, holds while ck low
Xld3_p leadb ldx vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xld3_nx leadb ldx ld3d vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xld3_nc ld3d ck vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* lead output inverter, two in parallel (drives the logic's clock buffer, the wire and four channel gates)
Xlo_p lead leadb vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
Xlo_n lead leadb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xlo2_p lead leadb vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
Xlo2_n lead leadb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* lag flop (D = leadb, so its stage-3 node is lag itself)
Xlg1_pc lga ck lg1u vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xlg1_pd lg1u leadb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xlg1_nd lga leadb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* lg stage 2: precharge while ck low, lgx = NOT lga while ck high
Xlg2_p lgx ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xlg2_na lgx lga lg2d vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xlg2_nc lg2d ck vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* lg stage 3: lag = NOT lgx while ck high, holds while ck low
Xlg3_p lag lgx vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xlg3_nx lag lgx lg3d vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xlg3_nc lg3d ck vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* channel 0: sel inverter, stage 1 = NOT(lead AND NOT sel0 OR lag AND sel0) through the clocked pMOS
Xc0s_p selb0 sel0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc0s_n selb0 sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc01_pc c0a ck c01u vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xc01_pl c01v lead vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xc01_psb c01v selb0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xc01_pg c01u lag c01v vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xc01_ps c01u sel0 c01v vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xc01_nl c0a lead c01d vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xc01_nsb c01d selb0 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xc01_ng c0a lag c01e vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xc01_ns c01e sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* c0 stage 2: precharge while ck low, c0x = NOT c0a while ck high
Xc02_p c0x ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xc02_na c0x c0a c02d vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xc02_nc c02d ck vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* c0 stage 3: chb0 = NOT c0x while ck high, holds while ck low
Xc03_p chb0 c0x vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xc03_nx chb0 c0x c03d vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xc03_nc c03d ck vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* channel 0 output inverter (drives one PFD input)
Xc0o_p ch0 chb0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xc0o_n ch0 chb0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* channel 1: sel inverter, stage 1 = NOT(lead AND NOT sel1 OR lag AND sel1) through the clocked pMOS
Xc1s_p selb1 sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc1s_n selb1 sel1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc11_pc c1a ck c11u vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xc11_pl c11v lead vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xc11_psb c11v selb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xc11_pg c11u lag c11v vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xc11_ps c11u sel1 c11v vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xc11_nl c1a lead c11d vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xc11_nsb c11d selb1 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xc11_ng c1a lag c11e vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xc11_ns c11e sel1 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* c1 stage 2: precharge while ck low, c1x = NOT c1a while ck high
Xc12_p c1x ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xc12_na c1x c1a c12d vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xc12_nc c12d ck vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* c1 stage 3: chb1 = NOT c1x while ck high, holds while ck low
Xc13_p chb1 c1x vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xc13_nx chb1 c1x c13d vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xc13_nc c13d ck vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* channel 1 output inverter (drives one PFD input)
Xc1o_p ch1 chb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xc1o_n ch1 chb1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* channel 2: sel inverter, stage 1 = NOT(lead AND NOT sel2 OR lag AND sel2) through the clocked pMOS
Xc2s_p selb2 sel2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc2s_n selb2 sel2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc21_pc c2a ck c21u vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xc21_pl c21v lead vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xc21_psb c21v selb2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xc21_pg c21u lag c21v vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xc21_ps c21u sel2 c21v vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xc21_nl c2a lead c21d vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xc21_nsb c21d selb2 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xc21_ng c2a lag c21e vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xc21_ns c21e sel2 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* c2 stage 2: precharge while ck low, c2x = NOT c2a while ck high
Xc22_p c2x ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xc22_na c2x c2a c22d vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xc22_nc c22d ck vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* c2 stage 3: chb2 = NOT c2x while ck high, holds while ck low
Xc23_p chb2 c2x vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xc23_nx chb2 c2x c23d vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xc23_nc c23d ck vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* channel 2 output inverter (drives one PFD input)
Xc2o_p ch2 chb2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xc2o_n ch2 chb2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* channel 3: sel inverter, stage 1 = NOT(lead AND NOT sel3 OR lag AND sel3) through the clocked pMOS
Xc3s_p selb3 sel3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc3s_n selb3 sel3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc31_pc c3a ck c31u vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xc31_pl c31v lead vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xc31_psb c31v selb3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xc31_pg c31u lag c31v vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xc31_ps c31u sel3 c31v vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xc31_nl c3a lead c31d vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xc31_nsb c31d selb3 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xc31_ng c3a lag c31e vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xc31_ns c31e sel3 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* c3 stage 2: precharge while ck low, c3x = NOT c3a while ck high
Xc32_p c3x ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xc32_na c3x c3a c32d vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xc32_nc c32d ck vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* c3 stage 3: chb3 = NOT c3x while ck high, holds while ck low
Xc33_p chb3 c3x vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xc33_nx chb3 c3x c33d vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xc33_nc c33d ck vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* channel 3 output inverter (drives one PFD input)
Xc3o_p ch3 chb3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xc3o_n ch3 chb3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ckb dummy load: MOS gate capacitors sized so that ckb draws the charge per
* edge that ck draws in phase_sel plus mmd (measured: run_div.py ratios, tt;
* the switching ck gates draw more than their area alone, hence about 8% more
* area than the ck gates of phase_sel (n 10.08 um, p 12.6 um) and mmd's first
* cell (n 3.36 um, p 4.2 um))
Xdum_n vss ckb vss vss sky130_fd_pr__nfet_01v8 w=14.6 l=0.15 ad=4.234 as=4.234 pd=29.78 ps=29.78
Xdum_p vdd ckb vdd vdd sky130_fd_pr__pfet_01v8 w=18.2 l=0.15 ad=5.278 as=5.278 pd=36.98 ps=36.98
.ends phase_sel
