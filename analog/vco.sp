* vco (level): vco_v2i (control voltage and band code to ring current) and vco_ring (three-stage
* cross-coupled ring with full-swing outputs). Ports as the leaves; vring is internal.
*   vctrl 0.6..1.2 V, frequency rises with vctrl; ib_v2i: bias sinks 10 uA nominal from this pin
*   (vco_v2i's PMOS diode to vdd); kvco default code 2 (kvco1 = 1, kvco0 = 0); band 0..15 LSB first.
*   ck: 40 fF load assumed (divider + phase selector estimate); ckb: clk_buf input + 25 fF.
*
* Figures (schematic), from python3 benches/vco/run_vco.py CORNER (bias en = 1, cptrim = 8,
* default kvco code, Vctrl through 5 kOhm with 2 pF bypass, codes from sky130_fd_sc_hd__buf_2,
* ck 40 fF, ckb clk_buf + 25 fF, clk_buf 100 fF; 20 cycles counted after 8):
*   tt (run_vco.py tt): f [GHz] at Vctrl 0.6 / 0.9 / 1.2 V, band 0..15:
*     b0  0.3768 0.4679 0.5841
*     b1  0.4868 0.5708 0.6799
*     b2  0.5885 0.6674 0.7706
*     b3  0.6842 0.7587 0.8567
*     b4  0.7748 0.8456 0.9391
*     b5  0.8610 0.9285 1.0180
*     b6  0.9434 1.0080 1.0939
*     b7  1.0224 1.0844 1.1670
*     b8  1.1000 1.1597 1.2394
*     b9  1.1734 1.2308 1.3078
*     b10 1.2443 1.2997 1.3741
*     b11 1.3128 1.3664 1.4383
*     b12 1.3795 1.4314 1.5011
*     b13 1.4438 1.4941 1.5617
*     b14 1.5063 1.5550 1.6207
*     b15 1.5670 1.6143 1.6781
*     band 0 at 0.6 V 0.3768 GHz, band 15 at 1.2 V 1.6781 GHz, min overlap 46.3% of span
*     930 MHz: band 5 at Vctrl 0.9043 V, Kvco 284.3 MHz/V (+-50 mV); coarse Kvco over bands 185.1..345.6 MHz/V
*     at 930 MHz: bias+vco 462.2 uA (0.832 mW), clk_buf 306.9 uA (0.552 mW), vring 1.101 V
*     ck 10-90% rise/fall 59.4/53.7 ps (40 fF), ckb 51.7/46.9 ps, clk_out rise 85.1 ps (100 fF)
*   ss (run_vco.py ss): f [GHz] at Vctrl 0.6 / 0.9 / 1.2 V, band 0..15:
*     b0  0.3849 0.4603 0.5520
*     b1  0.4926 0.5614 0.6459
*     b2  0.5912 0.6549 0.7338
*     b3  0.6826 0.7422 0.8162
*     b4  0.7697 0.8259 0.8958
*     b5  0.8504 0.9036 0.9698
*     b6  0.9271 0.9776 1.0406
*     b7  0.9997 1.0478 1.1080
*     b8  1.0749 1.1205 1.1778
*     b9  1.1407 1.1844 1.2393
*     b10 1.2040 1.2460 1.2988
*     b11 1.2646 1.3051 1.3559
*     b12 1.3243 1.3632 1.4121
*     b13 1.3805 1.4180 1.4653
*     b14 1.4349 1.4712 1.5169
*     b15 1.4874 1.5224 1.5666
*     band 0 at 0.6 V 0.3849 GHz, band 15 at 1.2 V 1.5666 GHz, min overlap 30.6% of span
*     930 MHz: band 5 at Vctrl 1.0212 V, Kvco 220.7 MHz/V (+-50 mV); coarse Kvco over bands 132.1..278.5 MHz/V
*     at 930 MHz: bias+vco 468.3 uA (0.801 mW), clk_buf 296.4 uA (0.507 mW), vring 1.106 V
*     ck 10-90% rise/fall 74.8/67.5 ps (40 fF), ckb 64.8/58.0 ps, clk_out rise 102.0 ps (100 fF)
*   ff (run_vco.py ff): f [GHz] at Vctrl 0.6 / 0.9 / 1.2 V, band 0..15:
*     b0  0.3468 0.4533 0.6023
*     b1  0.4644 0.5652 0.7069
*     b2  0.5759 0.6716 0.8068
*     b3  0.6819 0.7731 0.9026
*     b4  0.7832 0.8704 0.9945
*     b5  0.8801 0.9636 1.0828
*     b6  0.9731 1.0533 1.1679
*     b7  1.0625 1.1396 1.2501
*     b8  1.1495 1.2239 1.3306
*     b9  1.2330 1.3047 1.4081
*     b10 1.3137 1.3831 1.4833
*     b11 1.3921 1.4593 1.5562
*     b12 1.4684 1.5334 1.6275
*     b13 1.5423 1.6054 1.6967
*     b14 1.6142 1.6754 1.7641
*     b15 1.6842 1.7436 1.8298
*     band 0 at 0.6 V 0.3468 GHz, band 15 at 1.2 V 1.8298 GHz, min overlap 53.3% of span
*     930 MHz: band 5 at Vctrl 0.8056 V, Kvco 321.3 MHz/V (+-50 mV); coarse Kvco over bands 242.7..425.9 MHz/V
*     at 930 MHz: bias+vco 467.6 uA (0.884 mW), clk_buf 314.8 uA (0.595 mW), vring 1.096 V
*     ck 10-90% rise/fall 49.5/43.7 ps (40 fF), ckb 42.9/39.2 ps, clk_out rise 71.3 ps (100 fF)
*   ss at -40 C (run_vco.py ss --temp -40 --bands 0,15): band 0 0.2017/0.2743/0.3859, band 15 1.0941/1.1407/1.2131 GHz
*   ff at 125 C (run_vco.py ff --temp 125 --bands 0,15): band 0 0.6057/0.7012/0.8139, band 15 2.1781/2.2176/2.2665 GHz
*   tt at -40 C (run_vco.py tt --temp -40 --bands 0,15): band 0 0.2518/0.3391/0.4668, band 15 1.3299/1.3831/1.4630 GHz
*   tt at 125 C (run_vco.py tt --temp 125 --bands 0,15): band 0 0.4737/0.5585/0.6603, band 15 1.7747/1.8126/1.8600 GHz
.subckt vco vdd vss vctrl ib_v2i kvco0 kvco1 band0 band1 band2 band3 ck ckb
xv2i vdd vss vctrl ib_v2i kvco0 kvco1 band0 band1 band2 band3 vring vco_v2i
xring vdd vss vring ck ckb vco_ring
.ends vco
