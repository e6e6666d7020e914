* vco (level): vco_v2i (control voltage and band code to ring current) and vco_ring (three-stage
* cross-coupled ring with full-swing outputs). Ports as the leaves; vring is internal.
*   vctrl 0.6..1.2 V, frequency rises with vctrl; ib_v2i: bias sinks 10 uA nominal from this pin
*   (vco_v2i's PMOS diode to vdd); kvco default code 2 (kvco1 = 1, kvco0 = 0); band 0..15 LSB first.
*   ck: 40 fF load assumed (divider + phase selector estimate); ckb: clk_buf input + 25 fF.
*
* Figures (schematic), from python3 benches/vco/run_vco.py CORNER --jobs 2 --drops (bias en = 1,
* cptrim = 8, default kvco code, Vctrl through 5 kOhm with 2 pF bypass, codes from sky130_fd_sc_hd__buf_2,
* ck 40 fF, ckb clk_buf + 25 fF, clk_buf 100 fF; 20 cycles counted after 8), with the drain-switched
* vco_v2i (series PMOS switch per group; the gate-switched first cut is in
* docs/failures/vco-band-switch-glitch.md). "drop" is the mean of d<group> - vring over the count window.
*   tt (run_vco.py tt --jobs 2 --drops): f [GHz] at Vctrl 0.6 / 0.9 / 1.2 V, band 0..15:
*     b0  0.3766 0.4677 0.5837
*     b1  0.4861 0.5702 0.6793
*     b2  0.5876 0.6666 0.7698
*     b3  0.6832 0.7579 0.8560
*     b4  0.7738 0.8448 0.9384
*     b5  0.8600 0.9277 1.0173
*     b6  0.9424 1.0072 1.0931
*     b7  1.0214 1.0835 1.1662
*     b8  1.0973 1.1570 1.2367
*     b9  1.1705 1.2280 1.3049
*     b10 1.2411 1.2966 1.3710
*     b11 1.3094 1.3630 1.4350
*     b12 1.3755 1.4274 1.4972
*     b13 1.4396 1.4899 1.5576
*     b14 1.5019 1.5507 1.6165
*     b15 1.5624 1.6098 1.6737
*     band 0 at 0.6 V 0.3766 GHz, band 15 at 1.2 V 1.6737 GHz, min overlap 47.1% of span
*     930 MHz: band 5 at Vctrl 0.9072 V, Kvco 285.2 MHz/V (+-50 mV); coarse Kvco over bands 185.5..345.2 MHz/V
*     at 930 MHz: bias+vco 462.4 uA (0.832 mW), clk_buf 306.9 uA (0.552 mW), vring 1.101 V
*     ck 10-90% rise/fall 60.1/53.5 ps (40 fF), ckb 51.2/46.4 ps, clk_out rise 84.7 ps (100 fF)
*     band 15 at 1.2 V: vring 1.308 V, series-switch drop 15.5 mV
*   ss (run_vco.py ss --jobs 2 --drops): f [GHz] at Vctrl 0.6 / 0.9 / 1.2 V, band 0..15:
*     b0  0.3844 0.4604 0.5521
*     b1  0.4918 0.5611 0.6458
*     b2  0.5901 0.6543 0.7333
*     b3  0.6814 0.7413 0.8155
*     b4  0.7668 0.8231 0.8932
*     b5  0.8472 0.9005 0.9670
*     b6  0.9234 0.9740 1.0373
*     b7  0.9959 1.0441 1.1045
*     b8  1.0651 1.1111 1.1690
*     b9  1.1312 1.1753 1.2309
*     b10 1.1947 1.2370 1.2904
*     b11 1.2557 1.2964 1.3478
*     b12 1.3144 1.3536 1.4032
*     b13 1.3711 1.4089 1.4567
*     b14 1.4258 1.4622 1.5084
*     b15 1.4786 1.5138 1.5585
*     band 0 at 0.6 V 0.3844 GHz, band 15 at 1.2 V 1.5585 GHz, min overlap 36.0% of span
*     930 MHz: band 5 at Vctrl 1.0344 V, Kvco 222.1 MHz/V (+-50 mV); coarse Kvco over bands 133.1..279.4 MHz/V
*     at 930 MHz: bias+vco 468.8 uA (0.802 mW), clk_buf 296.4 uA (0.507 mW), vring 1.106 V
*     ck 10-90% rise/fall 74.5/68.1 ps (40 fF), ckb 64.6/58.9 ps, clk_out rise 102.0 ps (100 fF)
*     band 15 at 1.2 V: vring 1.340 V, series-switch drop 15.1 mV
*   ff (run_vco.py ff --jobs 2 --drops): f [GHz] at Vctrl 0.6 / 0.9 / 1.2 V, band 0..15:
*     b0  0.3467 0.4530 0.6015
*     b1  0.4635 0.5642 0.7058
*     b2  0.5744 0.6703 0.8056
*     b3  0.6803 0.7718 0.9014
*     b4  0.7815 0.8690 0.9934
*     b5  0.8786 0.9624 1.0819
*     b6  0.9718 1.0522 1.1672
*     b7  1.0614 1.1388 1.2495
*     b8  1.1477 1.2222 1.3291
*     b9  1.2311 1.3029 1.4064
*     b10 1.3117 1.3812 1.4814
*     b11 1.3899 1.4572 1.5542
*     b12 1.4657 1.5308 1.6250
*     b13 1.5393 1.6025 1.6939
*     b14 1.6109 1.6722 1.7610
*     b15 1.6806 1.7401 1.8265
*     band 0 at 0.6 V 0.3467 GHz, band 15 at 1.2 V 1.8265 GHz, min overlap 53.6% of span
*     930 MHz: band 5 at Vctrl 0.8095 V, Kvco 325.8 MHz/V (+-50 mV); coarse Kvco over bands 243.1..424.8 MHz/V
*     at 930 MHz: bias+vco 467.5 uA (0.884 mW), clk_buf 315.0 uA (0.595 mW), vring 1.096 V
*     ck 10-90% rise/fall 49.9/43.7 ps (40 fF), ckb 42.9/39.0 ps, clk_out rise 71.2 ps (100 fF)
*     band 15 at 1.2 V: vring 1.289 V, series-switch drop 16.5 mV
*   ss at -40 C (run_vco.py ss --temp -40 --bands 0,15 --jobs 2 --drops): band 0 0.2017/0.2742/0.3854, band 15 1.0910/1.1376/1.2101 GHz;
*     band 15 at 1.2 V: vring 1.312 V, series-switch drop 13.8 mV
*   ff at 125 C (run_vco.py ff --temp 125 --bands 0,15 --jobs 2 --drops): band 0 0.6209/0.7149/0.8258, band 15 2.1734/2.2130/2.2621 GHz;
*     band 15 at 1.2 V: vring 1.370 V, series-switch drop 18.3 mV
*   tt at -40 C (run_vco.py tt --temp -40 --bands 0,15 --jobs 1 --drops): band 0 0.2517/0.3389/0.4662, band 15 1.3267/1.3801/1.4600 GHz;
*     band 15 at 1.2 V: vring 1.294 V, series-switch drop 15.3 mV
*   tt at 125 C (run_vco.py tt --temp 125 --bands 0,15 --jobs 1 --drops): band 0 0.4759/0.5609/0.6623, band 15 1.7674/1.8055/1.8532 GHz;
*     band 15 at 1.2 V: vring 1.339 V, series-switch drop 16.5 mV
*   Coverage (0.800..1.067 GHz needed, bands overlapping by >= 10 %): met at tt, ss, ff (coverage_ok = 1)
*   and, from bands 0 and 15 only, at ss/-40 C and ff/125 C. Against the gate-switched first cut (same
*   commands) the table moved by -0.29..-0.04 % (tt), -0.91..+0.02 % (ss), -0.26..-0.03 % (ff); Kvco at
*   930 MHz by +0.3 % (tt, was 284.3), +0.6 % (ss, 220.7), +1.4 % (ff, 321.3 MHz/V); the smallest overlap
*   rose from 46.3 / 30.6 / 53.3 % to 47.1 / 36.0 / 53.6 % (tt / ss / ff; the old tt and ss minimum
*   was at bands 7/8, where band3 switched at its gate). At ff/125 C band 0 rose by 2.5 % (0.6057 -> 0.6209 GHz
*   at 0.6 V): off-state leakage of the series switches into vring (about 1.5 uA at ff/125 C, see the
*   vco_v2i header); band 15 at 1.2 V fell by 0.25 % at ss/-40 C (1.2131 -> 1.2101 GHz).
.subckt vco vdd vss vctrl ib_v2i kvco0 kvco1 band0 band1 band2 band3 ck ckb
xv2i vdd vss vctrl ib_v2i kvco0 kvco1 band0 band1 band2 band3 vring vco_v2i
xring vdd vss vring ck ckb vco_ring
.ends vco
