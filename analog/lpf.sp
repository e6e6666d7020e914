* lpf: third-order passive loop filter of ustapll (schematic).
*
* Topology: C1 in series with R1 from cp to vss (zero), C2 from cp to vss (second pole),
* R3 from cp to vctrl and C3 from vctrl to vss (third pole). vctrl drives the V2I gate
* (about 20 fF) plus wire; 10 fF of wire is estimated here (C_w_vctrl), the rest is the V2I's.
*
* First-cut values, from `python3 budget/loop_filter.py --kvco-mhz-per-v 300 --icp-ua 40 --n 9.3
* --bw-mhz 2` (numpy open-loop transfer function, 30 fF assumed on vctrl):
*   R1 = 6.112 kohm, C1 = 165.2 pF, C2 = 3.013 pF, R3 = 29.03 kohm, C3 = 1.004 pF
*   crossover 1.178 MHz, zero 0.158 MHz, second pole 8.80 MHz, third pole 5.30 MHz (4.5x crossover),
*   phase margin 60.0 deg, closed-loop -3 dB bandwidth 2.00 MHz, peaking 1.00 dB.
* The loop is re-sized from measured Kvco and pump current with the same script; the geometry lines
* it prints replace the w/l below.
* Geometry (kit models, nominal): cap_mim_m3_1 C = 2 fF/um^2 * (w+0.15)*(l+0.15);
*   res_high_po R = 325 ohm/sq * (l+0.247)/(w-0.001) + 345.8 ohm/(w+0.155) (one head).
* MIM area 84 600 um^2 (C1 alone 82 600 um^2: drawn as an array of unit cells under the block).
* Check: `python3 benches/pump/run_pump.py lpf --corner tt` (lpf_ac deck, 20 fF V2I load) gives the
* transimpedance within 0.9 % of the design's from 100 kHz to 10 MHz (schematic, tt); at ss and ff
* it moves by up to 21 % / 18 % (res high/low +-14 %, MIM +-11 %): the pump-current trim holds the
* bandwidth.
* Capacitor terminal c0 (top plate) on the signal side, c1 (bottom, metal3) on vss.
.subckt lpf vss cp vctrl
XC1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=287.3 l=287.3
XR1 cp n1 vss sky130_fd_pr__res_high_po_1p41 l=25.29
XC2 cp vss sky130_fd_pr__cap_mim_m3_1 w=38.66 l=38.66
XR3 cp vctrl vss sky130_fd_pr__res_high_po_1p41 l=124.7
XC3 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=22.26 l=22.26
* ---- wire-load estimates
C_w_n1 n1 vss 5f
C_w_vctrl vctrl vss 10f
.ends lpf
