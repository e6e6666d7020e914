* lpf: third-order passive loop filter of ustapll (schematic).
*
* Topology: C1 in series with R1 from cp to vss (zero), C2 from cp to vss (second pole),
* R3 from cp to vctrl and C3 from vctrl to vss (third pole). vctrl drives the V2I's gate and wire (the
* V2I scaled for noise: about 38 fF of it, below) plus 10 fF of wire estimated here (C_w_vctrl).
*
* Values sized for the trim's design point (Kvco0 = 163.7 MHz/V with 40.24 uA at N0 = 9.3): the pump trim
*   (rtl/ustapll_seq.sv, TRIM) holds (4 + cptrim)*Kvco/(N+alpha) = 12*Kvco0/N0 (analog/bias.sp's slice current
*   I(8)*(4 + cptrim)/12, TrimBase 4, TrimNum 323), so the filter is sized for the product that the trim aims at,
*   not for one corner's VCO. Kvco0 = 2*TrimNum*f_ref*N0/(1024*dV*12) with dV = 0.2986 V (the ladder's outer taps
*   at the sizing, tt, schematic, benches/model/pump_dc.sp; 0.2985 V with the taps raised by 1/48 of vdd, the same
*   Kvco0 to its four digits) is the secant gain between the gain taps at which the trim picks code
*   8 (design arithmetic); 40.24 uA is four slices of 10.06 uA at cptrim 8 (tt, `build/venv/bin/python benches/vco/run_vco.py tt
*   --bias`, this bias; the model bench at tt below read 10.03 uA at cp 0.9 V). `build/venv/bin/python -m ustapll.loop_filter
*   --kvco-mhz-per-v 163.7 --icp-ua 40.24 --n 9.3 --bw-mhz 1.885 --pm-deg 65 --p3 8 --c3-ratio 1 --cp-load-ff 495
*   --cload-ff 58` (numpy open-loop transfer function). Why each value, from the gain that the model measures: the
*   model bench on the oscillator of three earlier-width devices a core device and the 72 + 27 B band plan, with
*   the filter before this one (R1 10.19 kohm, C1 122.1 pF, TrimNum 340; `signoff sim signoff/ustapll.toml model
*   --corner C` at tt, ss, ff, schematic parameters; development runs) read the oscillator's local gain at lock
*   200.7 / 163.2 / 306.5 MHz/V at 9.3 (tt / ss / ff), 0.919 / 1.042 / 1.000 of the secant between the taps, and
*   0.863..1.060 of it over the twelve points (ff 10 + 2/3 locks at 0.798 V, ff 8 at 1.068 V); that filter gave
*   1.624 / 2.209 / 1.577 MHz at 9.3 and 1.444 MHz at ff 10 + 2/3, below the bandwidth row's 1.5 MHz (failure
*   note "pump trim: the gain between the taps is not the gain at lock", section on the restored oscillator).
*   The filter and TrimNum were then chosen on the linear loop of those runs' parameters (python/ustapll/linloop.py,
*   each run's lock point and local gain, the codes of the sequencer's rule, each run's own tone-over-linear
*   ratio; design arithmetic, scratch scripts): with a continuous trim the twelve points still spread 1.53 : 1, more
*   than 1.7..2.3 MHz holds (1.35 : 1), so the design point is the one that keeps every point inside the row's
*   1.5..2.5 MHz with about 5 % to spare at both ends and puts the 9.3 bin between ff and ss:
*   --bw-mhz 1.885 (with TrimNum 323): ss 9 + 1/3 at 2.29 MHz and ff 10 + 2/3 at 1.59 MHz; --pm-deg 65 (not 64):
*   at ss the filter's R and C (20 % and 12 % high) and the high local gain put the crossover nearer the poles,
*   and 65 deg leaves 56.6 deg there at every code the counts reach (the linear loop of the runs below); ff's
*   peaking stays near 1.0 dB at most. --p3 8 --c3-ratio 1: R3 of the same order as R1, its thermal jitter 0.47 ps rms over 10 kHz..50 MHz
*   (R1 0.44 ps; the script's figures). --cp-load-ff 495: what cp carries besides the drawn C2 (the four idle pump
*   slices, the cp wire and the released preset switches; the model bench's benches/model/lpf_ac.sp read 497 fF of
*   it at tt on this filter: C2 1.278 pF against 0.781 pF drawn); --cload-ff 58: what vctrl carries besides the
*   drawn C3 (the V2I's gate, this block's 10 fF and pll_core's 10 fF of vctrl wire; 60 fF on this filter in the
*   same run: C3 1.336 pF against 1.276 pF drawn).
*   R1 = 11.24 kohm, C1 = 111.6 pF, C2 = 1.276 pF on cp (0.781 pF drawn), R3 = 12.50 kohm, C3 = 1.276 pF;
*   crossover 1.194 MHz, zero 0.127 MHz, second pole 11.2 MHz, third pole 9.55 MHz (8x crossover), phase margin
*   65.0 deg, closed-loop -3 dB bandwidth 1.885 MHz, peaking 0.75 dB (design point, the script's arithmetic).
*   The model bench on this filter and TrimNum (`signoff sim signoff/ustapll.toml model --corner C`, tt, ss, ff,
*   schematic parameters, the clean-clone CI of commit c2f9f86): after trim 1.738 / 2.171 / 1.693 MHz at 9.3 and
*   1.693..2.171 MHz over the twelve points (docs/results-by-bench.md has the table, with R1 and C1 as measured;
*   the failure note above, the development runs before the logic's sequencer was rebuilt).
*   R1*C1 = 1.254 us (1.244 us in the filter before): the sequencer's settle counts quote it (BIAS 2.56 us,
*   GAIN 224 cycles = 1.8 time constants, FINAL 2.56 us); through the preset's hold (at most 58 ohm,
*   benches/model/pump_dc.sp at ss, schematic) the 0.15 and 0.30 V tap steps pull the held node by at most
*   0.77 and 1.54 mV at first, step*Rh/(R1 + Rh), and by at most 0.13 and 0.26 mV after GAIN's 2.24 us
*   ((R1 + 58)*C1 = 1.258 us with the tt run's R1 and C1); at ss (the run's R1 13.44 kohm and C1 124.5 pF) the
*   first pulls are 0.64 and 1.29 mV and the time constant 1.68 us leaves 0.17 and 0.34 mV (design arithmetic).
* The geometry lines that the script prints are the w/l below. At ss and ff the same filter moves the
* bandwidth with Kvco and with its own R and C; the pump-current trim holds Icp*Kvco/N within its codes.
* Geometry (kit models, nominal): cap_mim_m3_1 C = 2 fF/um^2 * (w+0.15)*(l+0.15);
*   res_high_po R = 325 ohm/sq * (l+0.247)/(w-0.001) + 345.8 ohm/(w+0.155) (one head).
* MIM area 56 795 um^2 (C1 alone 55 767 um^2: drawn as an array of unit cells under the block; 62 391 um^2 before).
* Check: the model bench measures R1, C1, C2, R3, C3 at each corner (benches/model/lpf_ac.sp, schematic) and
* its closed loop gives bandwidth and peaking per speed bin (see the trim analysis note for the runs).
* Capacitor terminal c0 (top plate) on the signal side, c1 (bottom, metal3) on vss.
.subckt lpf vss cp vctrl
XC1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=236.0 l=236.0
XR1 cp n1 vss sky130_fd_pr__res_high_po_1p41 l=47.53
XC2 cp vss sky130_fd_pr__cap_mim_m3_1 w=19.61 l=19.61
XR3 cp vctrl vss sky130_fd_pr__res_high_po_1p41 l=52.98
XC3 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=25.11 l=25.11
* ---- wire-load estimates
C_w_n1 n1 vss 5f
C_w_vctrl vctrl vss 10f
.ends lpf
