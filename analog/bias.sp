* bias: resistor-referenced (res_high_po) self-biased mirror bias with start-up and power-down;
* charge-pump reference per slice scaled by cptrim, and the VCO's V2I reference.
*
* Ports: vdd vss en cptrim0 cptrim1 cptrim2 cptrim3 ib_v2i ib_cp0 ib_cp1 ib_cp2 ib_cp3
*   en        full-swing CMOS. en = 0: every output current ~0 (core gates forced to the rails,
*             start-up held off, all output branches switched off); en = 1: runs.
*   cptrim0-3 pump trim code C (binary, LSB first), the same code for all four slices.
*   ib_cp0-3  each SINKS the slice current from a pump slice's ib pin (the slice presents a
*             diode-connected PMOS to vdd there). I = 10 uA * (8 + C)/16 nominal:
*             C = 0 -> 5 uA, 8 -> 10 uA, 15 -> 14.4 uA. Cascoded; compliance 0.40..1.3 V (0.45 V ss).
*   ib_v2i    SINKS I_B = 10 uA nominal (not trimmed) from vco_v2i's ib_v2i pin, where vco_v2i
*             presents a diode-connected PMOS to vdd (convention documented in both headers).
*
* Topology
*   Core: beta multiplier. m1 (nfet 4/2 um) diode; m2 = 4 x m1 with res_high_po_1p41 (l = 36 um)
*   at its source; PMOS mirror m3/m4 (24/2 um). I = 2 (1 - 1/sqrt(4))^2 / (K'n (W/L) R^2), close to
*   10 uA; it depends on R and K'n, not on vdd.
*   Start-up: sg = NOR(vbn1, enb) (weak 0.42/4 PMOS pull-up, 1/0.5 NMOS pull-down); while en = 1 and
*   the core is off (vbn1 low) mst pulls vbp down and injects current; once vbn1 is up, sg is low.
*   mst is 2/0.5 um: it must discharge vbp (the gates of four 24/2 um PMOS, about 1.7 pF) within tens
*   of ns; a first cut of 0.42/1 um took 185 ns (tt) to bring ib_v2i within 2 % (see Figures).
*   Power-down: mdp ties vbp to vdd, mdn1..3 tie vbn1, vbn and vbc to vss when en = 0. They are
*   0.42/2 um: they only hold the off state against leakage (power-down within about 0.3 us). A
*   short low pulse on en (the loop bench's start, where en reaches the core about 50 ps after time 0)
*   pulled vbn1 down by 195 mV with 0.42/0.15 um clamps, and the core took about 100 ns to recover;
*   with 0.42/2 um clamps the dip is 13 mV (loop deck start, tt, schematic).
*   Current DAC: m5 copies the core current into a 16-unit reference built exactly like an output
*   branch (cascode mcr at vbc, one switch per unit, unit nfet 1/4 um), so each unit carries I/16
*   = 0.625 uA and output branches copy it with the same drain voltage. Each ib_cp slice: cascode
*   (4/0.5 um, gate vbc) over 8 always-on units (switch gate = en) plus 1, 2, 4, 8 units switched by
*   cptrim0..3 (switch nfet 0.42/0.15 um per unit, in series with the unit's drain, so every unit
*   sees the same switch drop: linear code). ib_v2i: the same cascode over 16 units on en.
*   vbc: m6 current into a diode nfet 0.55/1 um, sets the unit drain voltage about 0.2..0.3 V.
*
* Sizes and why
*   Unit nfet 1/4 um: long for output resistance and matching (area 4 um^2 a unit), overdrive about
*   0.17 V at 0.625 uA. Core nfets L = 2 um and PMOS 24/2 um keep the core out of weak inversion and
*   saturated at vdd = 1.71 V (a first cut with 8/2 um PMOS left the vbc branch in triode).
*   Cascode devices 4/0.5 um with vbc from a 0.55/1 um diode: the sink holds its current within
*   0.1 % down to 0.40 V at the pin (tt, ff) and 0.45 V (ss); the pump slices' ib sits at 0.47..0.50 V.
*
* Junction areas on every device (nf = 1, m = parallel units): ad = as = w*0.29 um^2,
*   pd = ps = 2*(w+0.29) um.
* Wire loads (estimates until drawn): 2 fF on vbn1, vbp, vbn, vbc, rs, sg, xr; 1 fF on each slice's
*   cascode source; 5 fF on each output pin.
*
* Figures (schematic), from python3 benches/vco/run_vco.py CORNER --bias (DC; pump pins at 1.0 V,
* ib_v2i pin at 0.7 V):
*   ib_cp at cptrim 0 / 8 / 15:  tt 5.067 / 10.083 / 14.434 uA;  ss 5.235 / 10.424 / 14.932 uA;
*                                ff 5.213 / 10.361 / 14.813 uA
*   linearity against I(8) * (8 + C)/16: +0.50 / -0.42 % (tt), +0.44 / -0.35 % (ss),
*                                        +0.62 / -0.54 % (ff) at C = 0 / 15
*   current change for pin 0.6..1.3 V: <= 0.13 % (tt), 0.11 % (ss), 0.18 % (ff) (at C = 15)
*   ib_v2i 10.08 uA (tt), 10.42 uA (ss), 10.36 uA (ff); supply current of the block 40.4 uA (tt)
*   en = 0: ib_cp 1.3 pA, ib_v2i 0.9 pA, supply 34 pA (tt); 79 pA / 73 pA / 1.2 nA (ss)
*   Compliance (`python3 benches/bias/run_bias.py CORNER compliance`: DC sweep of ib_cp0, C = 8,
*     the other pump pins at 1.0 V): 10.069 / 10.072 / 10.077 uA at 0.40 / 0.45 / 0.60 V (tt);
*     10.391 / 10.408 / 10.419 uA (ss); 10.345 / 10.348 / 10.352 uA (ff).
*   Cold start (`python3 benches/bias/run_bias.py CORNER cold`: en rising at 7 ns; loads = the four
*     cp_slice ib pins with the pump idle and out at 0.9 V, and a 4/1 um PMOS diode on ib_v2i;
*     cptrim 8): ib_v2i within 2 % of its final value at 61 / 79 / 47 ns (tt / ss / ff); the pump
*     slices' ib within 10 mV of final at 354 / 442 / 305 ns, set by the slices' own reference gates
*     (about 6 pF a slice, charged by the slice current). The loop bench therefore starts from the
*     operating point (benches/loop/loop.py); cold start belongs to the model, which takes these times.
*   Temperature (bias DC deck, cptrim 8, tt header with .temp changed): ib_cp 8.1 uA at -40 C,
*   12.7 uA at 125 C; the pump trim (cptrim) takes this up.
*
.subckt bias vdd vss en cptrim0 cptrim1 cptrim2 cptrim3 ib_v2i ib_cp0 ib_cp1 ib_cp2 ib_cp3
xienp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xienn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1 vbn1 vbn1 vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=2.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 vbp vbn1 rs vss sky130_fd_pr__nfet_01v8 w=4.0 l=2.0 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=4 m=4
xr0 rs vss vss sky130_fd_pr__res_high_po_1p41 l=36
xm3 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24.0 l=2.0 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm4 vbn1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24.0 l=2.0 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmdp vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdn1 vbn1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdn2 vbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdn3 vbc enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsp1 su1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsp2 sg vbn1 su1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsn1 sg vbn1 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsn2 sg enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmst vbp sg vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24.0 l=2.0 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmcr vbn vbc xr vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsr xr en yr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=16 m=16
xmur yr vbn vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=4.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=16 m=16
xm6 vbc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24.0 l=2.0 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmbc vbc vbc vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=1.0 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xmccp0 ib_cp0 vbc xcp0 vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmscp0_0 xcp0 en ycp0_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8
xmucp0_0 ycp0_0 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=4.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8
xmscp0_1 xcp0 cptrim0 ycp0_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmucp0_1 ycp0_1 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=4.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmscp0_2 xcp0 cptrim1 ycp0_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2
xmucp0_2 ycp0_2 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=4.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2
xmscp0_3 xcp0 cptrim2 ycp0_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4
xmucp0_3 ycp0_3 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=4.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4
xmscp0_4 xcp0 cptrim3 ycp0_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8
xmucp0_4 ycp0_4 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=4.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8
C_w_xcp0 xcp0 vss 1e-15
xmccp1 ib_cp1 vbc xcp1 vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmscp1_0 xcp1 en ycp1_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8
xmucp1_0 ycp1_0 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=4.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8
xmscp1_1 xcp1 cptrim0 ycp1_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmucp1_1 ycp1_1 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=4.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmscp1_2 xcp1 cptrim1 ycp1_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2
xmucp1_2 ycp1_2 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=4.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2
xmscp1_3 xcp1 cptrim2 ycp1_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4
xmucp1_3 ycp1_3 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=4.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4
xmscp1_4 xcp1 cptrim3 ycp1_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8
xmucp1_4 ycp1_4 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=4.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8
C_w_xcp1 xcp1 vss 1e-15
xmccp2 ib_cp2 vbc xcp2 vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmscp2_0 xcp2 en ycp2_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8
xmucp2_0 ycp2_0 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=4.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8
xmscp2_1 xcp2 cptrim0 ycp2_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmucp2_1 ycp2_1 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=4.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmscp2_2 xcp2 cptrim1 ycp2_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2
xmucp2_2 ycp2_2 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=4.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2
xmscp2_3 xcp2 cptrim2 ycp2_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4
xmucp2_3 ycp2_3 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=4.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4
xmscp2_4 xcp2 cptrim3 ycp2_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8
xmucp2_4 ycp2_4 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=4.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8
C_w_xcp2 xcp2 vss 1e-15
xmccp3 ib_cp3 vbc xcp3 vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmscp3_0 xcp3 en ycp3_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8
xmucp3_0 ycp3_0 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=4.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8
xmscp3_1 xcp3 cptrim0 ycp3_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmucp3_1 ycp3_1 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=4.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmscp3_2 xcp3 cptrim1 ycp3_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2
xmucp3_2 ycp3_2 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=4.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2
xmscp3_3 xcp3 cptrim2 ycp3_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4
xmucp3_3 ycp3_3 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=4.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4
xmscp3_4 xcp3 cptrim3 ycp3_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8
xmucp3_4 ycp3_4 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=4.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8
C_w_xcp3 xcp3 vss 1e-15
xmcv2i ib_v2i vbc xv2i vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsv2i_0 xv2i en yv2i_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=16 m=16
xmuv2i_0 yv2i_0 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=4.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=16 m=16
C_w_xv2i xv2i vss 1e-15
C_w_vbn1 vbn1 vss 2e-15
C_w_vbp vbp vss 2e-15
C_w_vbn vbn vss 2e-15
C_w_vbc vbc vss 2e-15
C_w_rs rs vss 2e-15
C_w_sg sg vss 2e-15
C_w_xr xr vss 2e-15
C_w_ib_v2i ib_v2i vss 5e-15
C_w_ib_cp0 ib_cp0 vss 5e-15
C_w_ib_cp1 ib_cp1 vss 5e-15
C_w_ib_cp2 ib_cp2 vss 5e-15
C_w_ib_cp3 ib_cp3 vss 5e-15
.ends bias
