* vco (level): vco_v2i (control voltage and band code to ring current) and vco_ring (three-stage
* cross-coupled ring with full-swing outputs). Ports as the leaves; vring is internal.
* Ports: vdd vss vctrl ib_v2i kvco0 kvco1 band0 band1 band2 band3 fbyp ck ckb
*   fbyp: bypass of the V2I's bias-noise filter on the band mirror's gates (vco_v2i header): 1 = bypassed
*   (calibration: BIAS, band search, gain measurement, trim), 0 = filter in (from FINAL on: release, acquisition,
*   lock). The benches that measure curves, gain or band steps hold fbyp = 1; the filter carries no DC current,
*   so the locked DC point is the same.
*   vctrl 0.6..1.2 V, frequency rises with vctrl; ib_v2i: bias sinks 10 uA nominal from this pin
*   (vco_v2i's PMOS diode to vdd); kvco default code 2 (kvco1 = 1, kvco0 = 0); band 0..15 LSB first.
*   ck: 50 fF load (divider and phase selector clock pins 30 fF + 20 fF wire); ckb: clk_buf input + 25 fF.
*
* Figures (schematic), from the vco bench: `signoff sim signoff/ustapll.toml vco --corner CORNER` (it runs
* benches/vco/vco_bench.py at both temperature ends of the band rows; one deck, benches/vco/curves.py: bias
* en = 1, cptrim 8, default kvco code 2, vctrl from a DC source through 5 kOhm with 2 pF at the pin, codes from
* sky130_fd_sc_hd__buf_2 through 1 kOhm, ck 30 fF of clock pins + 20 fF wire, ckb 10 fF + 15 fF + clk_buf,
* clk_buf into 100 fF; frequency from ck rising edges 4..12 after start-up, duty cycle of clk_out at vdd/2
* over the same eight periods; Kvco = least-squares slope over 0.6 / 0.9 / 1.2 V).
*   Summary (band 0 at 0.6 V, band 15 at 1.2 V, worst adjacent-band overlap as a share of the lower band's
*   span, clk_out duty cycle over all bands and the three vctrl points, Kvco over the bands):
*     tt/-40 C  0.2667 .. 1.4569 GHz, overlap 48.0 %, duty 49.3 .. 49.9 %, Kvco 180 .. 306 MHz/V
*     tt/125 C  0.3584 .. 1.4767 GHz, overlap 42.1 %, duty 49.9 .. 50.9 %, Kvco 142 .. 290 MHz/V
*     ss/-40 C  0.2234 .. 1.2466 GHz, overlap 48.8 %, duty 49.3 .. 49.9 %, Kvco 159 .. 262 MHz/V
*     ss/125 C  0.2970 .. 1.2614 GHz, overlap 45.3 %, duty 50.1 .. 51.3 %, Kvco 130 .. 258 MHz/V
*     ff/-40 C  0.3451 .. 1.7525 GHz, overlap 45.7 %, duty 48.6 .. 49.7 %, Kvco 200 .. 362 MHz/V
*     ff/125 C  0.4568 .. 1.7727 GHz, overlap 36.7 %, duty 49.7 .. 50.0 %, Kvco 152 .. 322 MHz/V
*   After the V2I's band-gate filter (fbyp 1 in the bench; tt only, ss and ff not rerun): tt/-40 C 0.2667 ..
*     1.4434 GHz, overlap 49.3 %, duty 49.3 .. 49.8 %, Kvco 179 .. 306 MHz/V; tt/125 C 0.3584 .. 1.4649 GHz,
*     overlap 43.3 %, duty 49.8 .. 50.9 %, Kvco 143 .. 290 MHz/V. The top bands read up to 0.93 % lower (band 15
*     at 1.2 V), band 0 is unchanged: the bench starts each point with the ring stopped, and the start's step
*     on the band groups' drains couples into the filter node, which the bypass clears with about 0.12 us
*     while the bench counts edges within tens of ns (failure note "vco_v2i: the band-gate filter with its
*     bypass"). The tables below are from before the filter.
*   933 MHz lies in band 8 / 6 (tt -40 / 125 C), 10 / 9 (ss), 5 / 4 (ff), with Kvco there 222 / 201,
*   183 / 160, 285 / 245 MHz/V. Coverage of 0.800..1.067 GHz with at least 10 % overlap: met at all six.
*   tt/-40 C, f [GHz] at vctrl 0.6 / 0.9 / 1.2 V and Kvco [MHz/V] by band:
*     b0  0.2667 0.3410 0.4500   Kvco 305.6
*     b1  0.3591 0.4301 0.5346   Kvco 292.5
*     b2  0.4475 0.5155 0.6157   Kvco 280.4
*     b3  0.5326 0.5977 0.6936   Kvco 268.3
*     b4  0.6142 0.6765 0.7687   Kvco 257.6
*     b5  0.6925 0.7524 0.8412   Kvco 247.8
*     b6  0.7681 0.8256 0.9110   Kvco 238.3
*     b7  0.8409 0.8963 0.9788   Kvco 229.8
*     b8  0.9112 0.9650 1.0443   Kvco 221.9
*     b9  0.9793 1.0309 1.1079   Kvco 214.4
*     b10 1.0453 1.0951 1.1698   Kvco 207.5
*     b11 1.1093 1.1576 1.2301   Kvco 201.4
*     b12 1.1715 1.2184 1.2891   Kvco 196.0
*     b13 1.2322 1.2779 1.3462   Kvco 190.1
*     b14 1.2914 1.3357 1.4022   Kvco 184.7
*     b15 1.3491 1.3922 1.4569   Kvco 179.7
*   tt/125 C:
*     b0  0.3584 0.4380 0.5324   Kvco 290.0
*     b1  0.4571 0.5304 0.6182   Kvco 268.6
*     b2  0.5483 0.6166 0.6988   Kvco 250.8
*     b3  0.6335 0.6974 0.7750   Kvco 235.7
*     b4  0.7136 0.7739 0.8473   Kvco 222.8
*     b5  0.7894 0.8464 0.9160   Kvco 211.1
*     b6  0.8613 0.9154 0.9818   Kvco 200.9
*     b7  0.9298 0.9814 1.0450   Kvco 192.0
*     b8  0.9954 1.0456 1.1057   Kvco 183.9
*     b9  1.0583 1.1056 1.1641   Kvco 176.4
*     b10 1.1188 1.1642 1.2205   Kvco 169.5
*     b11 1.1771 1.2208 1.2751   Kvco 163.3
*     b12 1.2333 1.2754 1.3278   Kvco 157.5
*     b13 1.2877 1.3283 1.3789   Kvco 152.1
*     b14 1.3403 1.3795 1.4285   Kvco 147.0
*     b15 1.3913 1.4293 1.4767   Kvco 142.2
*   ss/-40 C (vdd 1.71 V):
*     b0  0.2234 0.2855 0.3803   Kvco 261.5
*     b1  0.3014 0.3609 0.4523   Kvco 251.5
*     b2  0.3763 0.4337 0.5215   Kvco 241.9
*     b3  0.4488 0.5038 0.5881   Kvco 232.2
*     b4  0.5184 0.5712 0.6525   Kvco 223.4
*     b5  0.5854 0.6363 0.7145   Kvco 215.1
*     b6  0.6501 0.6990 0.7746   Kvco 207.4
*     b7  0.7125 0.7599 0.8328   Kvco 200.4
*     b8  0.7730 0.8189 0.8891   Kvco 193.6
*     b9  0.8316 0.8756 0.9442   Kvco 187.7
*     b10 0.8883 0.9312 0.9978   Kvco 182.5
*     b11 0.9436 0.9853 1.0498   Kvco 177.1
*     b12 0.9976 1.0379 1.1007   Kvco 171.9
*     b13 1.0500 1.0893 1.1504   Kvco 167.4
*     b14 1.1012 1.1394 1.1990   Kvco 163.0
*     b15 1.1513 1.1885 1.2466   Kvco 158.8
*   ff/125 C (vdd 1.89 V):
*     b0  0.4568 0.5455 0.6501   Kvco 322.2
*     b1  0.5744 0.6561 0.7532   Kvco 298.0
*     b2  0.6832 0.7592 0.8499   Kvco 277.8
*     b3  0.7847 0.8559 0.9412   Kvco 260.7
*     b4  0.8803 0.9470 1.0275   Kvco 245.4
*     b5  0.9704 1.0334 1.1097   Kvco 232.2
*     b6  1.0559 1.1156 1.1882   Kvco 220.5
*     b7  1.1373 1.1941 1.2633   Kvco 210.1
*     b8  1.2149 1.2700 1.3354   Kvco 200.7
*     b9  1.2895 1.3413 1.4046   Kvco 191.9
*     b10 1.3609 1.4105 1.4713   Kvco 183.9
*     b11 1.4297 1.4773 1.5356   Kvco 176.5
*     b12 1.4959 1.5416 1.5978   Kvco 169.8
*     b13 1.5599 1.6039 1.6579   Kvco 163.5
*     b14 1.6216 1.6640 1.7161   Kvco 157.5
*     b15 1.6814 1.7223 1.7727   Kvco 152.1
*   (ss/125 C and ff/-40 C: the same command; tables in its output.)
*   Temperature range of a calibrated loop (`build/venv/bin/python benches/vco/lock_range.py --header H
*   --netlist N --dir D --vdd 1.8` with H the tt header, N the four leaf netlists; band picked at 27 C as the
*   one that puts the speed bin nearest vctrl 0.9 V, its curve then measured at -40, -20, 0, 27, 50, 75, 100,
*   125 C): tt, 0.800 GHz in band 5 needs vctrl 1.061 / 0.812 / 0.656 V at -40 / 27 / 125 C; 0.9333 GHz in
*   band 7 1.035 / 0.774 / 0.620 V; 1.0667 GHz in band 9 1.039 / 0.791 / 0.653 V: all three stay inside
*   0.6..1.2 V from -40 to 125 C. vctrl moves by about +0.26 V from 27 to -40 C and -0.15 V from 27 to 125 C,
*   so a loop calibrated at 27 C with vctrl between 0.75 and 0.94 V keeps the window over -40..125 C.
*   Before the bias's temperature branch and the output latch (same bench, first version of these blocks):
*   duty 35.1..45.3 % (tt/-40 C), 26.2..49.7 % (tt/125 C), 36.5..46.3 % (ss/-40 C), 34.1..52.1 %
*   (ss/125 C), 32.7..44.2 % (ff/-40 C), 18.3..46.4 % (ff/125 C); band 0 / 15 0.2519 / 1.4733 GHz (tt/-40 C),
*   0.4760 / 1.8624 GHz (tt/125 C), 0.2020 / 1.2201 (ss/-40 C), 0.6210 / 2.2789 GHz (ff/125 C). The heavier
*   restorer NMOS (3.0 um, vco_ring) lowered the frequency at a code by about 10 %, and Kvco with it (933 MHz
*   at tt/27 C was band 5 at 285 MHz/V; now band 7, per lock_range.py at 27 C, whose Kvco it does not print;
*   bands 6..8 read 201..238 MHz/V at tt/-40 and 125 C).
*   Not run, and no reason was recorded: the band-step settling and vco_v2i DC benches (run_band_step.py,
*   run_v2i_dc.py) on these blocks; gain codes other than 2 in this bench (benches/model/measure.py measures
*   codes 0..3 at the gain band for the model); mismatch.
.subckt vco vdd vss vctrl ib_v2i kvco0 kvco1 band0 band1 band2 band3 fbyp ck ckb
xv2i vdd vss vctrl ib_v2i kvco0 kvco1 band0 band1 band2 band3 fbyp vring vco_v2i
xring vdd vss vring ck ckb vco_ring
.ends vco
