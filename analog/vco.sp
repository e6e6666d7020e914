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
* Figures (schematic), from the vco bench: `signoff sim -j 1 signoff/ustapll.toml vco --corner CORNER` (it runs
* benches/vco/vco_bench.py at both temperature ends of the band rows; benches/vco/curves.py: bias en = 1,
* cptrim 8, default kvco code 2, fbyp 1, vctrl from a DC source through 5 kOhm with 2 pF at the pin, codes from
* sky130_fd_sc_hd__buf_2 through 1 kOhm, ck 80 fF of clock pins and extracted wiring + 20 fF wire, ckb 45 fF +
* 15 fF + clk_buf, clk_buf into 100 fF; frequency from ck rising edges 4..12 after start-up, duty cycle of
* clk_out at vdd/2 over the same eight periods; Kvco = least-squares slope over 0.6 / 0.9 / 1.2 V). One run a
* corner on these blocks (vco_ring's core three times as wide with 3 fF node loads, vco_v2i's output units three
* times as many with 91 + 26 B band units; a shared machine, two decks side by side): tt 6 min 50 s, ss 8 min 47 s,
* ff 10 min 5 s of wall time.
*   Summary (band 0 at 0.6 V, band 15 at 1.2 V, worst adjacent-band overlap as a share of the lower band's
*   span, clk_out duty cycle over all bands and the three vctrl points, Kvco over the bands):
*     tt/-40 C  0.3171 .. 1.4825 GHz, overlap 49.3 %, duty 48.2 .. 49.6 %, Kvco 180 .. 295 MHz/V
*     tt/125 C  0.4547 .. 1.5388 GHz, overlap 43.7 %, duty 49.5 .. 49.7 %, Kvco 143 .. 278 MHz/V
*     ss/-40 C  0.2506 .. 1.2590 GHz, overlap 50.0 %, duty 48.1 .. 49.5 %, Kvco 161 .. 251 MHz/V
*     ss/125 C  0.3761 .. 1.3161 GHz, overlap 46.3 %, duty 49.6 .. 49.9 %, Kvco 132 .. 246 MHz/V
*     ff/-40 C  0.4233 .. 1.7926 GHz, overlap 47.6 %, duty 47.4 .. 49.4 %, Kvco 200 .. 349 MHz/V
*     ff/125 C  0.5813 .. 1.8403 GHz, overlap 39.3 %, duty 48.2 .. 49.3 %, Kvco 149 .. 310 MHz/V
*   The top band's margin over 1.067 GHz is smallest at ss/-40 C: 1.2590 GHz, 18.0 % (23.3 % at
*   ss/125 C, 38.9 % at tt/-40 C). An extracted ring runs slower than its schematic, and this margin is what
*   it can spend; the ring is not drawn yet (an extracted ring runs at 0.45 to 0.8 of its schematic: the margin
*   covers the upper end of that only, as before the scale).
*   933 MHz lies in band 7 / 5, 10 / 8, 4 / 3 (tt -40 / 125 C, ss -40 / 125 C, ff -40 / 125 C; the band
*   whose 0.9 V point is nearest), with Kvco there 228 / 208, 184 / 166, 292 / 253 MHz/V. Coverage of 0.800..1.067 GHz
*   with at least 10 % overlap: met at all six.
*   The loop's lock (the jitter budget, `signoff sim -j 1 signoff/ustapll.toml budget --corner C`: band search at
*   the middle tap, the lock's vctrl and Kvco at the corner's own temperature, 27 / 125 / -40 C at tt / ss / ff):
*     tt: band 6 (middle tap 0.8943 V), vctrl 0.8299 V, Kvco 224.95 MHz/V (the slope at the lock), pump trim 8, loop
*       1.9090 MHz; jitter 6.3167 ps
*     ss: band 8 (middle tap 0.8491 V), vctrl 0.8122 V, Kvco 171.52 MHz/V (the slope at the lock), pump trim 15,
*       loop 2.2191 MHz; jitter 6.0580 ps
*     ff: band 4 (middle tap 0.9392 V), vctrl 0.9829 V, Kvco 339.32 MHz/V (the slope at the lock), pump trim 3, loop
*       1.8815 MHz; jitter 7.4593 ps
*   Jitter by source in the same runs (integrated 10 kHz..50 MHz at N + alpha = 9.3, an estimate, schematic; ps,
*   tt / ss / ff, at the row's pump code 8 / 15 / 3 with the loop filter and trim as they are): all 6.32 / 6.06 /
*   7.46 (10 ps row; 11.41 / 10.71 / 12.69 before the scale); the ring's devices 4.22 / 4.18 / 5.46; the V2I's
*   4.55 / 4.26 / 4.82, of it its resistors (the filter's body and the Vctrl degeneration) 1.70 / 1.83 / 1.43;
*   the loop filter 0.73 / 0.67 / 0.88; the quantization after averaging 0.87 / 0.70 / 1.29; the pump 0.28 /
*   0.29 / 0.30; the bias 0.20 / 0.19 / 0.17. The VCO's open-loop phase noise at 0.1 / 1 / 10 MHz: tt -67.52 /
*   -94.55 / -116.77 dBc/Hz, ss -67.58 / -94.78 / -117.02, ff -65.46 / -92.64 / -115.57 (tt -89.66 dBc/Hz at 1
*   MHz before the scale: 4.9 dB lower, for 10 log 3 = 4.8 dB expected). The ring's impulse sensitivity (kicks
*   into a0): rms 1.72 / 1.61 / 1.85 ps/fC, mean -1.04 / -0.97 / -0.99 ps/fC (rms 4.87, mean -2.90 at tt before:
*   the same shape on three times the capacitance); the rail's mean -2.23 / -1.93 / -2.49 ps/fC. The loop at the
*   row's code: 1.909 / 2.219 / 1.882 MHz, peaking 0.835 / 0.695 / 1.011 dB, phase margin 64.3 / 58.7 / 66.4
*   deg. Wall time 15 min 23 s / 17 min 46 s / 16 min 4 s a corner (ngspice one deck at a time, a shared
*   machine).
*   Supply: the ring current at the lock-like point, 327.2 uA at tt (band 6, vctrl 0.84 V, vring held at
*   1.0 V; 288.8 uA ss/125 C, 380.9 uA ff/-40 C; the bypass bench's V2I deck, vco_v2i header) against 113.1 uA
*   before the scale (band 7, 0.79 V); the Vctrl diode's branch carries as much as the Vctrl output units at the
*   default code, 21.7 uA at vctrl 0.83 V (twice the k1 group's 10.83 uA, `python3 benches/vco/run_v2i_dc.py tt
*   --band 6 --kvco 2 --vc 0.83 --vrings 1.1`; ring current there 323.4 uA), a third of that before
*   (the scale): about +0.41 mW at tt and +0.5 mW at ff over the earlier loop's 3.544 / 3.243 / 3.863 mW at
*   tt / ss / ff (the loop bench of the earlier design), i.e. about 4.0 / 3.6 / 4.4 mW at lock, under 6 mW
*   (design arithmetic; the loop bench was not run on these blocks).
*   Kvco near 933 MHz by corner and temperature (bands around the one above, MHz/V, from the tables below):
*     tt/-40 C  b6 235.9 (0.8048..0.9463 GHz), b7 227.6 (0.8762..1.0127 GHz), b8 220.2 (0.9452..1.0773 GHz)
*     tt/125 C  b4 218.1 (0.7948..0.9257 GHz), b5 207.7 (0.8680..0.9926 GHz), b6 198.4 (0.9377..1.0567 GHz)
*     ss/-40 C  b9 190.3 (0.8451..0.9593 GHz), b10 183.9 (0.9021..1.0125 GHz), b11 178.6 (0.9572..1.0644 GHz)
*     ss/125 C  b7 172.6 (0.8455..0.9491 GHz), b8 166.2 (0.9008..1.0005 GHz), b9 160.1 (0.9540..1.0500 GHz)
*     ff/-40 C  b3 304.6 (0.7352..0.9179 GHz), b4 292.0 (0.8303..1.0055 GHz), b5 280.0 (0.9217..1.0896 GHz)
*     ff/125 C  b2 268.9 (0.7980..0.9594 GHz), b3 252.7 (0.8954..1.0470 GHz), b4 238.6 (0.9869..1.1301 GHz)
*   tt/-40 C (vdd 1.8 V), f [GHz] at vctrl 0.6 / 0.9 / 1.2 V and Kvco [MHz/V] by band:
*     b0  0.3171 0.3887 0.4942   Kvco 295.2
*     b1  0.4057 0.4747 0.5767   Kvco 285.0
*     b2  0.4913 0.5580 0.6559   Kvco 274.3
*     b3  0.5742 0.6382 0.7324   Kvco 263.7
*     b4  0.6538 0.7152 0.8063   Kvco 254.2
*     b5  0.7306 0.7900 0.8775   Kvco 244.9
*     b6  0.8048 0.8617 0.9463   Kvco 235.9
*     b7  0.8762 0.9312 1.0127   Kvco 227.6
*     b8  0.9452 0.9986 1.0773   Kvco 220.2
*     b9  1.0118 1.0632 1.1404   Kvco 214.5
*     b10 1.0765 1.1266 1.2016   Kvco 208.3
*     b11 1.1398 1.1885 1.2609   Kvco 201.8
*     b12 1.2011 1.2482 1.3186   Kvco 195.9
*     b13 1.2605 1.3062 1.3747   Kvco 190.3
*     b14 1.3183 1.3627 1.4292   Kvco 184.8
*     b15 1.3745 1.4178 1.4825   Kvco 180.0
*   tt/125 C (vdd 1.8 V), f [GHz] at vctrl 0.6 / 0.9 / 1.2 V and Kvco [MHz/V] by band:
*     b0  0.4547 0.5307 0.6214   Kvco 277.9
*     b1  0.5485 0.6189 0.7039   Kvco 259.1
*     b2  0.6356 0.7018 0.7818   Kvco 243.7
*     b3  0.7175 0.7798 0.8555   Kvco 230.0
*     b4  0.7948 0.8537 0.9257   Kvco 218.1
*     b5  0.8680 0.9240 0.9926   Kvco 207.7
*     b6  0.9377 0.9911 1.0567   Kvco 198.4
*     b7  1.0042 1.0553 1.1183   Kvco 190.2
*     b8  1.0680 1.1179 1.1775   Kvco 182.5
*     b9  1.1292 1.1763 1.2345   Kvco 175.5
*     b10 1.1881 1.2334 1.2895   Kvco 169.0
*     b11 1.2448 1.2884 1.3426   Kvco 162.9
*     b12 1.2995 1.3417 1.3940   Kvco 157.5
*     b13 1.3524 1.3931 1.4437   Kvco 152.3
*     b14 1.4035 1.4430 1.4920   Kvco 147.4
*     b15 1.4531 1.4913 1.5388   Kvco 142.9
*   ss/-40 C (vdd 1.71 V), f [GHz] at vctrl 0.6 / 0.9 / 1.2 V and Kvco [MHz/V] by band:
*     b0  0.2506 0.3096 0.4011   Kvco 250.8
*     b1  0.3244 0.3821 0.4713   Kvco 244.8
*     b2  0.3969 0.4530 0.5390   Kvco 236.8
*     b3  0.4674 0.5215 0.6050   Kvco 229.3
*     b4  0.5354 0.5880 0.6684   Kvco 221.7
*     b5  0.6017 0.6522 0.7299   Kvco 213.6
*     b6  0.6654 0.7143 0.7894   Kvco 206.7
*     b7  0.7271 0.7744 0.8475   Kvco 200.6
*     b8  0.7868 0.8330 0.9043   Kvco 195.8
*     b9  0.8451 0.8900 0.9593   Kvco 190.3
*     b10 0.9021 0.9456 1.0125   Kvco 183.9
*     b11 0.9572 0.9992 1.0644   Kvco 178.6
*     b12 1.0106 1.0515 1.1149   Kvco 173.9
*     b13 1.0627 1.1024 1.1641   Kvco 169.0
*     b14 1.1133 1.1520 1.2120   Kvco 164.6
*     b15 1.1626 1.2003 1.2590   Kvco 160.7
*   ss/125 C (vdd 1.71 V), f [GHz] at vctrl 0.6 / 0.9 / 1.2 V and Kvco [MHz/V] by band:
*     b0  0.3761 0.4427 0.5234   Kvco 245.5
*     b1  0.4553 0.5173 0.5935   Kvco 230.3
*     b2  0.5292 0.5878 0.6598   Kvco 217.6
*     b3  0.5991 0.6544 0.7228   Kvco 206.1
*     b4  0.6652 0.7177 0.7829   Kvco 196.2
*     b5  0.7281 0.7781 0.8404   Kvco 187.2
*     b6  0.7881 0.8360 0.8958   Kvco 179.5
*     b7  0.8455 0.8915 0.9491   Kvco 172.6
*     b8  0.9008 0.9458 1.0005   Kvco 166.2
*     b9  0.9540 0.9965 1.0500   Kvco 160.1
*     b10 1.0052 1.0462 1.0979   Kvco 154.5
*     b11 1.0546 1.0942 1.1442   Kvco 149.4
*     b12 1.1024 1.1408 1.1891   Kvco 144.6
*     b13 1.1487 1.1859 1.2327   Kvco 140.1
*     b14 1.1935 1.2295 1.2750   Kvco 135.8
*     b15 1.2370 1.2719 1.3161   Kvco 131.9
*   ff/-40 C (vdd 1.89 V), f [GHz] at vctrl 0.6 / 0.9 / 1.2 V and Kvco [MHz/V] by band:
*     b0  0.4233 0.5099 0.6325   Kvco 348.7
*     b1  0.5317 0.6146 0.7317   Kvco 333.4
*     b2  0.6357 0.7147 0.8267   Kvco 318.3
*     b3  0.7352 0.8106 0.9179   Kvco 304.6
*     b4  0.8303 0.9025 1.0055   Kvco 292.0
*     b5  0.9217 0.9909 1.0896   Kvco 280.0
*     b6  1.0093 1.0756 1.1707   Kvco 268.9
*     b7  1.0935 1.1573 1.2487   Kvco 258.6
*     b8  1.1747 1.2365 1.3240   Kvco 248.9
*     b9  1.2527 1.3118 1.3972   Kvco 240.8
*     b10 1.3281 1.3853 1.4684   Kvco 233.8
*     b11 1.4012 1.4570 1.5373   Kvco 226.7
*     b12 1.4725 1.5263 1.6040   Kvco 219.2
*     b13 1.5414 1.5934 1.6686   Kvco 212.1
*     b14 1.6081 1.6585 1.7315   Kvco 205.7
*     b15 1.6728 1.7217 1.7926   Kvco 199.8
*   ff/125 C (vdd 1.89 V), f [GHz] at vctrl 0.6 / 0.9 / 1.2 V and Kvco [MHz/V] by band:
*     b0  0.5813 0.6668 0.7673   Kvco 310.0
*     b1  0.6937 0.7727 0.8664   Kvco 287.8
*     b2  0.7980 0.8716 0.9594   Kvco 268.9
*     b3  0.8954 0.9643 1.0470   Kvco 252.7
*     b4  0.9869 1.0519 1.1301   Kvco 238.6
*     b5  1.0734 1.1348 1.2091   Kvco 226.2
*     b6  1.1553 1.2137 1.2845   Kvco 215.3
*     b7  1.2333 1.2888 1.3565   Kvco 205.3
*     b8  1.3078 1.3616 1.4254   Kvco 196.1
*     b9  1.3789 1.4296 1.4915   Kvco 187.7
*     b10 1.4470 1.4956 1.5551   Kvco 180.1
*     b11 1.5125 1.5591 1.6163   Kvco 173.0
*     b12 1.5753 1.6202 1.6753   Kvco 166.6
*     b13 1.6359 1.6791 1.7321   Kvco 160.4
*     b14 1.6943 1.7360 1.7871   Kvco 154.8
*     b15 1.7506 1.7909 1.8403   Kvco 149.4
*   Temperature range of a calibrated loop (`build/venv/bin/python benches/vco/lock_range.py --header H --netlist
*   N --dir D --vdd 1.8` with H the tt header, N the four leaf netlists; the band picked at 27 C as the one that
*   puts the speed bin nearest vctrl 0.9 V, its curve then measured at -40, -20, 0, 27, 50, 75, 100, 125 C; 10 min
*   30 s of one core): 0.800 GHz in band 4 needs vctrl 1.179 / 0.875 / 0.627 V at -40 / 27 / 125 C (inside
*   0.6..1.2 V from -40 to 125 C); 0.9333 GHz in band 6 1.154 / 0.831 V at -40 / 27 C, 0.618 V at 100 C and below
*   0.6 V at 125 C (inside from -40 to 110.6 C only); 1.0667 GHz in band 8 1.160 / 0.837 V, 0.633 V at 100 C, out
*   at 125 C (inside to 120.3 C). MISSED at the hot end: a loop calibrated at 27 C no longer holds 0.933 and
*   1.067 GHz up to 125 C (failure note "vco: the scaled oscillator's vctrl drifts out of its window at 125 C").
*   vctrl now moves by +0.32 V from 27 to -40 C and by -0.25 V or more from 27 to 125 C, against +0.24..+0.25 and
*   -0.13..-0.15 V on the earlier blocks (there 0.9333 GHz in band 7: 1.044 / 0.790 / 0.640 V): the frequency at a
*   fixed code moves more with temperature (band 7 at 0.9 V, tt: 0.9312 GHz at -40 C, 1.0553 at 125 C, +13.3 %,
*   against +9.4 % before; vco bench tables). The cause was not isolated.
*   The earlier design (1.0/3.0 um ring with 1 fF node loads, 24 + 9 B band units; the same bench, figures not
*   rerun): band 0 at 0.6 V / band 15 at 1.2 V 0.2666 / 1.4438 GHz (tt/-40 C), 0.3584 / 1.4650 GHz (tt/125 C),
*   0.2234 / 1.2361 GHz (ss/-40 C, 15.8 % over 1.067 GHz), 0.4569 / 1.7538 GHz (ff/125 C); 933 MHz in band 8 / 6
*   (tt), 10 / 9 (ss), 5 / 4 (ff) with Kvco there 220 / 201, 182 / 160, 284 / 245 MHz/V; the budget's lock at
*   tt / ss / ff on band 7 / 9 / 5 at vctrl 0.7938 / 0.8690 / 0.9039 V, Kvco 206.3 / 167.7 / 313.5 MHz/V.
*   Not run: gain codes other than 2 in this bench (the band rows are specified at the reset gain code; no bench
*   measures the other codes now: the model bench runs benches/model/measure.py with vco_gains=False, i.e. the
*   reset gain code only); mismatch (no bench of the VCO runs mismatch samples: the rows are at the process
*   corners).
.subckt vco vdd vss vctrl ib_v2i kvco0 kvco1 band0 band1 band2 band3 fbyp ck ckb
xv2i vdd vss vctrl ib_v2i kvco0 kvco1 band0 band1 band2 band3 fbyp vring vco_v2i
xring vdd vss vring ck ckb vco_ring
.ends vco
