* lpf: third-order passive loop filter of ustapll (schematic).
*
* Topology: C1 in series with R1 from cp to vss (zero), C2 from cp to vss (second pole),
* R3 from cp to vctrl and C3 from vctrl to vss (third pole). vctrl drives the V2I gate
* (about 20 fF) plus wire; 10 fF of wire is estimated here (C_w_vctrl), the rest is the V2I's.
*
* Values sized from the measured oscillator gain and pump current:
*   Kvco 284.3 MHz/V at band 5, default gain code, 930 MHz, tt (`python3 benches/vco/run_vco.py tt`, see
*   analog/vco.sp); pump 4 x 10.083 uA = 40.33 uA at cptrim 8, tt (`python3 benches/vco/run_vco.py tt --bias`,
*   see analog/bias.sp). Then `python3 budget/loop_filter.py --kvco-mhz-per-v 284.3 --icp-ua 40.33 --n 9.3
*   --bw-mhz 2` (numpy open-loop transfer function, 30 fF assumed on vctrl):
*   R1 = 6.397 kohm, C1 = 157.9 pF, C2 = 2.878 pF, R3 = 30.35 kohm, C3 = 0.9594 pF
*   crossover 1.178 MHz, zero 0.158 MHz, second pole 8.80 MHz, third pole 5.30 MHz (4.5x crossover),
*   phase margin 60.0 deg, closed-loop -3 dB bandwidth 2.00 MHz, peaking 1.00 dB.
* The V2I's band switches were later moved into the drain paths; Kvco at band 5 then read 285.2 MHz/V (tt,
* +0.3 %, analog/vco.sp), which moves the bandwidth by the same 0.3 %: the filter was not resized.
* The geometry lines that the script prints are the w/l below. At ss (Kvco 220.7 MHz/V) and ff (321.3 MHz/V)
* the same filter moves the bandwidth with Kvco; the pump-current trim is what holds it.
* Geometry (kit models, nominal): cap_mim_m3_1 C = 2 fF/um^2 * (w+0.15)*(l+0.15);
*   res_high_po R = 325 ohm/sq * (l+0.247)/(w-0.001) + 345.8 ohm/(w+0.155) (one head).
* MIM area 80 853 um^2 (C1 alone 78 850 um^2: drawn as an array of unit cells under the block).
* Check: `python3 benches/pump/run_pump.py lpf --corner tt` (lpf_ac deck, 20 fF V2I load) gives the
* transimpedance within 0.9 % of the design's from 100 kHz to 10 MHz (schematic, tt); at ss and ff
* it moves by up to 21 % / 18 % (res high/low +-14 %, MIM +-11 %): the pump-current trim holds the
* bandwidth.
* Capacitor terminal c0 (top plate) on the signal side, c1 (bottom, metal3) on vss.
.subckt lpf vss cp vctrl
XC1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=280.8 l=280.8
XR1 cp n1 vss sky130_fd_pr__res_high_po_1p41 l=26.53
XC2 cp vss sky130_fd_pr__cap_mim_m3_1 w=37.78 l=37.78
XR3 cp vctrl vss sky130_fd_pr__res_high_po_1p41 l=130.4
XC3 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=21.75 l=21.75
* ---- wire-load estimates
C_w_n1 n1 vss 5f
C_w_vctrl vctrl vss 10f
.ends lpf
