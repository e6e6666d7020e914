* bias: resistor-referenced (res_high_po) self-biased mirror bias with start-up and power-down, plus a
* Vgs/R branch that flattens its temperature coefficient;
* charge-pump reference per slice scaled by cptrim, and the VCO's V2I reference.
*
* Ports: vdd vss en cptrim0 cptrim1 cptrim2 cptrim3 ib_v2i ib_cp0 ib_cp1 ib_cp2 ib_cp3
*   en        full-swing CMOS. en = 0: every output current ~0 (core gates forced to the rails,
*             start-up held off, all output branches switched off); en = 1: runs.
*   cptrim0-3 pump trim code C (binary, LSB first), the same code for all four slices.
*   ib_cp0-3  each SINKS the slice current from a pump slice's ib pin (the slice presents a
*             diode-connected PMOS to vdd there). I = 10 uA * (4 + C)/12 nominal:
*             C = 0 -> 3.33 uA, 8 -> 10 uA, 15 -> 15.8 uA (the law was 10 uA * (8 + C)/16 before the trim's span
*             was widened, see Sizes). Cascoded; within 0.3 % of its 1.0 V current from 0.40 to 1.3 V at tt, ff
*             -40 C and ss -40 C, from 0.45 V at ss 125 C and from 0.50 V at ff 125 C (Figures: compliance).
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
*   Current DAC: m5 copies the core current into a 12-unit reference built exactly like an output
*   branch (cascode mcr at vbc, one switch per unit, unit nfet 1/4 um), so each unit carries I/12
*   = 0.838 uA and output branches copy it with the same drain voltage. Each ib_cp slice: cascode
*   (4/0.5 um, gate vbc) over 4 always-on units (switch gate = en) plus 1, 2, 4, 8 units switched by
*   cptrim0..3 (switch nfet 0.42/0.15 um per unit, in series with the unit's drain, so every unit
*   sees the same switch drop: linear code). ib_v2i: the same cascode over 12 units on en (I, as before).
*   vbc: m6 current into a diode nfet 0.55/1 um, sets the unit drain voltage about 0.2..0.3 V.
*
* Sizes and why
*   Temperature branch: m5 11.8/2 um (was 24/2) gives about 4.3 uA of the core's current, mpd about 5.8 uA
*   of I_c: 10.06 uA at tt/27 C (10.08 uA before) and +5.6 % from -40 to 125 C, set so on purpose: the ring at
*   a fixed current slows by about 7 % over that range (the band tables before this change: +57 % current,
*   +46 % frequency; design arithmetic on the V2I and ring together. The ring alone on an ideal current source
*   at a fixed current per width rose +1.2 % (the ring of 1.0/3.0 um devices) and +5.35 % (the three-times-wide
*   devices, now replaced by three of the earlier width each) over -40..125 C at tt, failure note "vco: the
*   scaled oscillator's vctrl drifts out of its window at 125 C"; the present ring is made of the earlier
*   widths, so this branch holds for it unchanged). mca W/L = 80 at 1.25 uA puts it in weak inversion, where Vgs falls with temperature; at
*   4/1 um and 2.5 uA its Vgs barely moved and the sum still rose 20 % (failure note "bias: output current
*   rises by 57 % over -40..125 C"). mpc/mpd are low-threshold PMOS because a pfet_01v8 diode needs 1.24 V
*   at ss/-40 C, which left mcb in triode (10 mV across it) and the current 9 % low there; with
*   pfet_01v8_lvt mcb keeps 0.2 V or more. mpa 3/2 um and mcb 8/0.5 um: L = 2 um like the core mirror;
*   mcb wide enough that dc stays below vdd - 0.3 V at ss/-40 C. R_c 300 um: 69 kOhm sets I_c for the
*   0.4 : 0.6 share between the two currents.
*   Unit nfet 1/4 um: long for output resistance and matching (area 4 um^2 a unit), overdrive a little
*   above the 0.17 V it had at 0.625 uA (0.838 uA now).
*   Trim span, 4 always-on units of a 12-unit reference: the pump trim (rtl/ustapll_seq.sv, TRIM, TrimBase 4)
*   holds (4 + C)*Kvco/(N+alpha) constant; the gain it measures spreads 3.3 : 1 over tt, ss, ff and the speed
*   bins on the model bench, 3.7 : 1 with its counts' resolution, and codes 1..14 of (4 + C) span 18.5/4.5 =
*   4.1 : 1 where (8 + C) spanned 2.65 : 1 (ss saturated at code 15: the design failure notes "pump trim: its
*   code range cannot hold the corners' VCO gain per speed bin" and "pump trim: the gain between the taps is
*   not the gain at lock"). 12 reference units keep C = 8 at 10 uA, the pump bench's and the loop bench's
*   reset code; a code is 1/(4 + C) of the current, coarser at the low codes (25 % at 0, 11 % at 5). Core nfets L = 2 um and PMOS 24/2 um keep the core out of weak inversion and
*   saturated at vdd = 1.71 V (a first cut with 8/2 um PMOS left the vbc branch in triode).
*   Cascode devices 4/0.5 um with vbc from a 0.55/1 um diode: the sink holds its current within
*   0.3 % of its 1.0 V value down to 0.40 V at the pin (tt, ss and ff at -40 C; 0.45 V at ss 125 C, 0.50 V
*   at ff 125 C; Figures: compliance); the pump slices' ib sits at 0.47..0.50 V.
*
* Junction areas on every device (nf = 1, m = parallel units): ad = as = w*0.29 um^2,
*   pd = ps = 2*(w+0.29) um.
* Wire loads (estimates until drawn): 2 fF on vbn1, vbp, vbn, vbc, rs, sg, xr, dc, gc, ec; 1 fF on each slice's
*   cascode source; 5 fF on each output pin.
*
* Figures (schematic), from build/venv/bin/python benches/vco/run_vco.py CORNER --bias --header H --temp T (DC; pump pins
* at 1.0 V, ib_v2i pin at 0.7 V; H from python/ustapll/corner_header.py CORNER --temp T, vdd 1.8 / 1.71 / 1.89 V at
* tt / ss / ff; this version, each about 3 s):
*   ib_cp at cptrim 0 / 8 / 15 and ib_v2i [uA]; supply current of the block:
*     tt  -40 C  3.322 / 9.808 / 15.281, ib_v2i 9.797;   43.8 uA
*     tt   27 C  3.381 / 10.059 / 15.808, ib_v2i 10.054; 49.2 uA  (the 16-unit reference with 8 always-on
*                units: 5.04 / 10.068 / 14.413, ib_v2i 10.064; without the temperature branch: 5.067 / 10.083 /
*                14.434, ib_v2i 10.08, 40.4 uA)
*     tt  125 C  3.469 / 10.350 / 16.323, ib_v2i 10.346; 56.3 uA
*     ss  -40 C  2.862 / 8.445 / 13.152, ib_v2i 8.435;   37.1 uA
*     ss   27 C  2.892 / 8.597 / 13.503, ib_v2i 8.592;   41.3 uA
*     ss  125 C  2.930 / 8.739 / 13.777, ib_v2i 8.736;   46.7 uA
*     ff  -40 C  4.007 / 11.857 / 18.515, ib_v2i 11.845; 54.2 uA
*     ff   27 C  4.140 / 12.330 / 19.403, ib_v2i 12.324; 61.8 uA
*     ff  125 C  4.341 / 12.962 / 20.457, ib_v2i 12.958; 72.2 uA
*   Temperature: +5.5 % from -40 to 125 C at tt (+57 % before the temperature branch), +3.5 % (ss), +9.3 % (ff).
*   Process: the Vgs/R branch follows Vth and R, so ss reads 15 % low and ff 23 % high at 27 C (the beta
*   multiplier alone held them within 4 %); the trim does not see this, and the loop filter's R1 moves the other
*   way (the design failure note "pump trim: the gain between the taps is not the gain at lock").
*   Linearity against I(8) * (4 + C)/12: +0.84 % at C = 0, -0.75 % at C = 15 (tt, 27 C); ss 125 C +0.58 / -0.43 %,
*   ff -40 C +1.38 / -1.38 %, tt -40 C +1.61 / -1.60 % (the figures above).
*   en = 0 (27 C): ib_cp 1.3 pA, ib_v2i 0.9 pA, supply 58 pA (tt); 1.2 / 0.8 / 32 pA (ss); 1.4 / 1.0 / 279 pA
*   (ff).
*   Cold start (`build/venv/bin/python benches/bias/run_bias.py CORNER cold --header H`: en rising at 7 ns; loads = the four
*     cp_slice ib pins with the pump idle and out at 0.9 V, and a 4/1 um PMOS diode on ib_v2i; cptrim 8; run on
*     the 16-unit reference with 8 always-on units, not rerun on this one):
*     tt/27 C: ib_v2i within 2 % of final at 181 ns (61 ns without the temperature branch), the pump slices'
*     ib within 10 mV of final at 558 ns (354 ns); ss/-40 C: 240 ns and 584 ns. The added branch starts from
*     the core's current (1.25 uA into mca's drain) and slows the start. The loop bench starts from the
*     operating point (benches/loop/loop.py); cold start belongs to the model, which takes these times.
*     At ss/-40 C the cp_slice ib pin settles at 0.32 V there, below the compliance sweep's lowest point (at
*     0.35 V the sink is 0.36 % under its 1.0 V current there, below; 0.26 % with the 16-unit reference).
*     ff/-40 C (same command, this version; 24 s): ib_v2i within 2 % at 157 ns, the pump slices' ib within
*     10 mV of final (0.472 V) at 455 ns.
*   Compliance (`build/venv/bin/python benches/bias/run_bias.py CORNER compliance --header H`: DC sweep of ib_cp0 from 0.35
*     to 1.3 V in 50 mV steps, cptrim 8, the other pump pins at 1.0 V, ib_v2i at 0.7 V; this version, H from
*     python/ustapll/corner_header.py CORNER --temp T; about 2 s a run): the sink's current against its value at
*     1.0 V (10.059 / 8.739 / 11.857 / 8.445 / 12.962 uA):
*       pin (V)          0.35     0.40     0.45     0.50     1.30
*       tt  27 C        -0.28    -0.18    -0.13    -0.10    +0.04 %
*       ss 125 C        -0.73    -0.33    -0.15    -0.09    +0.02 %
*       ff -40 C        -0.33    -0.27    -0.22    -0.19    +0.08 %
*       ss -40 C        -0.36    -0.30    -0.25    -0.22    +0.10 %
*       ff 125 C        -1.30    -0.68    -0.34    -0.16    +0.02 %
*     within 0.1 % of the 1.0 V value from 0.55 V up at tt and ff/125 C, from 0.50 V at ss/125 C, from 0.70 V at
*     ff/-40 C and from 0.75 V at ss/-40 C. The 12-unit reference's higher unit current (0.838 uA) costs a
*     little headroom: with the 16-unit one the sink read -0.59 % at 0.35 V (ss 125 C) and 0.1 % from 0.40 V
*     at tt; ff at 125 C was not run then.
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
xmsr xr en yr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=12 m=12
xmur yr vbn vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=4.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=12 m=12
xm6 vbc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24.0 l=2.0 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmbc vbc vbc vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=1.0 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xmccp0 ib_cp0 vbc xcp0 vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmscp0_0 xcp0 en ycp0_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4
xmucp0_0 ycp0_0 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=4.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4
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
xmscp1_0 xcp1 en ycp1_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4
xmucp1_0 ycp1_0 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=4.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4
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
xmscp2_0 xcp2 en ycp2_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4
xmucp2_0 ycp2_0 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=4.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4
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
xmscp3_0 xcp3 en ycp3_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4
xmucp3_0 ycp3_0 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=4.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4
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
xmsv2i_0 xv2i en yv2i_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=12 m=12
xmuv2i_0 yv2i_0 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=4.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=12 m=12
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
