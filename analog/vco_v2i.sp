* vco_v2i: control voltage to current into the ring's starved rail vring, with a gain code (kvco)
* and a 16-band coarse current DAC (band).
*
* Ports: vdd vss vctrl ib_v2i kvco0 kvco1 band0 band1 band2 band3 vring
*   vctrl   control voltage (loop filter output), gate input only; working window 0.6..1.2 V;
*           frequency rises with vctrl.
*   ib_v2i  bias input. Convention (shared with analog/bias.sp): bias SINKS a fixed current I_B from
*           this pin (10 uA nominal, not trimmed, 0 when bias en = 0); this block presents a
*           diode-connected PMOS to vdd there (8 units of 1.0/0.5 um), so the pin sits at about
*           vdd - 1.0 .. 1.2 V. One unit carries I_B/8.
*   kvco0/1 gain code k = kvco0 + 2*kvco1 (full-swing CMOS). The Vctrl current is mirrored into vring
*           with gain (2 + k)/4: k = 0..3 gives 0.5, 0.75, 1.0, 1.25. Default code k = 2
*           (kvco1 = 1, kvco0 = 0), gain 1.0.
*   band0-3 band code B = band0 + 2*band1 + 4*band2 + 8*band3 (full-swing CMOS, LSB first). Coarse
*           current into vring I_band = I_B * (24 + 9*B) / 8 (band 0 = 3 I_B, one LSB = 1.125 I_B).
*   vring   output: sum of the Vctrl current and the band current, sourced from vdd by PMOS mirrors.
*
* Topology
*   Vctrl path: NMOS mnv (4/1 um) with res_high_po_1p41 (l = 60 um) source degeneration into a PMOS
*   diode of 4 units (8/0.5 um); output fingers of the same unit: 2 always on, 1 on kvco0, 2 on kvco1.
*   Band path: ib_v2i diode of 8 units (1/0.5 um); 24 output units always on, then 9, 18, 36, 72 units
*   switched by band0..band3.
*   Every switched group is switched at its gate: an NMOS pass device (gate = code bit) ties the group
*   gate to the diode gate, a PMOS (gate = code bit) pulls the group gate to vdd when the bit is 0.
*   No series switch sits in the output path, so the mirrors keep all of vdd - vring as headroom.
*
* Sizes and why
*   Output PMOS L = 0.5 um: output resistance with little headroom; the ring rail reaches about
*   1.2..1.3 V at the top band, leaving 0.4..0.6 V across the mirror at vdd = 1.71..1.89 V.
*   Unit widths set overdrive about 0.2..0.25 V at nominal current (pfet_01v8 K' about 21 uA/V^2
*   from the bias bench), so the mirrors stay saturated up to vring = vdd - 0.35 V.
*   Degeneration 60 um of res_high_po_1p41 makes the Vctrl gain mostly resistive (less spread with
*   process), and sets Kvco to about 200..400 MHz/V around 930 MHz at the default code (see vco.sp).
*   mnv L = 1 um for low flicker; its threshold makes the gain small near vctrl = 0.6 V, where the
*   bands, not Vctrl, set the frequency.
*   Band current 3 I_B + B * 1.125 I_B: the whole range is about 4.4:1 at one corner, because the
*   ring's frequency at a fixed code moves about 2.2:1 between ff/125 C and ss/-40 C (the ring runs
*   close to the pfet threshold, and the bias core current rises with temperature). A first cut
*   with 6 I_B + B * 0.625 I_B covered tt and ff but missed ss/-40 C (top 1.006 GHz) and
*   ff/125 C (band 0 at 0.6 V: 1.000 GHz): docs/failures/vco-band-range-temperature.md.
*   The LSB still keeps adjacent bands overlapping by 31..53% of the lower band's span (ss..ff).
*
* Junction areas on every device (nf = 1, m = parallel units): ad = as = w*0.29 um^2,
*   pd = ps = 2*(w+0.29) um.
* Wire loads (estimates until drawn): 2 fF on dv, sv, ib_v2i; 1 fF on each switched gate node;
*   5 fF on vring.
*
* Figures (schematic): see the vco level (analog/vco.sp) header.
.subckt vco_v2i vdd vss vctrl ib_v2i kvco0 kvco1 band0 band1 band2 band3 vring
xmnv dv vctrl sv vss sky130_fd_pr__nfet_01v8 w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrv sv vss vss sky130_fd_pr__res_high_po_1p41 l=60
xmdv dv dv vdd vdd sky130_fd_pr__pfet_01v8 w=8.0 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=4 m=4
xmok vring dv vdd vdd sky130_fd_pr__pfet_01v8 w=8.0 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=2 m=2
xmtk0 gk0 kvco0 dv vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmuk0 gk0 kvco0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
C_w_gk0 gk0 vss 1e-15
xmok0 vring gk0 vdd vdd sky130_fd_pr__pfet_01v8 w=8.0 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmtk1 gk1 kvco1 dv vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmuk1 gk1 kvco1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
C_w_gk1 gk1 vss 1e-15
xmok1 vring gk1 vdd vdd sky130_fd_pr__pfet_01v8 w=8.0 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=2 m=2
xmdb ib_v2i ib_v2i vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8
xmooff vring ib_v2i vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=24 m=24
xmtb0 gb0 band0 ib_v2i vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmub0 gb0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
C_w_gb0 gb0 vss 1e-15
xmob0 vring gb0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=9 m=9
xmtb1 gb1 band1 ib_v2i vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmub1 gb1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
C_w_gb1 gb1 vss 1e-15
xmob1 vring gb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=18 m=18
xmtb2 gb2 band2 ib_v2i vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmub2 gb2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
C_w_gb2 gb2 vss 1e-15
xmob2 vring gb2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=36 m=36
xmtb3 gb3 band3 ib_v2i vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmub3 gb3 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
C_w_gb3 gb3 vss 1e-15
xmob3 vring gb3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=72 m=72
C_w_dv dv vss 2e-15
C_w_sv sv vss 2e-15
C_w_ib_v2i ib_v2i vss 2e-15
C_w_vring vring vss 5e-15
.ends vco_v2i
