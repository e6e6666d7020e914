* bias: resistor-referenced (res_high_po) self-biased mirror bias with start-up and power-down, plus a
* Vgs/R branch that flattens its temperature coefficient;
* charge-pump reference per slice scaled by cptrim, and the VCO's V2I reference.
*
* Ports: vdd vss en cptrim0 cptrim1 cptrim2 cptrim3 ib_v2i ib_cp0 ib_cp1 ib_cp2 ib_cp3
*   en        full-swing CMOS. en = 0: every output current ~0 (core gates forced to the rails,
*             start-up held off, all output branches switched off); en = 1: runs.
*   cptrim0-3 pump trim code C (binary, LSB first), the same code for all four slices.
*   ib_cp0-3  each SINKS the slice current from a pump slice's ib pin (the slice presents a
*             diode-connected PMOS to vdd there). I = 10 uA * (8 + C)/16 nominal:
*             C = 0 -> 5 uA, 8 -> 10 uA, 15 -> 14.4 uA. Cascoded; within 0.3 % of its 1.0 V current from 0.40 to
*             1.3 V at the four corner points run (Figures: compliance; ff at 125 C not run).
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
*   Temperature: the core current rises with temperature (mobility, about T^1.5; res_high_po +0.05 %/K):
*   8.1 -> 12.7 uA over -40..125 C (tt). A falling current is added to the DAC's reference: mpa (pfet 3/2 um
*   on vbp, 1.25 uA) feeds mca (nfet 40/0.5 um, weak inversion), whose gate gc sits on R_c (res_high_po_1p41,
*   l = 300 um, about 69 kOhm); mcb (nfet 8/0.5 um, gate on mca's drain dc) closes the loop, so the current
*   through R_c is I_c = Vgs(mca) / R_c, about 5.8 uA at tt/27 C, falling with Vgs (about -1.5 mV/K). mpc
*   (pfet_01v8_lvt 24/2 um diode) and mpd (pfet_01v8_lvt 16.2/2 um) copy it into the reference node vbn.
*   The branch has no zero-current state while the core runs: at I_c = 0, gc = 0, mca is off, mpa pulls dc
*   up and mcb conducts. Power-down: mdn4 (0.42/2 um) holds dc at vss, so mcb and the mirror carry nothing.
*   Current DAC: m5 copies the core current into a 16-unit reference built exactly like an output
*   branch (cascode mcr at vbc, one switch per unit, unit nfet 1/4 um), so each unit carries I/16
*   = 0.625 uA and output branches copy it with the same drain voltage. Each ib_cp slice: cascode
*   (4/0.5 um, gate vbc) over 8 always-on units (switch gate = en) plus 1, 2, 4, 8 units switched by
*   cptrim0..3 (switch nfet 0.42/0.15 um per unit, in series with the unit's drain, so every unit
*   sees the same switch drop: linear code). ib_v2i: the same cascode over 16 units on en.
*   vbc: m6 current into a diode nfet 0.55/1 um, sets the unit drain voltage about 0.2..0.3 V.
*
* Sizes and why
*   Temperature branch: m5 11.8/2 um (was 24/2) gives about 4.3 uA of the core's current, mpd about 5.8 uA
*   of I_c: 10.06 uA at tt/27 C (10.08 uA before) and +5.6 % from -40 to 125 C, set so on purpose: the ring at
*   a fixed current slows by about 7 % over that range (the band tables before this change: +57 % current,
*   +46 % frequency). mca W/L = 80 at 1.25 uA puts it in weak inversion, where Vgs falls with temperature; at
*   4/1 um and 2.5 uA its Vgs barely moved and the sum still rose 20 % (failure note "bias: output current
*   rises by 57 % over -40..125 C"). mpc/mpd are low-threshold PMOS because a pfet_01v8 diode needs 1.24 V
*   at ss/-40 C, which left mcb in triode (10 mV across it) and the current 9 % low there; with
*   pfet_01v8_lvt mcb keeps 0.2 V or more. mpa 3/2 um and mcb 8/0.5 um: L = 2 um like the core mirror;
*   mcb wide enough that dc stays below vdd - 0.3 V at ss/-40 C. R_c 300 um: 69 kOhm sets I_c for the
*   0.4 : 0.6 share between the two currents.
*   Unit nfet 1/4 um: long for output resistance and matching (area 4 um^2 a unit), overdrive about
*   0.17 V at 0.625 uA. Core nfets L = 2 um and PMOS 24/2 um keep the core out of weak inversion and
*   saturated at vdd = 1.71 V (a first cut with 8/2 um PMOS left the vbc branch in triode).
*   Cascode devices 4/0.5 um with vbc from a 0.55/1 um diode: the sink holds its current within
*   0.3 % of its 1.0 V value down to 0.40 V at the pin (tt, ss at both ends, ff at -40 C; Figures:
*   compliance); the pump slices' ib sits at 0.47..0.50 V.
*
* Junction areas on every device (nf = 1, m = parallel units): ad = as = w*0.29 um^2,
*   pd = ps = 2*(w+0.29) um.
* Wire loads (estimates until drawn): 2 fF on vbn1, vbp, vbn, vbc, rs, sg, xr, dc, gc, ec; 1 fF on each slice's
*   cascode source; 5 fF on each output pin.
*
* Figures (schematic), from python3 benches/vco/run_vco.py CORNER --bias --header H --temp T (DC; pump pins
* at 1.0 V, ib_v2i pin at 0.7 V; H the corner's signoff header, vdd 1.8 / 1.71 / 1.89 V at tt / ss / ff):
*   ib_cp at cptrim 0 / 8 / 15 and ib_v2i [uA]; supply current of the block:
*     tt  -40 C  4.953 / 9.817 / 13.991, ib_v2i 9.808;   43.8 uA
*     tt   27 C  5.04 / 10.068 / 14.413, ib_v2i 10.064;  49.2 uA  (first cut without the temperature
*                branch: 5.067 / 10.083 / 14.434, ib_v2i 10.08, 40.4 uA)
*     tt  125 C  5.197 / 10.359 / 14.854, ib_v2i 10.356; 56.3 uA
*     ss  -40 C  4.267 / 8.454 / 12.045, ib_v2i 8.447;   37.1 uA
*     ss   27 C  8.605 at cptrim 8 / 12.315 at 15, ib_v2i 8.602; 41.3 uA
*     ss  125 C  4.389 / 8.747 / 12.540, ib_v2i 8.745;   46.7 uA
*     ff  -40 C  5.980 / 11.867 / 16.934, ib_v2i 11.858; 54.3 uA
*     ff   27 C  12.341 at cptrim 8 / 17.678 at 15, ib_v2i 12.336; 61.8 uA
*     ff  125 C  6.506 / 12.973 / 18.610, ib_v2i 12.970; 72.2 uA
*   Temperature: +5.6 % from -40 to 125 C at tt (+57 % before), +3.5 % (ss), +9.3 % (ff). Process: the
*   Vgs/R branch follows Vth and R, so ss reads 15 % low and ff 23 % high at 27 C (the beta multiplier alone
*   held them within 4 %). The pump trim reaches its 10 uA slice target everywhere: I(8) * (8 + C)/16 spans
*   10 uA for I(8) from 6.96 to 20 uA, and I(8) reads 8.45 .. 12.97 uA over the six corner/temperature
*   pairs (code about 11 at ss/-40 C, 4 at ff/125 C).
*   Linearity against I(8) * (8 + C)/16 at C = 15: -0.42 % (tt), -0.45 % (ss), -0.35 % (ff), 27 C.
*   Current change for pin 0.6..1.3 V at C = 15: 0.128 % (tt), 0.134 % (ss), 0.110 % (ff), 27 C.
*   en = 0 (27 C): ib_cp 1.3 pA, ib_v2i 0.9 pA, supply 58 pA (tt); 1.2 / 0.8 / 32 pA (ss); 1.4 / 1.0 / 279 pA
*   (ff).
*   Cold start (`python3 benches/bias/run_bias.py CORNER cold --header H`: en rising at 7 ns; loads = the four
*     cp_slice ib pins with the pump idle and out at 0.9 V, and a 4/1 um PMOS diode on ib_v2i; cptrim 8):
*     tt/27 C: ib_v2i within 2 % of final at 181 ns (61 ns without the temperature branch), the pump slices'
*     ib within 10 mV of final at 558 ns (354 ns); ss/-40 C: 240 ns and 584 ns. The added branch starts from
*     the core's current (1.25 uA into mca's drain) and slows the start. The loop bench starts from the
*     operating point (benches/loop/loop.py); cold start belongs to the model, which takes these times.
*     At ss/-40 C the cp_slice ib pin settles at 0.32 V there, below the compliance sweep's lowest point (at
*     0.35 V the sink is 0.26 % under its 1.0 V current there, below).
*     ff/-40 C (same command, this version; 24 s): ib_v2i within 2 % at 157 ns, the pump slices' ib within
*     10 mV of final (0.472 V) at 455 ns.
*   Compliance (`python3 benches/bias/run_bias.py CORNER compliance --header H`: DC sweep of ib_cp0 from 0.35
*     to 1.3 V in 50 mV steps, cptrim 8, the other pump pins at 1.0 V, ib_v2i at 0.7 V; this version, H from
*     benches/pump/corner_header.py; about 2 s a run): the sink's current against its value at 1.0 V
*     (10.068 / 8.747 / 11.867 / 8.454 uA):
*       pin (V)          0.35     0.40     0.45     0.50     1.30
*       tt  27 C        -0.22    -0.14    -0.10    -0.08    +0.03 %
*       ss 125 C        -0.59    -0.27    -0.13    -0.08    +0.02 %
*       ff -40 C        -0.24    -0.20    -0.16    -0.14    +0.06 %
*       ss -40 C        -0.26    -0.22    -0.19    -0.16    +0.07 %
*     within 0.1 % of the 1.0 V value from 0.50 V up at tt and ss/125 C, from 0.65 V at ff/-40 C and from
*     0.70 V at ss/-40 C (there the sink rises by about 0.2 %/V between 1.0 and 1.3 V as well). An earlier
*     version of this block read 0.1 % down to 0.40 V (tt, ff) and 0.45 V (ss).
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
xm5 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=11.8 l=2.0 ad=3.422 as=3.422 pd=24.18 ps=24.18
* CTAT branch: I_c = Vgs(mca at I_a) / R_c, mirrored into vbn by mpd
xmpa dc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmca dc gc vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmcb ec dc gc vss sky130_fd_pr__nfet_01v8 w=8.0 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrc gc vss vss sky130_fd_pr__res_high_po_1p41 l=300
xmpc ec ec vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24.0 l=2.0 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmpd vbn ec vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16.2 l=2.0 ad=4.698 as=4.698 pd=32.98 ps=32.98
xmdn4 dc enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
C_w_dc dc vss 2e-15
C_w_gc gc vss 2e-15
C_w_ec ec vss 2e-15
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
