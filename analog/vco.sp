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
* corner on these blocks (the V2I's band-gate filter, the vco_ring output stage of 12/28 um, the loads above):
* tt 4 min 56 s of wall time (both temperatures at once, without -j 1), ss 6 min 49 s, ff 7 min 47 s (-j 1).
*   Summary (band 0 at 0.6 V, band 15 at 1.2 V, worst adjacent-band overlap as a share of the lower band's
*   span, clk_out duty cycle over all bands and the three vctrl points, Kvco over the bands):
*     tt/-40 C  0.2666 .. 1.4438 GHz, overlap 49.3 %, duty 48.6 .. 49.6 %, Kvco 179 .. 306 MHz/V
*     tt/125 C  0.3584 .. 1.4650 GHz, overlap 43.2 %, duty 49.7 .. 50.0 %, Kvco 143 .. 290 MHz/V
*     ss/-40 C  0.2234 .. 1.2361 GHz, overlap 50.0 %, duty 48.6 .. 49.6 %, Kvco 158 .. 262 MHz/V
*     ss/125 C  0.2971 .. 1.2540 GHz, overlap 45.8 %, duty 49.7 .. 50.3 %, Kvco 131 .. 258 MHz/V
*     ff/-40 C  0.3451 .. 1.7337 GHz, overlap 47.6 %, duty 47.9 .. 49.6 %, Kvco 200 .. 362 MHz/V
*     ff/125 C  0.4569 .. 1.7538 GHz, overlap 39.2 %, duty 48.7 .. 49.7 %, Kvco 153 .. 322 MHz/V
*   The top band's margin over 1.067 GHz is smallest at ss/-40 C: 1.2361 GHz, 15.8 % (17.5 % at ss/125 C,
*   35.3 % at tt/-40 C). An extracted ring runs slower than its schematic, and this margin is what it can
*   spend; the ring is not drawn yet.
*   Before these loads and output stage (ck 50 fF, ckb 25 fF + clk_buf, 6/14 um output inverters): band 15 at 1.2 V
*   read 1.4434 / 1.4649 GHz at tt/-40 / 125 C (this header's earlier tt run after the filter) and 1.2357 GHz at
*   ss/-40 C (the clean-clone CI of commit 4acac2d), band 0 at 0.6 V 0.2667 / 0.3584 GHz at tt/-40 / 125 C: the
*   loads and the output stage, which lie outside the ring, move these by under 0.1 %. Before the V2I's band-gate
*   filter the top bands read up to 0.93 % higher (failure note "vco_v2i: the band-gate filter with its bypass"):
*   the bench starts each point with the ring stopped, and the start's step on the band groups' drains couples into
*   the filter node, which the bypass clears with about 0.12 us while the bench counts edges within tens of ns.
*   933 MHz lies in band 8 / 6 (tt -40 / 125 C), 10 / 9 (ss), 5 / 4 (ff) (the band whose 0.9 V point is
*   nearest), with Kvco there 220 / 201, 182 / 160, 284 / 245 MHz/V. Coverage of 0.800..1.067 GHz with at
*   least 10 % overlap: met at all six.
*   tt/-40 C, f [GHz] at vctrl 0.6 / 0.9 / 1.2 V and Kvco [MHz/V] by band:
*     b0  0.2666 0.3410 0.4500   Kvco 305.6
*     b1  0.3592 0.4301 0.5347   Kvco 292.5
*     b2  0.4476 0.5157 0.6156   Kvco 280.0
*     b3  0.5326 0.5976 0.6933   Kvco 267.7
*     b4  0.6139 0.6760 0.7681   Kvco 256.8
*     b5  0.6918 0.7515 0.8399   Kvco 246.8
*     b6  0.7668 0.8241 0.9092   Kvco 237.3
*     b7  0.8388 0.8939 0.9760   Kvco 228.6
*     b8  0.9083 0.9618 1.0404   Kvco 220.3
*     b9  0.9751 1.0263 1.1032   Kvco 213.4
*     b10 1.0398 1.0895 1.1643   Kvco 207.6
*     b11 1.1026 1.1510 1.2235   Kvco 201.6
*     b12 1.1638 1.2107 1.2808   Kvco 195.1
*     b13 1.2231 1.2685 1.3367   Kvco 189.3
*     b14 1.2806 1.3247 1.3910   Kvco 184.0
*     b15 1.3364 1.3793 1.4438   Kvco 179.0
*   tt/125 C:
*     b0  0.3584 0.4380 0.5324   Kvco 290.1
*     b1  0.4572 0.5303 0.6181   Kvco 268.2
*     b2  0.5481 0.6162 0.6985   Kvco 250.6
*     b3  0.6329 0.6968 0.7742   Kvco 235.5
*     b4  0.7126 0.7727 0.8459   Kvco 222.2
*     b5  0.7876 0.8445 0.9141   Kvco 210.8
*     b6  0.8588 0.9128 0.9792   Kvco 200.6
*     b7  0.9265 0.9780 1.0415   Kvco 191.7
*     b8  0.9911 1.0413 1.1014   Kvco 183.8
*     b9  1.0530 1.1003 1.1590   Kvco 176.6
*     b10 1.1125 1.1580 1.2144   Kvco 170.0
*     b11 1.1697 1.2135 1.2679   Kvco 163.7
*     b12 1.2249 1.2671 1.3196   Kvco 158.0
*     b13 1.2780 1.3188 1.3696   Kvco 152.7
*     b14 1.3295 1.3689 1.4181   Kvco 147.7
*     b15 1.3792 1.4174 1.4650   Kvco 143.1
*   ss/-40 C (vdd 1.71 V):
*     b0  0.2234 0.2854 0.3804   Kvco 261.7
*     b1  0.3015 0.3610 0.4524   Kvco 251.6
*     b2  0.3765 0.4339 0.5214   Kvco 241.4
*     b3  0.4489 0.5037 0.5879   Kvco 231.7
*     b4  0.5182 0.5710 0.6520   Kvco 223.0
*     b5  0.5850 0.6358 0.7137   Kvco 214.5
*     b6  0.6492 0.6981 0.7732   Kvco 206.5
*     b7  0.7112 0.7582 0.8306   Kvco 199.0
*     b8  0.7708 0.8168 0.8868   Kvco 193.2
*     b9  0.8284 0.8725 0.9412   Kvco 187.9
*     b10 0.8847 0.9275 0.9938   Kvco 181.9
*     b11 0.9393 0.9806 1.0450   Kvco 176.2
*     b12 0.9920 1.0321 1.0946   Kvco 171.1
*     b13 1.0433 1.0823 1.1430   Kvco 166.3
*     b14 1.0931 1.1310 1.1901   Kvco 161.7
*     b15 1.1415 1.1785 1.2361   Kvco 157.6
*   ff/125 C (vdd 1.89 V):
*     b0  0.4569 0.5457 0.6499   Kvco 321.7
*     b1  0.5742 0.6560 0.7529   Kvco 297.8
*     b2  0.6827 0.7586 0.8492   Kvco 277.5
*     b3  0.7838 0.8547 0.9398   Kvco 260.0
*     b4  0.8785 0.9451 1.0254   Kvco 244.9
*     b5  0.9675 1.0304 1.1066   Kvco 231.8
*     b6  1.0518 1.1115 1.1839   Kvco 220.2
*     b7  1.1319 1.1886 1.2579   Kvco 209.9
*     b8  1.2082 1.2633 1.3286   Kvco 200.7
*     b9  1.2812 1.3331 1.3964   Kvco 192.0
*     b10 1.3511 1.4008 1.4616   Kvco 184.1
*     b11 1.4182 1.4658 1.5243   Kvco 176.9
*     b12 1.4826 1.5284 1.5848   Kvco 170.3
*     b13 1.5446 1.5887 1.6430   Kvco 164.0
*     b14 1.6044 1.6469 1.6994   Kvco 158.3
*     b15 1.6621 1.7032 1.7538   Kvco 153.0
*   (ss/125 C and ff/-40 C: the same command; tables in its output.)
*   Temperature range of a calibrated loop (`build/venv/bin/python benches/vco/lock_range.py --header H
*   --netlist N --dir D --vdd 1.8` with H the tt header, N the four leaf netlists; band picked at 27 C as the
*   one that puts the speed bin nearest vctrl 0.9 V, its curve then measured at -40, -20, 0, 27, 50, 75, 100,
*   125 C; one run on these blocks, the present loads and output stage, 16 min 25 s of one core): tt, 0.800 GHz
*   in band 5 needs vctrl 1.065 / 0.819 / 0.665 V at -40 / 27 / 125 C; 0.9333 GHz in band 7 1.044 / 0.790 /
*   0.640 V; 1.0667 GHz in band 9 1.058 / 0.820 / 0.687 V: all three stay inside 0.6..1.2 V from -40 to 125 C.
*   vctrl moves by +0.24..+0.25 V from 27 to -40 C and by -0.13..-0.15 V from 27 to 125 C, so a loop calibrated
*   at 27 C with vctrl between 0.76 and 0.94 V keeps the window over -40..125 C. (The same bench on the blocks
*   of commit ab03da1, before the V2I's filter: 1.061 / 0.812 / 0.656 V, 1.035 / 0.774 / 0.620 V and 1.039 /
*   0.791 / 0.653 V.)
*   Before the bias's temperature branch and the output latch (same bench, first version of these blocks):
*   duty 35.1..45.3 % (tt/-40 C), 26.2..49.7 % (tt/125 C), 36.5..46.3 % (ss/-40 C), 34.1..52.1 %
*   (ss/125 C), 32.7..44.2 % (ff/-40 C), 18.3..46.4 % (ff/125 C); band 0 / 15 0.2519 / 1.4733 GHz (tt/-40 C),
*   0.4760 / 1.8624 GHz (tt/125 C), 0.2020 / 1.2201 (ss/-40 C), 0.6210 / 2.2789 GHz (ff/125 C). The heavier
*   restorer NMOS (3.0 um, vco_ring) lowered the frequency at a code by about 10 %, and Kvco with it (933 MHz
*   at tt/27 C was band 5 at 285 MHz/V; now band 7, per lock_range.py at 27 C, whose Kvco it does not print;
*   bands 6..8 read 201..238 MHz/V at tt/-40 and 125 C).
*   The vco_v2i DC bench (run_v2i_dc.py) was rerun on these blocks at tt, ss, ff, ss/-40 C and ff/125 C
*   (figures in the vco_v2i header), and the band-step bench (run_band_step.py) with fbyp 1 and its steps after
*   the start (codes 7, 8, 7 at 1.0 and 1.4 us of 1.8 us) at tt: 7 -> 8 settles in 4.90 ns, 8 -> 7 in 2.70 ns
*   (vco_v2i header). Not rerun on these blocks: the band step at ss and ff and at the temperature ends (29 min
*   31 s of one core for the tt run).
*   Not run: gain codes other than 2 in this bench (the band rows are specified at the reset gain code, and
*   benches/model/measure.py measures codes 0..3 at the gain band for the model); mismatch (no bench of the VCO
*   runs mismatch samples: the rows are at the process corners).
.subckt vco vdd vss vctrl ib_v2i kvco0 kvco1 band0 band1 band2 band3 fbyp ck ckb
xv2i vdd vss vctrl ib_v2i kvco0 kvco1 band0 band1 band2 band3 fbyp vring vco_v2i
xring vdd vss vring ck ckb vco_ring
.ends vco
