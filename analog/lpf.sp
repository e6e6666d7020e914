* lpf: third-order passive loop filter of ustapll (schematic).
*
* Topology: C1 in series with R1 from cp to vss (zero), C2 from cp to vss (second pole),
* R3 from cp to vctrl and C3 from vctrl to vss (third pole). vctrl drives the V2I's gate and wire (the
* V2I scaled for noise: about 38 fF of it, below) plus 10 fF of wire estimated here (C_w_vctrl).
*
* Values sized for the trim's design point (Kvco0 = 172.4 MHz/V with 40.24 uA at N0 = 9.3): the pump trim
*   (rtl/ustapll_seq.sv, TRIM) holds (4 + cptrim)*Kvco/(N+alpha) = 12*Kvco0/N0 (analog/bias.sp's slice current
*   I(8)*(4 + cptrim)/12, TrimBase 4, TrimNum 340), so the filter is sized for the product that the trim aims at,
*   not for one corner's VCO. Kvco0 = 2*TrimNum*f_ref*N0/(1024*dV*12) with dV = 0.2986 V (the ladder's outer taps,
*   tt, schematic, benches/model/pump_dc.sp) is the secant gain between the gain taps at which the trim picks code
*   8; 40.24 uA is four slices of 10.06 uA at cptrim 8 (tt, `python3 benches/vco/run_vco.py tt --bias`, this
*   bias). `python3 budget/loop_filter.py --kvco-mhz-per-v 172.4 --icp-ua 40.24 --n 9.3 --bw-mhz 1.81 --pm-deg 64
*   --p3 8 --c3-ratio 1 --cp-load-ff 495 --cload-ff 58` (numpy open-loop transfer function), why each value:
*   --bw-mhz 1.81 (not 2): what the trim aims at is the secant gain between the taps, and the model bench puts
*   the loop away from that by corner and bin: the local gain at lock over the secant runs 0.81..1.07 (ss locks
*   at 0.70 V in bins 8 and 10 + 2/3, where the curve flattens, and at 0.82..0.84 V in 9 + 1/3 and 9.3), and
*   the corner's R1, pump current, PFD gain and tap spacing (the ladder follows vdd) put ss about 15 % above and
*   ff about 12 % below tt at the same code (the design failure note "pump trim: the gain between the taps is
*   not the gain at lock"). 1.81 MHz at the design point puts the model bench's twelve points of the three
*   corners inside 1.7..2.3 MHz with the ss bin 9 + 1/3 at its top and ff at its bottom (the runs in that
*   note); a higher design point takes the ss bin above 2.3 MHz. --pm-deg 64: at ss the filter's R and C (20 %
*   and 12 % high) and the high local gain at 9 + 1/3 put the crossover nearer the poles: 63 deg gave 54.5
*   deg there (linear loop of that run's parameters), 64 deg gives 56.1 deg at the model bench's code there (54.6
*   deg at the code above it, which the counts' resolution can reach); the ff corner's low R1 and C1 raise the
*   zero, and its peaking stays below 1 dB (0.904 dB at most on the model bench). --p3 8 --c3-ratio 1: R3 of the same order as R1,
*   its thermal jitter 0.48 ps rms over 10 kHz..50 MHz (R1 0.45 ps; the script's figures). --cp-load-ff 495:
*   what cp carries besides the drawn C2 (the four idle pump slices and the cp wire and the released preset
*   switches, measured by the model bench's benches/model/lpf_ac.sp, tt, schematic, clean-clone CI of commit
*   4acac2d; the model bench on this filter read C2 1.578 pF at tt against the design's 1.577 pF), so the drawn
*   C2 is the design's C2 less that load; --cload-ff 58: what vctrl carries besides the drawn C3 (the model
*   bench at tt on the scaled V2I with the filter before this one read C3 1.914 pF against 1.856 pF drawn: the
*   V2I's gate, this block's 10 fF and pll_core's 10 fF of vctrl wire; on this filter 1.636 pF against the
*   design's 1.577 + 0.058 pF).
*   R1 = 10.19 kohm, C1 = 122.1 pF, C2 = 1.577 pF on cp (1.082 pF drawn), R3 = 10.74 kohm, C3 = 1.577 pF;
*   crossover 1.133 MHz, zero 0.128 MHz, second pole 10.0 MHz, third pole 9.07 MHz (8x crossover), phase margin
*   64.0 deg, closed-loop -3 dB bandwidth 1.81 MHz, peaking 0.81 dB (design point, the script's arithmetic).
*   R1*C1 = 1.244 us (1.12 us in the filter before): the sequencer's settle counts quote it (BIAS 2.56 us,
*   GAIN 224 cycles = 1.8 time constants, FINAL 2.56 us); through the preset's hold (at most 58 ohm,
*   benches/model/pump_dc.sp at ss, schematic) the 0.15 and 0.30 V tap steps pull the held node by at most
*   0.85 and 1.7 mV at first, step*Rh/(R1 + Rh), and by at most 0.14 and 0.28 mV after GAIN's 2.24 us
*   ((R1 + 58)*C1 = 1.251 us; design arithmetic on the design values; at ss, R1 and C1 20 % and 12 % high, the
*   first pulls are 0.71 and 1.42 mV and the time constant 1.67 us leaves 0.19 and 0.37 mV).
* The geometry lines that the script prints are the w/l below. At ss and ff the same filter moves the
* bandwidth with Kvco and with its own R and C; the pump-current trim holds Icp*Kvco/N within its codes.
* Geometry (kit models, nominal): cap_mim_m3_1 C = 2 fF/um^2 * (w+0.15)*(l+0.15);
*   res_high_po R = 325 ohm/sq * (l+0.247)/(w-0.001) + 345.8 ohm/(w+0.155) (one head).
* MIM area 62 391 um^2 (C1 alone 61 083 um^2: drawn as an array of unit cells under the block; 72 685 um^2 before).
* Check: the model bench measures R1, C1, C2, R3, C3 at each corner (benches/model/lpf_ac.sp, schematic) and
* its closed loop gives bandwidth and peaking per speed bin (see the trim analysis note for the runs).
* Capacitor terminal c0 (top plate) on the signal side, c1 (bottom, metal3) on vss.
.subckt lpf vss cp vctrl
XC1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=247.0 l=247.0
XR1 cp n1 vss sky130_fd_pr__res_high_po_1p41 l=42.96
XC2 cp vss sky130_fd_pr__cap_mim_m3_1 w=23.11 l=23.11
XR3 cp vctrl vss sky130_fd_pr__res_high_po_1p41 l=45.35
XC3 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=27.93 l=27.93
* ---- wire-load estimates
C_w_n1 n1 vss 5f
C_w_vctrl vctrl vss 10f
.ends lpf
