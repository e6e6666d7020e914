* vco (level): vco_v2i (control voltage and band code to ring current) and vco_ring (three-stage
* cross-coupled ring with full-swing outputs). Ports as the leaves; vring is internal.
* Ports: vdd vss vctrl ib_v2i kvco0 kvco1 band0 band1 band2 band3 fbyp ck ckb
*   fbyp: bypass of the V2I's bias-noise filter on the band mirror's gates (vco_v2i header): 1 = bypassed
*   (calibration: BIAS, band search, gain measurement, trim), 0 = filter in (from FINAL on: release, acquisition,
*   lock). The benches that measure curves, gain or band steps hold fbyp = 1; the filter carries no DC current,
*   so the locked DC point is the same.
*   vctrl 0.6..1.2 V, frequency rises with vctrl; ib_v2i: bias sinks 10 uA nominal from this pin
*   (vco_v2i's PMOS diode to vdd); kvco default code 2 (kvco1 = 1, kvco0 = 0); band 0..15 LSB first.
*   ck: 100 fF load (the divider's and the drawn phase selector's clock pins with the phase selector's
*   extracted wiring, 76.2 fF measured, taken as 80 fF, + 20 fF of wire between the blocks); ckb: clk_buf's
*   input + 60 fF (the phase selector's ckb pin with its wiring, 42.3 fF measured, taken as 45 fF, + 15 fF of
*   wire). Measured by the ck/ckb load bench (`build/venv/bin/python benches/vco/ck_load.py --corner tt`;
*   vco_ring header, failure note "vco: the clock-load estimate below the extracted load").
*
* Figures (schematic), from the vco bench: `signoff sim -j 1 signoff/ustapll.toml vco --corner CORNER --out DIR` (it
* runs benches/vco/vco_bench.py at both temperature ends of the band rows; python/ustapll/curves.py: bias en = 1,
* cptrim 8, default kvco code 2, fbyp 1, vctrl from a DC source through 5 kOhm with 2 pF at the pin, codes at their
* DC levels through 1 kOhm, ck 80 fF of clock pins and extracted wiring + 20 fF wire, ckb 45 fF + 15 fF + clk_buf,
* clk_buf into 100 fF; frequency from ck rising edges 4..12 after start-up, duty cycle of clk_out at vdd/2 over the
* same eight periods; Kvco = least-squares slope over 0.6 / 0.9 / 1.2 V). One run a corner on these blocks
* (vco_ring's 38 core devices as three devices of the earlier widths in parallel, m = 3, with 3 fF node loads;
* vco_v2i's output units three times as many with 72 + 27 B band units; a shared machine, two decks side by side,
* the temperatures one after the other): tt 3 min 35 s (372 s of CPU), ss 4 min 21 s (457 s), ff 3 min 47 s (402 s)
* of wall time. band_low, band_high and band_overlap met at all six corner-temperature points.
*   Summary (band 0 at 0.6 V, band 15 at 1.2 V, worst adjacent-band overlap as a share of the lower band's
*   span, clk_out duty cycle over all bands and the three vctrl points, Kvco over the bands):
*     tt/-40 C  0.2656 .. 1.4387 GHz, overlap 47.5 %, duty 48.2 .. 49.7 %, Kvco 173 .. 296 MHz/V
*     tt/125 C  0.3581 .. 1.4605 GHz, overlap 41.7 %, duty 49.5 .. 49.8 %, Kvco 138 .. 282 MHz/V
*     ss/-40 C  0.2225 .. 1.2316 GHz, overlap 48.2 %, duty 48.2 .. 49.5 %, Kvco 152 .. 254 MHz/V
*     ss/125 C  0.2969 .. 1.2499 GHz, overlap 44.2 %, duty 49.6 .. 49.9 %, Kvco 126 .. 250 MHz/V
*     ff/-40 C  0.3439 .. 1.7278 GHz, overlap 45.6 %, duty 47.5 .. 49.6 %, Kvco 192 .. 351 MHz/V
*     ff/125 C  0.4561 .. 1.7490 GHz, overlap 37.1 %, duty 48.3 .. 49.6 %, Kvco 148 .. 313 MHz/V
*   The top band's margin over 1.067 GHz is smallest at ss/-40 C: 1.2316 GHz, 15.4 % (17.1 % at ss/125 C,
*   34.8 % at tt/-40 C, 61.9 % at ff/-40 C). An extracted ring runs slower than its schematic, and this margin is
*   what it can spend; the ring is not drawn yet (an extracted ring runs at 0.45 to 0.8 of its schematic: the
*   margin covers the upper end of that only, as in the earlier designs: 15.8 % before the scale, 18.0 % with the
*   three-times-wide devices and 91 + 26 B).
*   933 MHz lies in band 8 / 6, 10 / 9, 5 / 4 (tt -40 / 125 C, ss -40 / 125 C, ff -40 / 125 C; the band that
*   puts it nearest vctrl 0.9 V), at vctrl 0.752 / 1.009, 0.939 / 0.904, 0.925 / 0.861 V, with Kvco there
*   212.9 / 194.4, 175.9 / 155.1, 274.1 / 237.0 MHz/V. Coverage of 0.800..1.067 GHz with at least 10 % overlap:
*   met at all six.
*   At 27 C (the bench's script by hand, `build/venv/bin/python benches/vco/vco_bench.py --header H --netlist N
*   --dir D --vdd V`, H from `python/ustapll/corner_header.py C --temp 27`, N the four leaf netlists; 2 min 1 s /
*   2 min 13 s / 2 min 52 s of wall time at tt / ss / ff), the band that puts each speed bin nearest vctrl 0.9 V,
*   vctrl there (piecewise linear through the three points) and that band's Kvco:
*     tt (1.8 V): 0.8000 GHz band 5 at 0.830 V, Kvco 224.0 MHz/V; 0.9333 GHz band 7 at 0.802 V, Kvco 206.0 MHz/V;
*       1.0667 GHz band 9 at 0.834 V, Kvco 191.3 MHz/V
*     ss (1.71 V): 0.8000 GHz band 7 at 0.855 V, Kvco 182.8 MHz/V; 0.9333 GHz band 9 at 0.983 V, Kvco 171.1 MHz/V;
*       1.0667 GHz band 12 at 0.884 V, Kvco 155.0 MHz/V
*     ff (1.89 V): 0.8000 GHz band 3 at 0.832 V, Kvco 280.2 MHz/V; 0.9333 GHz band 4 at 0.983 V, Kvco 265.7 MHz/V;
*       1.0667 GHz band 6 at 0.841 V, Kvco 241.2 MHz/V
*   Figures of the three-times-wide ring with 91 + 26 B band units (the blocks before these; not rerun on
*   these): the loop's lock in the jitter budget (`signoff sim -j 1 signoff/ustapll.toml budget --corner C`)
*   at band 6 / 8 / 4, vctrl 0.8299 / 0.8122 / 0.9829 V, Kvco 224.95 / 171.52 / 339.32 MHz/V at tt / ss / ff;
*   jitter 6.32 / 6.06 / 7.46 ps (10 ps row; 11.41 / 10.71 / 12.69 before the scale), the ring's devices 4.22 /
*   4.18 / 5.46 ps, the V2I's 4.55 / 4.26 / 4.82 ps; the VCO's open-loop phase noise at 1 MHz -94.55 / -94.78 /
*   -92.64 dBc/Hz (tt -89.66 before the scale); the ring's impulse sensitivity (kicks into a0) rms 1.72 / 1.61 /
*   1.85 ps/fC, mean -1.04 / -0.97 / -0.99 ps/fC; supply about 4.0 / 3.6 / 4.4 mW at lock (design arithmetic on
*   the earlier loop bench and the V2I's current). The jitter budget, the model and the loop benches were not
*   run on these blocks here; the total width, gate area and current of the ring's core are those of the scale,
*   so its noise arithmetic is unchanged (vco_ring header), but the lock bands, vctrl and Kvco have moved (above).
*   Supply: the ring current at the lock-like point of this plan, 339.7 uA at tt (band 7, vctrl 0.80 V,
*   vring held at 1.0 V; 299.9 uA ss/125 C, 395.5 uA ff/-40 C; the bypass bench's V2I deck, vco_v2i header),
*   against 327.2 uA on the design before (band 6, 0.84 V) and 113.1 uA before the scale (band 7, 0.79 V): about
*   +0.02 mW at tt over the design before, whose supply at lock was about 4.0 / 3.6 / 4.4 mW at tt / ss / ff
*   (design arithmetic on the earlier loop bench's 3.544 / 3.243 / 3.863 mW and the V2I's currents; the loop
*   bench was not run on these blocks), under 6 mW.
*   Kvco near 933 MHz by corner and temperature (the band above and its neighbours, MHz/V, from the tables below):
*     tt/-40 C  b7 220.9 (0.8377..0.9702 GHz), b8 212.9 (0.9071..1.0348 GHz), b9 205.9 (0.9740..1.0975 GHz)
*     tt/125 C  b5 204.1 (0.7866..0.9091 GHz), b6 194.4 (0.8576..0.9743 GHz), b7 185.7 (0.9252..1.0366 GHz)
*     ss/-40 C  b9 181.7 (0.8272..0.9362 GHz), b10 175.9 (0.8834..0.9889 GHz), b11 170.1 (0.9380..1.0401 GHz)
*     ss/125 C  b8 161.1 (0.8380..0.9347 GHz), b9 155.1 (0.8914..0.9845 GHz), b10 149.4 (0.9428..1.0324 GHz)
*     ff/-40 C  b4 286.3 (0.7647..0.9365 GHz), b5 274.1 (0.8574..1.0219 GHz), b6 262.4 (0.9464..1.1038 GHz)
*     ff/125 C  b3 251.7 (0.7829..0.9339 GHz), b4 237.0 (0.8773..1.0195 GHz), b5 224.3 (0.9662..1.1007 GHz)
*   tt/-40 C (vdd 1.8 V), f [GHz] at vctrl 0.6 / 0.9 / 1.2 V and Kvco [MHz/V] by band:
*     b0  0.2656 0.3379 0.4434   Kvco 296.4
*     b1  0.3582 0.4271 0.5283   Kvco 283.4
*     b2  0.4467 0.5126 0.6094   Kvco 271.3
*     b3  0.5316 0.5947 0.6871   Kvco 259.0
*     b4  0.6130 0.6731 0.7620   Kvco 248.3
*     b5  0.6907 0.7486 0.8340   Kvco 238.8
*     b6  0.7657 0.8212 0.9034   Kvco 229.5
*     b7  0.8377 0.8911 0.9702   Kvco 220.9
*     b8  0.9071 0.9589 1.0348   Kvco 212.9
*     b9  0.9740 1.0236 1.0975   Kvco 205.9
*     b10 1.0386 1.0867 1.1586   Kvco 200.1
*     b11 1.1013 1.1480 1.2180   Kvco 194.6
*     b12 1.1623 1.2079 1.2755   Kvco 188.7
*     b13 1.2218 1.2658 1.3314   Kvco 182.7
*     b14 1.2792 1.3219 1.3857   Kvco 177.4
*     b15 1.3350 1.3765 1.4387   Kvco 172.8
*   tt/125 C (vdd 1.8 V), f [GHz] at vctrl 0.6 / 0.9 / 1.2 V and Kvco [MHz/V] by band:
*     b0  0.3581 0.4355 0.5272   Kvco 281.8
*     b1  0.4568 0.5279 0.6130   Kvco 260.3
*     b2  0.5476 0.6137 0.6933   Kvco 242.8
*     b3  0.6323 0.6941 0.7691   Kvco 228.1
*     b4  0.7117 0.7700 0.8409   Kvco 215.3
*     b5  0.7866 0.8417 0.9091   Kvco 204.1
*     b6  0.8576 0.9100 0.9743   Kvco 194.4
*     b7  0.9252 0.9751 1.0366   Kvco 185.7
*     b8  0.9898 1.0383 1.0965   Kvco 177.9
*     b9  1.0516 1.0974 1.1541   Kvco 170.9
*     b10 1.1109 1.1550 1.2096   Kvco 164.5
*     b11 1.1681 1.2106 1.2632   Kvco 158.5
*     b12 1.2232 1.2641 1.3149   Kvco 152.9
*     b13 1.2764 1.3158 1.3650   Kvco 147.7
*     b14 1.3277 1.3660 1.4135   Kvco 142.9
*     b15 1.3775 1.4145 1.4605   Kvco 138.5
*   ss/-40 C (vdd 1.71 V), f [GHz] at vctrl 0.6 / 0.9 / 1.2 V and Kvco [MHz/V] by band:
*     b0  0.2225 0.2830 0.3749   Kvco 253.9
*     b1  0.3006 0.3585 0.4470   Kvco 244.0
*     b2  0.3758 0.4314 0.5161   Kvco 233.8
*     b3  0.4481 0.5013 0.5826   Kvco 224.2
*     b4  0.5173 0.5685 0.6468   Kvco 215.8
*     b5  0.5841 0.6332 0.7085   Kvco 207.4
*     b6  0.6483 0.6956 0.7681   Kvco 199.8
*     b7  0.7101 0.7557 0.8256   Kvco 192.5
*     b8  0.7697 0.8142 0.8818   Kvco 186.7
*     b9  0.8272 0.8700 0.9362   Kvco 181.7
*     b10 0.8834 0.9250 0.9889   Kvco 175.9
*     b11 0.9380 0.9781 1.0401   Kvco 170.1
*     b12 0.9907 1.0296 1.0899   Kvco 165.2
*     b13 1.0420 1.0797 1.1383   Kvco 160.5
*     b14 1.0917 1.1285 1.1856   Kvco 156.4
*     b15 1.1403 1.1761 1.2316   Kvco 152.1
*   ss/125 C (vdd 1.71 V), f [GHz] at vctrl 0.6 / 0.9 / 1.2 V and Kvco [MHz/V] by band:
*     b0  0.2969 0.3652 0.4471   Kvco 250.3
*     b1  0.3808 0.4436 0.5201   Kvco 232.2
*     b2  0.4583 0.5168 0.5886   Kvco 217.1
*     b3  0.5306 0.5856 0.6534   Kvco 204.6
*     b4  0.5987 0.6506 0.7148   Kvco 193.5
*     b5  0.6630 0.7122 0.7733   Kvco 183.9
*     b6  0.7241 0.7710 0.8293   Kvco 175.4
*     b7  0.7823 0.8271 0.8830   Kvco 167.8
*     b8  0.8380 0.8816 0.9347   Kvco 161.1
*     b9  0.8914 0.9326 0.9845   Kvco 155.1
*     b10 0.9428 0.9825 1.0324   Kvco 149.4
*     b11 0.9923 1.0306 1.0787   Kvco 144.1
*     b12 1.0401 1.0770 1.1236   Kvco 139.2
*     b13 1.0862 1.1219 1.1670   Kvco 134.6
*     b14 1.1308 1.1654 1.2091   Kvco 130.4
*     b15 1.1741 1.2076 1.2499   Kvco 126.4
*   ff/-40 C (vdd 1.89 V), f [GHz] at vctrl 0.6 / 0.9 / 1.2 V and Kvco [MHz/V] by band:
*     b0  0.3439 0.4316 0.5545   Kvco 350.9
*     b1  0.4575 0.5403 0.6570   Kvco 332.5
*     b2  0.5650 0.6436 0.7545   Kvco 315.8
*     b3  0.6675 0.7419 0.8473   Kvco 299.8
*     b4  0.7647 0.8355 0.9365   Kvco 286.3
*     b5  0.8574 0.9252 1.0219   Kvco 274.1
*     b6  0.9464 1.0111 1.1038   Kvco 262.4
*     b7  1.0315 1.0937 1.1828   Kvco 252.0
*     b8  1.1134 1.1735 1.2586   Kvco 242.0
*     b9  1.1921 1.2494 1.3319   Kvco 232.9
*     b10 1.2678 1.3231 1.4032   Kvco 225.7
*     b11 1.3410 1.3946 1.4723   Kvco 218.8
*     b12 1.4121 1.4641 1.5391   Kvco 211.8
*     b13 1.4811 1.5313 1.6039   Kvco 204.7
*     b14 1.5478 1.5964 1.6667   Kvco 198.1
*     b15 1.6124 1.6595 1.7278   Kvco 192.2
*   ff/125 C (vdd 1.89 V), f [GHz] at vctrl 0.6 / 0.9 / 1.2 V and Kvco [MHz/V] by band:
*     b0  0.4561 0.5426 0.6439   Kvco 312.9
*     b1  0.5736 0.6531 0.7469   Kvco 288.9
*     b2  0.6820 0.7556 0.8433   Kvco 268.8
*     b3  0.7829 0.8515 0.9339   Kvco 251.7
*     b4  0.8773 0.9418 1.0195   Kvco 237.0
*     b5  0.9662 1.0270 1.1007   Kvco 224.3
*     b6  1.0503 1.1081 1.1781   Kvco 213.0
*     b7  1.1303 1.1852 1.2521   Kvco 203.0
*     b8  1.2065 1.2598 1.3229   Kvco 194.0
*     b9  1.2794 1.3295 1.3908   Kvco 185.7
*     b10 1.3492 1.3973 1.4561   Kvco 178.2
*     b11 1.4162 1.4623 1.5189   Kvco 171.1
*     b12 1.4806 1.5250 1.5795   Kvco 164.8
*     b13 1.5426 1.5854 1.6379   Kvco 158.7
*     b14 1.6025 1.6437 1.6944   Kvco 153.2
*     b15 1.6603 1.7000 1.7490   Kvco 147.9
*   Temperature range of a calibrated loop (`build/venv/bin/python benches/vco/lock_range.py --header H --netlist
*   N --dir D --vdd V` with H from `python/ustapll/corner_header.py C` and vdd 1.8 / 1.71 / 1.89 V, N the four leaf
*   netlists; the band picked at 27 C as the one that puts the speed bin nearest vctrl 0.9 V, its curve then
*   measured at -40, -20, 0, 27, 50, 75, 100, 125 C; schematic), vctrl at -40 / 27 / 125 C:
*     tt (1.8 V): 0.800 GHz band 5 1.0807 / 0.8297 / 0.6728 V; 0.9333 GHz band 7 1.0600 / 0.8015 / 0.6487 V; 1.0667
*       GHz band 9 1.0751 / 0.8340 / 0.6990 V
*     ss (1.71 V): 0.800 GHz band 7 1.0902 / 0.8545 / 0.7185 V; 0.9333 GHz band 9 1.1867 / 0.9834 / 0.9039 V;
*       1.0667 GHz band 12 1.0847 / 0.8841 / 0.8162 V
*     ff (1.89 V): 0.800 GHz band 3 1.0653 / 0.8317 / 0.6749 V; 0.9333 GHz band 4 1.1905 / 0.9827 / 0.8604 V;
*       1.0667 GHz band 6 1.0798 / 0.8412 / 0.6850 V
*   Every bin inside 0.6..1.2 V from -40 to 125 C at all three corners (lock_range_all_low_c / _high_c -40.0 /
*   125.0); one core each, 522 / 535 / 659 s of CPU (8 min 46 s / 9 min 2 s / 11 min 40 s of wall time). The
*   narrowest: 0.9333 GHz at the cold end at ss (1.1867 V, 13 mV below 1.2 V) and ff (1.1905 V, 10 mV below),
*   where the 27 C lock lands near 0.98 V; at the hot end 0.9333 GHz at tt keeps 49 mV above 0.6 V. On the
*   design before (three-times-wide core devices) 0.9333 GHz at tt held only to 110.6 C (its paragraph below).
*   The design before this one (the 38 core devices three times as wide, 3.0/9.0 um ring inverters, 91 + 26 B
*   band units; commit 351bb97's blocks; the same bench, figures not rerun): band 0 at 0.6 V / band 15 at 1.2 V
*   0.3171 / 1.4825 GHz (tt/-40 C), 0.4547 / 1.5388 GHz (tt/125 C), 0.2506 / 1.2590 GHz (ss/-40 C, 18.0 % over
*   1.067 GHz), 0.3761 / 1.3161 GHz (ss/125 C), 0.4233 / 1.7926 GHz (ff/-40 C), 0.5813 / 1.8403 GHz (ff/125 C);
*   933 MHz in band 7 / 5, 10 / 8, 4 / 3 (tt, ss, ff at -40 / 125 C) with Kvco there 228 / 208, 184 / 166, 292 /
*   253 MHz/V; band 7 at 0.9 V at tt rose +13.3 % from -40 to 125 C (+9.4 % now, as in the earlier design), and
*   its lock range at tt was -40 .. 110.6 C for 0.9333 GHz and -40 .. 120.3 C for 1.0667 GHz (failure note "vco:
*   the scaled oscillator's vctrl drifts out of its window at 125 C").
*   The earlier design (1.0/3.0 um ring with 1 fF node loads, 24 + 9 B band units; the same bench, figures not
*   rerun): band 0 at 0.6 V / band 15 at 1.2 V 0.2666 / 1.4438 GHz (tt/-40 C), 0.3584 / 1.4650 GHz (tt/125 C),
*   0.2234 / 1.2361 GHz (ss/-40 C, 15.8 % over 1.067 GHz), 0.4569 / 1.7538 GHz (ff/125 C); 933 MHz in band 8 / 6
*   (tt), 10 / 9 (ss), 5 / 4 (ff) with Kvco there 220 / 201, 182 / 160, 284 / 245 MHz/V; the budget's lock at
*   tt / ss / ff on band 7 / 9 / 5 at vctrl 0.7938 / 0.8690 / 0.9039 V, Kvco 206.3 / 167.7 / 313.5 MHz/V.
*   This design's band ends lie 0.3 to 0.4 % below those of the earlier design at the same points (three earlier
*   rings side by side; what makes the small offset was not isolated).
*   Not run: gain codes other than 2 in this bench (the band rows are specified at the reset gain code; no bench
*   measures the other codes now: the model bench runs python/ustapll/measure.py with vco_gains=False, i.e. the
*   reset gain code only); mismatch (no bench of the VCO runs mismatch samples: the rows are at the process
*   corners).
.subckt vco vdd vss vctrl ib_v2i kvco0 kvco1 band0 band1 band2 band3 fbyp ck ckb
xv2i vdd vss vctrl ib_v2i kvco0 kvco1 band0 band1 band2 band3 fbyp vring vco_v2i
xring vdd vss vring ck ckb vco_ring
.ends vco
