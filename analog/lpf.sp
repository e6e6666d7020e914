* lpf: third-order passive loop filter of ustapll (schematic).
*
* Topology: C1 in series with R1 from cp to vss (zero), C2 from cp to vss (second pole),
* R3 from cp to vctrl and C3 from vctrl to vss (third pole). vctrl drives the V2I gate
* (about 20 fF) plus wire; 10 fF of wire is estimated here (C_w_vctrl), the rest is the V2I's.
*
* Values sized for the trim's design point (Kvco0 = 245.7 MHz/V with 40.33 uA at N0 = 9.3, 2 MHz):
*   the pump trim (rtl/ustapll_seq.sv, TRIM) holds (8 + cptrim)*Kvco/(N+alpha) = 16*Kvco0/N0, so the filter
*   is sized for the product that the trim aims at, not for one corner's VCO. Kvco0 = 245.7 MHz/V is
*   TrimNum/729 = 630/729 times the 284.3 MHz/V that the first filter was sized for (band 5, default gain
*   code, 930 MHz, tt, `python3 benches/vco/run_vco.py tt`; pump 4 x 10.083 uA = 40.33 uA at cptrim 8,
*   tt, `python3 benches/vco/run_vco.py tt --bias`): the model bench measured the VCO's gain that the trim
*   sees over tt, ss and ff spreading 3.3 : 1 against the trim's 2.65 : 1, and 630 centres the codes
*   (tt 5..13, ss 12..15, ff 2..7 by the rule on the model bench's measured gains: the trim analysis in
*   the design failure notes, "pump trim: its code range cannot hold the corners' VCO gain per speed bin").
*   `python3 budget/loop_filter.py --kvco-mhz-per-v 245.7 --icp-ua 40.33 --n 9.3 --bw-mhz 2 --pm-deg 64
*   --p3 8 --c3-ratio 1 --cp-load-ff 495 --cload-ff 36` (numpy open-loop transfer function), why each value:
*   --bw-mhz 2: the middle of the 1.5..2.5 MHz bandwidth row; --pm-deg 64 (not 60): the ff corner's R1 and
*   C1 (16 % and 11 % low) raise the zero by 1.35 x and the ff peaking with 60 deg came to 1.3..1.4 dB
*   (linear loop) against the 1.5 dB row; 64 deg keeps it near 1.1 dB and R1*C1 near the sequencer's
*   settle counts (1.12 us, below); --p3 8 --c3-ratio 1: R3 from 30.35 to 8.4 kohm, its thermal jitter
*   from 1.35 ps to 0.57 ps rms over 10 kHz..50 MHz (R1 0.54 ps); --cp-load-ff 495: what cp carries
*   besides the drawn C2, measured by the model bench (benches/model/lpf_ac.sp through measure.py, tt,
*   schematic, clean-clone CI of commit 4acac2d: C2 read 2.352 pF against the 1.857 pF then drawn; the four
*   idle pump slices 0.453 pF, the rest the cp wire's 20 fF and the released preset switches' 16 to 17 fF),
*   so the drawn C2 is the design's C2 less that load and cp sees the design's C2; --cload-ff 36: what
*   vctrl carries besides the drawn C3, from the same run (C3 read 1.893 pF against 1.857 drawn: the V2I's
*   gate, this block's 10 fF and pll_core's 10 fF of vctrl wire).
*   R1 = 7.877 kohm, C1 = 142.2 pF, C2 = 1.855 pF on cp (1.360 pF drawn), R3 = 8.400 kohm, C3 = 1.855 pF
*   crossover 1.252 MHz, zero 0.142 MHz, second pole 11.0 MHz, third pole 10.0 MHz (8x crossover),
*   phase margin 64.0 deg, closed-loop -3 dB bandwidth 2.00 MHz, peaking 0.81 dB (design point, the
*   script's arithmetic).
*   R1*C1 = 1.12 us (first filter 1.01 us): the sequencer's settle counts quote it (BIAS 2.56 us, GAIN
*   224 cycles = two time constants, FINAL 2.56 us); through the preset's hold (at most 58 ohm, benches/model/
*   pump_dc.sp at ss, schematic) the 0.15 and 0.30 V tap steps leave at most 0.15 and 0.3 mV after GAIN's 2.24 us
*   ((R1 + 58)*C1 = 1.13 us; design arithmetic).
* The geometry lines that the script prints are the w/l below. At ss and ff the same filter moves the
* bandwidth with Kvco and with its own R and C; the pump-current trim holds Icp*Kvco/N within its codes.
* Geometry (kit models, nominal): cap_mim_m3_1 C = 2 fF/um^2 * (w+0.15)*(l+0.15);
*   res_high_po R = 325 ohm/sq * (l+0.247)/(w-0.001) + 345.8 ohm/(w+0.155) (one head).
* MIM area 72 685 um^2 (C1 alone 71 102 um^2: drawn as an array of unit cells under the block).
* Check: the model bench measures R1, C1, C2, R3, C3 at each corner (benches/model/lpf_ac.sp, schematic) and
* its closed loop gives bandwidth and peaking per speed bin (see the trim analysis note for the runs).
* Capacitor terminal c0 (top plate) on the signal side, c1 (bottom, metal3) on vss.
.subckt lpf vss cp vctrl
XC1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=266.5 l=266.5
XR1 cp n1 vss sky130_fd_pr__res_high_po_1p41 l=32.95
XC2 cp vss sky130_fd_pr__cap_mim_m3_1 w=25.93 l=25.93
XR3 cp vctrl vss sky130_fd_pr__res_high_po_1p41 l=35.21
XC3 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=30.31 l=30.31
* ---- wire-load estimates
C_w_n1 n1 vss 5f
C_w_vctrl vctrl vss 10f
.ends lpf
