// ustapll_seq -- start-up sequencer of the ustapll logic: manual start, band search by counting,
// pump-current trim against VCO gain, release, lock watch and recalibration.
//
// Modes (ctrl[2:1], read at the synchronised reset release and at every restart)
//   0 manual: no calibration. band and cptrim come straight from their registers (0x6, 0x7), the
//     preset code register (0x8) is on for PRESET_CYCLES falling edges (0x9; 0 acts as 1) and
//     then released (preset = 3'b000), and the modulator and DWA run from update 1 on. With
//     PresetCodeRst = 3'b000 the preset is never on. Loss of lock sets lol only. fbyp is 1 while
//     the preset code is on and 0 from its release (below).
//   1 band search, 2 pump trim, 3 both (the product's default, ModeRst = 3): the calibration
//     below; band comes from the search in modes 1 and 3 (from register 0x6 in mode 2), cptrim
//     from the trim in modes 2 and 3 (from register 0x7 in mode 1). The gain measurement and the
//     reach check run in every calibrating mode.
//
// Counting (every measurement)
//   During calibration the divider runs at the fixed ratio CountRatio = 4 with sel = 0000 (the
//   DWA is held, ustapll_dwa.sv), so clk_div = f_vco/4: at least 190 MHz over the VCO's range, so
//   the PFDs see the channels faster than the reference at every tap and the pump pulls the held
//   node the same way at all three taps. A measurement is a settling time for the node and the
//   VCO (SettleCycles = 32 reference cycles in the band search; GainSettleCycles = 224 for the
//   gain, 1.8 time constants of the filter's C1 branch, below), then a window of Wm reference
//   cycles (BandCycles = 128 in the band search, GainCycles = 256 for the gain), in which the
//   sequencer adds up
//     cnt = clk_div edges (ustapll_divcnt.sv: exact edge count, lagging by 2..3 cycles), and
//     sy  = y = K + c over the same Wm updates (the modulator keeps running: sy = Wm*Q*(N+alpha)
//           within the few units that the third-order shaped error leaves at a window's ends).
//   err = Q*CountRatio*cnt - sy is, in units of 1/Q VCO cycle, the VCO cycles counted minus the
//   target Wm*(N+alpha): the target count of the band search is N+alpha VCO cycles a reference
//   cycle. err > 0: the VCO is fast. The sequencer sums err directly, one term
//   t = Q*CountRatio*delta - y a cycle (below: Topology), and sy on its own where the trim needs
//   it. Resolution: one clk_div edge = 4 VCO cycles, i.e. 4/(Wm*(N+alpha))
//   = 0.34 % (3.1 MHz at 930 MHz) in a band window, 0.17 % in a gain window.
//
// Topology (clk_ref domain, falling edges. Carry chains a cycle: the accumulators' chunks 4 bits;
//   the sample pipeline's two 10-bit adds (y, t), cyc_q's 12-bit increment (half adders) and the
//   manual hold's 8-bit compare the longest; the serial sums 3 to 6 bits)
//   Sample pipeline: stage a registers K, c, delta and step at the sampling edge; stage b forms
//     y = max(0, K + c) and Q*CountRatio*delta (delta*16 at step 1/4, delta*4 at step 1); stage c
//     the term t = Q*CountRatio*delta - y. A sample of edge n is in E at edge n + 3, in Y at n + 2.
//   E, Y: accumulators of t and of y (in the gain windows), 18 bits each in chunks of 4 bits with
//     the carry between chunks registered: the value is the chunks plus the pending carries, and
//     4 cycles of zero input after the last term leave none pending. Both also shift right: zeros
//     in over 18 cycles clear them (the first 18 cycles of a band trial and of the high gain
//     window), and their bits go out to H and G.
//   H, G: 18-bit shift registers. BAND: H holds the last err_ok, G the last err_fail, each taken
//     from E bit by bit in the first 18 cycles of the next trial (E clears as it shifts). GAIN:
//     e_hi (E) into H and sy_hi (Y) into G in cycles 8..25 of the low measurement's settling.
//     The choice after the last trial adds E to G (the trial was ok) or to H (it failed) bit by
//     bit, 18 bits.
//   TRIM, after 7 cycles for the low window's sums: six passes of 32 cycles, bit i = cyc_q[4:0],
//     pass = cyc_q[7:5], every operand least significant bit first:
//     pass 0  S = G + Y (sy_hi + sy_lo) into G and A = H + G - E - Y (e_hi - e_lo + sy_hi - sy_lo
//             = Q*CountRatio*(cnt_hi - cnt_lo)) into H, bits 0..17; the reach sums de = H - E,
//             X1 = H - 3E (= de - 2 e_lo) and X2 = 3H - E (= 3 de + 2 e_lo) over bits 0..19, H and
//             E sign-extended from their latched signs. Reach: de > 0, X1 >= 0, X2 >= 0; FAIL at
//             the pass's end otherwise.
//     pass 1  W = (TrimNum*S - (2*TrimBase + 1)*512*A' - 1) >> 10: one tap of G (rotating) for
//             each set bit of TrimNum (323 = 256 + 64 + 2 + 1), one of A's 16-bit ring in H for
//             each set bit of 4608 = 4096 + 512, a signed carry, the taps of bit i added at cycle
//             i + 1; bits 10..28 shift into R = {r18_q, E} (19 bits).
//     pass 2..5  the division steps k = 3..0 on R (bits 0..18) with A' << k from A's ring; A's
//             ring turns twice a pass, so it is back in place for the next.
//     trim = 0 when W < 0, else min(15, q + 1) of the quotient bits q.
//   cyc_q (12 bits): the step counter of every state; in SManHold it counts the preset's edges
//     from 1; in TRIM its top bit marks the 7-cycle wait and its low 8 bits the passes. Its
//     increment is two 6-bit halves.
//   Synthesis and timing: the flow's synthesis step (flow/config.mk) and OpenSTA on its netlist
//   with flow/constraint.sdc, ideal clocks, before placement (development run): this block alone
//   1090 cells (214 flops); its worst register path (t's subtract) +2.42 ns at ss_n40C_1v60 and
//   +3.11 ns at ss_100C_1v60, cal_done and cal_fail to their ports +1.72 and +1.85 ns. The routed
//   figures are the flow's.
// Widths (every value the ports can deliver: delta_i <= 7 a cycle, y = max(0, K + c) <= 255 + 7
//   = 262; design arithmetic)
//   y 9 bits; Q*CountRatio*delta <= 16*7 = 112, 7 bits; t in -262..112, 10 bits signed.
//   E 18 bits signed: a band window's err in -128*262..128*112 = -33536..14336, e_hi and e_lo in
//     -256*262..256*112 = -67072..28672 (within +-2^17). Y 18 bits: sy <= 256*262 = 67072.
//   H, G as E and Y; S <= 134144 < 2^18; A = Q*CountRatio*(cnt_hi - cnt_lo) within +-16*7*256 =
//     +-28672 < 2^15 (its ring is 16 bits).
//   Reach: de within +-95744, X1 = e_hi - 3 e_lo in -153088..229888, X2 = 3 e_hi - e_lo in
//     -229888..153088: 19 bits signed, formed over 20.
//   Choice: err_ok in -33536..0 and err_fail in 1..14336: their sum within 18 bits signed.
//   W: TrimNum*S - 4608*A' - 1 in -4608*28672 - 1..323*134144 - 1 = -132120577..43328511, 29 bits
//     signed (bits 0..28 formed); W = bits 10..28, 19 bits signed (-129025..42312). Division: R
//     in -8*28672..42312, within +-2^18 (19 bits). The W pass's carry lies in -2..4 (5 bits
//     signed).
// Differences from the sequencer before the carries were registered (same results for every input
//   sequence otherwise, which a scratch Verilator bench compared: the earlier RTL and this one fed
//   from models whose counts run from each band or preset change, over random cases and the
//   trim's and the reach check's boundaries):
//   - durations: BAND 691 cycles (640), TRIM 199 (2 + the code), FAIL after TRIM's cycle 39 (2);
//     the calibration 2362 (2114 + the code). Every measurement's settling and window stay as they
//     were relative to the band or preset change that starts them; the added cycles lie after a
//     window's end (7 a trial, 19 more after the last one) and in TRIM;
//     Events at a given time from the start (a restart, a write, a loss of lock) therefore meet
//     the sequence at a later point of it;
//   - step_q4 scales each cycle's count as it is sampled (before: the window's count by the
//     step_q4 of its last edge in BAND, and the gain windows' counts by that of TRIM's cycles); a
//     write of step_q4 between a window's first sample and that use is the only case that
//     differs;
//   - the counts: the VCO and the modulator run on through the added cycles, so a window that keeps
//     its place relative to its preset change still starts at another phase of both, and its
//     whole-edge count can differ by one edge (the model bench at ss, development runs: cnt_hi -
//     cnt_lo one edge lower at three of four points, codes 7 / 10 / 10 / 13 for 6 / 9 / 9 / 13
//     with the earlier loop side, 7 / 9 / 9 / 13 in the clean-clone CI of commit b9e0184 with the
//     present one; below: TRIM). A model whose counts restart at each band or preset change gives
//     the same codes;
//   - band_o is one register (before: found | trial, two registers and an OR).
// Sequence (all counts in reference cycles, falling edges of clk_ref; 100 MHz reference)
//   BIAS    en = 1 (ctrl bit 3), preset = 3'b010 (the ladder holds vctrl at 25/48 of vdd, 0.93 V at
//           tt, 1/48 of vdd above the middle of 0.6..1.2 V: analog/vctrl_preset.sp says why), BiasCycles = 256 (2.56 us): from a cold start the
//           pump slices' ib pins come within 10 mV of their final voltage by 558 ns at tt, 27 C, 584 ns
//           at ss, -40 C and 455 ns at ff, -40 C (analog/bias.sp's cold-start bench, en rising at 7 ns,
//           schematic; the bias before its DAC was widened, not rerun), and the filter's C1
//           (111.6 pF through R1 = 11.24 kohm, analog/lpf.sp: time constant 1.258 us with the 59 ohm
//           hold, 1.68 us at ss, where the model bench read R1 13.44 kohm and C1 124.5 pF) charges from
//           0 V through the preset's hold; while it charges, its current through the hold's
//           resistance (31 to 59 ohm: benches/model/pump_dc.sp at tt, ss and ff, schematic, the
//           amplifier of analog/vctrl_preset.sp) pulls the held node off the tap by
//           (tap - v_C1)*Rh/(R1 + Rh), about 3.7 mV at a cold start (ss, 56 ohm, the middle tap
//           0.885 V) and 0.8 mV after these 2.56 us (design arithmetic).
//   BAND    (modes 1, 3) successive approximation over the 4-bit band, MSB first, preset 010:
//           trial band = found | bit; one band measurement (32 + 128); err > 0 clears the bit
//           again. The result b is the highest band with err <= 0 (bands rise monotonically at a
//           fixed vctrl); the last trial that was too fast is b + 1. Choice rule: the band of b
//           and b + 1 whose |err| is the smaller (b on a tie); b = 15 when no trial was too fast,
//           band 0 when every trial was (band 0 is then the slowest, so the nearest).
//           In the sequencer: err_fail > 0 >= err_ok by construction, so |err_fail| < |err_ok| is
//           err_fail + err_ok < 0, and a failed trial leaves its bit clear, so the found band is
//           not 15 whenever a trial failed: b + 1 when err_fail + err_ok < 0, else b.
//           A trial: the band changes at cycle 0, 32 cycles settle, the window's samples are the
//           edges 33..160 after the change; its err is complete 7 cycles later (the sample
//           pipeline, 3, and the accumulator's carries, 4) and decides the trial at cycle 168,
//           the next trial's band change. After the last trial, 18 cycles add err_fail and err_ok
//           bit by bit and the chosen band is set 19 cycles after the last decision.
//           3 x 168 + 168 + 19 = 691 cycles (6.91 us; 640 before the carries were registered).
//   GAIN    at the chosen band: one gain measurement at preset 3'b100 (29/48 of vdd, 1.08 V at tt)
//           and one at 3'b001 (21/48, 0.78 V): cnt_hi, sy_hi, cnt_lo, sy_lo, each after 224 cycles of
//           settling (the node moves by 0.15 and 0.30 V, 1/12 and 2/12 of vdd, and C1's charging
//           current through the hold would pull it back by at most 0.78 and 1.57 mV at first, the
//           step times Rh/(R1 + Rh) with Rh at most 59 ohm, decaying with (R1 + Rh)*C1 = 1.258 us;
//           after 2.24 us at most 0.13 and 0.26 mV; at ss (R1 and C1 as in BIAS, time constant
//           1.68 us) 0.65 and 1.30 mV at first and 0.17 and 0.34 mV after: design arithmetic on
//           analog/lpf.sp's R1 and C1, as in BIAS above). The four slices' DN current (the channels run faster than the
//           reference) pulls the held node by at most 4 x 12 uA x 59 ohm = 2.8 mV more, nearly the
//           same at both taps.
//           2 x 480 = 960 cycles (9.6 us): the high window's sums go from E and Y to H and G in
//           cycles 8..25 of the low measurement's settling, so no cycle is added. A first version
//           settled for 32 cycles and its trim came out two codes above the rule at 10.67 (the logic
//           bench around the model).
//   TRIM    (199 cycles: 7 for the last sums to complete, then six serial passes of 32; below:
//           Topology) the pump trim and the reach check, preset 010:
//           Reach: with e_lo = err at the low tap t1, e_hi = err at the high tap t3 and de = e_hi -
//           e_lo, the loop locks where err = 0, at vctrl = t1 - (t3 - t1) * e_lo/de (linear between
//           the taps). The chosen band reaches the target when de > 0 and that point lies within
//           half the taps' span beyond either tap, i.e. -0.5 <= -e_lo/de <= 1.5: 2*e_lo <= de and
//           -2*e_lo <= 3*de. With the taps at 21/48 and 29/48 of vdd that is 17/48..33/48 of vdd, the
//           0.6..1.2 V window raised with the taps by 1/48 of vdd: 0.633..1.230 V at tt, 0.601..1.168 V
//           at ss and 0.665..1.292 V at ff on the taps that benches/pump/run_pump.py preset measures
//           (design arithmetic). Otherwise (no band reaches the target: the nearest band at the middle
//           tap cannot put vctrl at lock within that window, or the VCO does not respond to vctrl) the
//           calibration FAILS.
//           Trim: the loop's bandwidth goes with Icp*Kvco/N. The pump slice current is
//           I(8)*(TrimBase + cptrim)/(TrimBase + 8) = 10 uA*(4 + cptrim)/12 (analog/bias.sp: 4 always-on
//           units and 1, 2, 4, 8 switched over a 12-unit reference) and the filter (analog/lpf.sp) was
//           sized for Kvco0 = 163.7 MHz/V with 40.24 uA (cptrim 8) at N0 = 9.3. The trim holds
//           (4 + cptrim)*Kvco/(N+alpha) = 12*Kvco0/N0. With the counts, Kvco/(N+alpha) =
//           Q*Dc/(sy*T_ref*dV) where Dc = CountRatio*(cnt_hi - cnt_lo) is the VCO-cycle
//           difference of one gain window, sy that window's sum of y and dV the ladder's tap
//           difference (0.2985 V, taps 0.7823 and 1.0809 V at tt, schematic, benches/model/pump_dc.sp,
//           each held about 1.6 mV lower while the slices' DN current pulls it; it follows vdd: 0.2834 V
//           at ss, 0.3134 V at ff, held). So the trim is the code c whose (TrimBase + c)*1024*A is
//           nearest TrimNum*(sy_hi + sy_lo), with A = Q*CountRatio*(cnt_hi - cnt_lo) and TrimNum/512 =
//           323/512 = 12*Kvco0*dV/(N0*f_ref) (Kvco0 = 163.7 MHz/V at dV = 0.2985 V; design arithmetic).
//           The rule: c steps up from 0 (to at most 15) while
//           (TrimBase + c + 1/2)*1024*A < TrimNum*(sy_hi + sy_lo), with A taken as 0 when A <= 0.
//           Its closed form, which the sequencer computes (design arithmetic): with A' = max(A, 0),
//           S = sy_hi + sy_lo and R0 = TrimNum*S - (2*TrimBase + 1)*512*A', step c is taken while
//           R0 - 1024*c*A' > 0, i.e. R0 - 1 >= 1024*c*A', i.e. W >= c*A' with
//           W = floor((R0 - 1)/1024) (c*A' is an integer). The condition falls with c, so
//             trim = 0 when W < 0, else min(15, floor(W/A') + 1)  (15 when A' = 0),
//           which holds A <= 0 as before: W < 0 exactly when S = 0 (code 0), else 15. floor(W/A')
//           comes from a 4-step non-restoring division (R = W; for k = 3..0: R = R - A'*2^k when
//           R >= 0, else R + A'*2^k; quotient bit k = (R >= 0)), which gives floor(W/A') when
//           W < 16*A' and 15 when W >= 16*A' or A' = 0, where min(15, . + 1) is 15 either way.
//           Checked against the stepping loop over about 10 million (S, A) pairs, every code's
//           boundary (2*TrimBase + 2c + 1)*512*A = TrimNum*S and one either side among them, in a
//           scratch script (not a bench).
//           Span: with the VCO frequency differences D = (f_hi - f_lo)/(N+alpha) between the held gain
//           taps on the model bench (`signoff sim signoff/ustapll.toml model --corner C`, schematic
//           parameters at the corner, this filter and bias, the oscillator of three earlier-width
//           devices a core device and the 72 + 27 B band plan, the taps at 21/48 and 29/48 of vdd: tt 9.07 /
//           7.16 / 7.18 / 5.82 MHz, ss 6.18 / 4.89 / 4.91 / 3.84, ff 13.41 / 10.53 / 10.57 / 8.82 at
//           N+alpha 8 / 9 + 1/3 / 9.3 / 10 + 2/3, development runs of this design) the
//           rule's ratio x = 2*TrimNum*f_ref/(1024*D) must stay within 4.5..18.5 for codes 1..14: D
//           spreads 3.5 : 1 and, with the counts' 2 edges (below), 3.9 : 1, which the former law
//           (8 + c)/16 could not hold (codes 1..14 span 22.5/8.5 = 2.65 : 1) and (4 + c)/12 does
//           (18.5/4.5 = 4.1 : 1). TrimNum 323 puts ff 8 at x = 4.70 (code 1; 4.57 with the counts) and
//           ss 10 + 2/3 at 16.43 (code 12 at the expected counts, 13 in the model bench's run; 11..14
//           within the counts, 17.79 at the top). TrimNum 323 was set on the ladder's former taps, 1/48 of
//           vdd lower (the failure note named below); on the present taps every point's x clears the
//           rule's steps by 0.4 % or more at the expected counts (ss 10 + 2/3 the nearest, 16.43 against
//           16.5), with ss 9 + 1/3 and 9.3 on code 9 (design arithmetic on the model bench's parameter
//           files: the rule, python/ustapll/startpoint.py's trim_code and trim_code_range). A wider span costs resolution at the low codes: one code is
//           1/(4 + c) of the current (25 % at code 0, 11 % at 5, 5.3 % at 15).
//           Counts: each window counts whole clk_div edges in a fixed time (its expected count less a
//           fraction, or that plus one), so cnt_hi - cnt_lo lies within 2 edges of its expected value
//           and gives Kvco within 2/(cnt_hi - cnt_lo) (42.8 edges at tt 9.3, 4.7 %; 29.2 at ss, 6.8 %;
//           62.9, 3.2 % at ff): where the rule's ratio lies that near a code's step, the trim lands on
//           either code (the jitter budget prints the codes reached, pump_trim_low and pump_trim_high).
//           A SATURATED trim (the code wanted is below 0 or above 15: Kvco/(N+alpha) more than 3.4
//           times or less than 0.62 times the design's, 12/3.5 and 12/19.5) is clamped to 0 or 15 and does NOT
//           set cal_fail: the loop still locks, with its bandwidth off by the clamped ratio, which the
//           bandwidth row judges.
//           What the trim does not see (the design failure note "pump trim: the gain between the taps
//           is not the gain at lock"): the VCO's local gain at lock against the secant between the taps
//           (0.880..1.047 at the bins on the model bench: ss locks at 0.739 V in bin 8, tt at 0.80 V in
//           9.3; further apart at a near tie of two bands, where band search can take either and the
//           lower band locks about half a band's step above the middle tap, the upper one as far below:
//           the model bench's tie runs, benches/model/model.py step 5), and the corner's R1, pump
//           current, PFD gain and tap spacing (ss about 15 % above tt, ff about 12 % below, from the
//           earlier oscillator's runs).
//           The model bench (`signoff sim signoff/ustapll.toml model --corner C`, this TrimNum and
//           TrimBase, this filter and bias; schematic parameters; development runs of this design)
//           calibrates codes 3 / 5 / 5 / 7 at tt, 6 / 9 / 9 / 13 at ss and 1 / 2 / 2 / 3 at ff (N+alpha
//           8 / 9 + 1/3 / 9.3 / 10 + 2/3; ff's 10 + 2/3 on band 6) and gives 1.738 / 2.171 / 1.693 MHz
//           at 9.3 and 1.693..2.171 MHz over the twelve points, and 1.538..2.288 MHz at the two bands of
//           each tie (1.538 MHz at tt, band 9 of the tie near 10 + 2/3; 2.288 MHz at ss, band 11 of the
//           tie near 10 + 2/3; the clean-clone CI of commit c2f9f86). The code at ss 8 moves between 6 and 7 with the gain windows' whole-edge
//           counts, which move with the modulator's phase at the windows' starts (Differences, above). With the VCO of the
//           logic bench's tt parameter file (benches/logic/model_params_tt.txt, copied from the model
//           bench's run at tt in the clean-clone CI of commit c2f9f86, the file's first lines name it) the logic
//           bench (`signoff sim signoff/ustapll.toml logic`, development run) checks the codes against
//           the rule within one code (benches/logic/tb_logic.sv, whose own copy of the rule holds
//           TrimNum 323); it calibrates bands 5 / 7 / 9 and codes 3 / 5 / 7 at 8, 9 + 1/3 and
//           10 + 2/3, the rule's codes at 323, failures 0.
//   FAIL    cal_fail = 1, cal_done = 0, preset 010 held, divider at CountRatio, the found band on
//           the output; it stays so until a restart (ctrl bit 7) or a reset.
//   FINAL   preset 010 for FinalCycles = 256 (2.56 us): the filter's big capacitor (112 pF
//           through 11.2 kohm, time constant 1.258 us with the 59 ohm hold, 1.68 us at ss, as in BIAS)
//           comes back to the middle tap after the
//           gain measurement, so the loop starts near its operating point. fbyp = 0 from the
//           first cycle of FINAL (the edge that enters it): the V2I's bias-noise filter goes in
//           while the preset still holds the node, so the step that opening the bypass makes
//           settles within these 2.56 us, before RELEASE.
//   RELEASE (1 cycle) preset = 3'b000, cal_done = 1, the DWA leaves its hold, and release_o
//           pulses: modulator, DWA and lock detector restart (update 1 of the loop is the next
//           falling edge but one).
//   ACQ     wait for lock (ustapll_lock.sv: 1024 consecutive reference cycles of exactly one lead
//           edge each, every lead edge in the reference's low half; about 1030 cycles after the
//           release in the logic bench); AcqCycles = 2048 (20.48 us) without lock starts a
//           recalibration.
//   LOCKED  lock = 1; when lock falls (a cycle whose count is not one or a lead edge in the
//           reference's high half: loss of lock, lol is set) the sequencer recalibrates.
//   Recalibration: cal_done = 0, fbyp = 1, preset 010, divider at CountRatio, then BAND (modes
//           1, 3) or GAIN (mode 2); no BIAS wait.
//   fbyp (the bypass of the V2I's bias-noise filter: 1 = bypassed, the band mirror's gates follow
//           the ib_v2i diode within ns; 0 = the filter in, the locked low-noise state): 1 in reset
//           and from every start, restart or recalibration through BIAS, BAND, GAIN and TRIM, and
//           in FAIL; 0 from the first cycle of FINAL through RELEASE, ACQ and LOCKED. Manual mode:
//           1 while the preset code is on, 0 from the edge that releases it; with preset code
//           3'b000 (PresetCodeRst = 3'b000 after a reset) 0 from the first edge after the
//           synchronised reset release (update 1), 0 at once at a restart.
//   Duration of a calibration from the synchronised reset release or a restart (modes 1 and 3):
//   BIAS 256 + BAND 691 + GAIN 960 + TRIM 199 + FINAL 256 = 2362 reference cycles (23.62 us):
//   RELEASE and cal_done come at the 2362nd falling edge after the start's edge; then the loop's
//   own acquisition. Mode 2 (no BAND): 1671; a recalibration takes 256 cycles less (no BIAS). A
//   calibration that fails does so at TRIM's cycle 39 (after its first pass): 256 + 691 + 960 + 39
//   = 1946 (mode 2: 1255). Design arithmetic on the counts above; the RTL test checks the 2362 of
//   mode 3, and a scratch bench of this block gave 2362, 1671, 1946 and 1255. Before the carries
//   were registered: 2114 + the trim code (TRIM took 2 + the code), and FAIL at 1858.
//
// Outputs: preset, fbyp, hold_o (to the DWA: fixed ratio), release_o (pulse), cal_done and cal_fail
//   are registers (fbyp: one flop on the falling edge of clk_ref, no logic after it, so no glitch);
//   band_o (the trial band during the search, then the found band: one register, band_out_q,
//   written with the trial band or the choice at the edges where the band changes) and cptrim_o
//   (the trim) select between registers of this block and of the register block by the mode
//   latched at the start, with no logic between them and the outputs but that selection.
// Timing: FALLING edge of clk_ref, asynchronous active-low reset rst_ni, synchronous restart (every
//   flop on the kit's clock gate of the inverted reference, clocked when that rises, which is clk_ref's
//   falling edge; the gate is off in the idle states SManRun, SFail and SLocked once nothing is left to
//   change: below, clock gate):
//   start_i = 1 (the synchronised reset release, ustapll_rst_sync.sv, or ctrl bit 7) puts the
//   sequencer at the start of the mode in `mode` (the reset values: preset = PresetCodeRst,
//   band = BandRst, cptrim = CptrimRst, fbyp = 1).
`timescale 1ns / 1ps
`default_nettype none

module ustapll_seq #(
    parameter logic [3:0] BandRst      = 4'd8,
    parameter logic [3:0] CptrimRst    = 4'd8,
    parameter logic [2:0] PresetCodeRst = 3'b010,
    parameter int         CountRatio   = 4,
    parameter int         BiasCycles   = 256,
    parameter int         SettleCycles = 32,
    parameter int         GainSettleCycles = 224,
    parameter int         BandCycles   = 128,
    parameter int         GainCycles   = 256,
    parameter int         FinalCycles  = 256,
    parameter int         AcqCycles    = 2048,
    parameter int         TrimNum      = 323,   // 512 * 12 * Kvco0 * dV / (N0 * f_ref), Kvco0 163.7 MHz/V
    parameter int         TrimBase     = 4      // the pump DAC's always-on units: I = I(8) * (TrimBase + c) / (TrimBase + 8)
) (
    input  logic        clk_ref,
    input  logic        rst_ni,
    input  logic        start_i,         // synchronised reset hold or ctrl restart
    input  logic        reset_hold_i,    // synchronised reset hold alone (reset values)
    input  logic [1:0]  mode,
    input  logic [2:0]  preset_code,
    input  logic [7:0]  preset_cycles,
    input  logic [3:0]  band_reg,
    input  logic [3:0]  cptrim_reg,
    input  logic        step_q4,
    input  logic [7:0]  k_int,
    input  logic signed [3:0] c,
    input  logic [2:0]  delta_i,
    input  logic        lock_i,
    output logic [2:0]  preset,
    output logic        fbyp,
    output logic [3:0]  band_o,
    output logic [3:0]  cptrim_o,
    output logic        hold_o,
    output logic        release_o,
    output logic        cal_done,
    output logic        cal_fail
);

  typedef enum logic [3:0] {
    SManHold, SManRun, SBias, SBand, SGainHi, SGainLo, STrim, SFail, SFinal, SAcq, SLocked
  } state_e;

  // ---------------------------------------------------------------- widths (header: Widths)
  localparam int CycW   = 12;
  localparam int AccW   = 18;                        // E, Y, H, G
  localparam int AW     = 16;                        // A in H's low bits (its ring in TRIM)
  localparam int Chunk  = 4;                         // carry chain of one accumulator chunk
  localparam int NChunk = (AccW + Chunk - 1) / Chunk;
  localparam int FlushCycles = NChunk - 1;           // the chunk carries' way out
  localparam int RW     = AccW + 1;                  // R = {r18_q, E}: W and the division remainder
  localparam int PassLen = 32;                       // one serial pass (A: 2 rotations)
  localparam int KNeg   = (2 * TrimBase + 1) * 512;  // (2 TrimBase + 1) * 512 = 4608
  localparam int WLsb   = 10;                        // W = (R0 - 1) >> 10
  localparam int ReachLen = 20;
  localparam int BandLast = SettleCycles + BandCycles - 1;              // 159: last sample
  localparam int GainLast = GainSettleCycles + GainCycles - 1;          // 479
  localparam int PipeCycles = 3;                                        // sample -> E
  localparam int BandDecide = BandLast + PipeCycles + FlushCycles + 1;  // 167
  localparam int ChoiceLast = AccW - 1;             // 17: err_ok + err_fail's sign, after the last decision
  localparam int BandChoose = AccW;                 // 18: cycles after the last decision
  localparam int XferFirst = PipeCycles + FlushCycles + 1;              // 8: E -> H, Y -> G in GainLo
  localparam int TrimWait = PipeCycles + FlushCycles;                   // 7
  localparam int NPasses = 6;                                           // A, S and reach; W; 4 division steps

  // The widths above hold for TrimNum 1..2000 with at most 7 bits set and TrimBase 1..8 (header:
  // Widths: W within 19 bits, R0 - 1 within 29, the taps' sums within 3 and 2 bits).
  if (TrimNum < 1 || TrimNum > 2000 || $countones(TrimNum) > 7 || TrimBase < 1 || TrimBase > 8 ||
      $countones(2 * TrimBase + 1) > 3) begin : g_trim_range
    $error("ustapll_seq: TrimNum %0d or TrimBase %0d outside the widths' range", TrimNum, TrimBase);
  end

  state_e          state_q;
  logic [1:0]      mode_q;
  logic [CycW-1:0] cyc_q, cyc_inc;
  logic [3:0]      found_q, trial_q, band_out_q, cptrim_q;
  logic            have_ok_q, have_fail_q;
  logic            won_q;           // the cycle is in a measurement window
  logic            xfer_q, to_g_q;  // BAND: the last err goes to H (err_ok) or G (err_fail)
  // cyc_q + 1 in two halves (the upper one's carry-in is an AND of the lower bits; the synthesis
  // may still chain the half adders: 12 of them)
  assign cyc_inc = {cyc_q[CycW-1:6] + 6'(&cyc_q[5:0]), cyc_q[5:0] + 6'd1};

  // The gated clock of every flop of this block and the accumulators' pending carries (below: clock gate).
  logic       clk_g;
  logic [1:0] acc_cpend;             // a chunk carry of E (0) or Y (1) still pending

  // ---------------------------------------------------------------- sample pipeline
  // a: the edge's inputs; b: y = K + c (clamped at 0) and the scaled count; c: the term
  // t = Q*CountRatio*delta - y.
  logic [7:0]        ka_q;
  logic signed [3:0] ca_q;
  logic [2:0]        da_q, db_q;
  logic              sqa_q, sqb_q, va_q, vb_q, vc_q, ga_q, gb_q;
  logic [8:0]        yb_q;
  logic signed [9:0] tc_q;
  logic              counting;
  logic signed [9:0] y_raw;
  logic [6:0]        sd_b;          // Q*CountRatio*delta of stage b
  assign counting = won_q && (state_q == SBand || state_q == SGainHi || state_q == SGainLo);
  assign y_raw    = $signed({2'b00, ka_q}) + {{6{ca_q[3]}}, ca_q};
  assign sd_b     = sqb_q ? 7'(db_q * (4 * CountRatio)) : 7'(db_q * CountRatio);

  always_ff @(posedge clk_g or negedge rst_ni) begin
    if (!rst_ni) begin
      ka_q <= '0; ca_q <= '0; da_q <= '0; sqa_q <= 1'b0; va_q <= 1'b0; ga_q <= 1'b0;
      yb_q <= '0; db_q <= '0; sqb_q <= 1'b0; vb_q <= 1'b0; gb_q <= 1'b0;
      tc_q <= '0; vc_q <= 1'b0;
    end else begin
      ka_q  <= k_int;
      ca_q  <= c;
      da_q  <= delta_i;
      sqa_q <= step_q4;
      va_q  <= counting && !start_i;
      ga_q  <= (state_q != SBand);
      yb_q  <= y_raw[9] ? 9'd0 : y_raw[8:0];
      db_q  <= da_q;
      sqb_q <= sqa_q;
      vb_q  <= va_q;
      gb_q  <= va_q && ga_q;
      tc_q  <= $signed({3'b000, sd_b}) - $signed({1'b0, yb_q});
      vc_q  <= vb_q;
    end
  end

  // ---------------------------------------------------------------- E and Y: accumulators
  // E: the sum of t over a window (err of a band trial, e_hi, e_lo); Y: the sum of y over a gain
  // window (sy_hi, sy_lo). Chunks of Chunk bits, the carry between chunks registered (the value is
  // the chunks plus the pending carries; FlushCycles cycles of zero input after the last term
  // leave none pending). Each also shifts right (clearing with zeros, handing its sum on to H or G,
  // and in TRIM: E is R's low bits).
  localparam int IdxE = 0, IdxY = 1;
  logic [1:0][AccW-1:0] acc_in, acc_v;
  logic [1:0]           acc_sh, acc_shin;
  assign acc_in[IdxE] = vc_q ? {{(AccW-10){tc_q[9]}}, tc_q} : '0;
  assign acc_in[IdxY] = gb_q ? {{(AccW-9){1'b0}}, yb_q} : '0;

  for (genvar g = 0; g < 2; g++) begin : g_acc
    logic [AccW-1:0]   q, sum;
    logic [NChunk-1:0] co, ci;
    logic [NChunk-1:1] c_q;
    assign ci[0] = 1'b0;
    for (genvar k = 0; k < NChunk; k++) begin : g_ch
      localparam int Lo = k * Chunk;
      localparam int Wd = (AccW - Lo < Chunk) ? AccW - Lo : Chunk;
      if (k > 0) begin : g_c
        assign ci[k] = c_q[k];
      end
      assign {co[k], sum[Lo +: Wd]} = {1'b0, q[Lo +: Wd]} + {1'b0, acc_in[g][Lo +: Wd]} + {{Wd{1'b0}}, ci[k]};
    end
    always_ff @(posedge clk_g or negedge rst_ni) begin
      if (!rst_ni) begin
        q   <= '0;
        c_q <= '0;
      end else if (acc_sh[g]) begin
        q   <= {acc_shin[g], q[AccW-1:1]};
        c_q <= '0;
      end else begin
        q   <= sum;
        c_q <= co[NChunk-2:0];
      end
    end
    assign acc_v[g] = q;
    assign acc_cpend[g] = |c_q;
    logic unused_co;
    assign unused_co = co[NChunk-1];
  end

  logic [AccW-1:0] e_v, y_v;
  assign e_v = acc_v[IdxE];
  assign y_v = acc_v[IdxY];
  logic unused_y;
  assign unused_y = ^y_v[AccW-1:1];     // Y is read bit by bit as it shifts

  // ---------------------------------------------------------------- H and G: shift registers
  // BAND: H holds the last err_ok, G the last err_fail. GAIN: H = e_hi, G = sy_hi (handed on from E
  // and Y in GainLo's settling). TRIM: pass 0 turns them into A (H) and S (G); A's low AW bits
  // rotate as a ring through the W pass and the division steps, G rotates through the W pass.
  logic [AccW-1:0] h_q, g_q;
  logic            h_sh, h_ring, g_sh, h_shin, g_shin;
  always_ff @(posedge clk_g or negedge rst_ni) begin
    if (!rst_ni) begin
      h_q <= '0;
      g_q <= '0;
    end else begin
      if (h_ring)    h_q <= {h_q[AccW-1:AW], h_q[0], h_q[AW-1:1]};
      else if (h_sh) h_q <= {h_shin, h_q[AccW-1:1]};
      if (g_sh)      g_q <= {g_shin, g_q[AccW-1:1]};
    end
  end

  // ---------------------------------------------------------------- band decision and choice
  logic          err_pos, cs_q, sum_neg_q, last_pos_q, o_bit;
  logic [1:0]    cs_sum;
  logic [3:0]    found_d, chosen;
  logic          band_dec, choice, first18, xfer_win;
  // cyc_q < AccW, and XferFirst <= cyc_q < XferFirst + AccW: compares on the low 5 bits
  assign first18  = (cyc_q[CycW-1:5] == '0) && (cyc_q[4:0] < 5'(AccW));
  assign xfer_win = (cyc_q[CycW-1:5] == '0) && (cyc_q[4:0] >= 5'(XferFirst)) &&
                    (cyc_q[4:0] < 5'(XferFirst + AccW));
  assign err_pos  = !e_v[AccW-1] && (e_v != '0);
  assign found_d  = err_pos ? found_q : (found_q | trial_q);
  assign band_dec = (state_q == SBand) && (trial_q != 4'd0) && (cyc_q == CycW'(BandDecide));
  assign choice   = first18 && (state_q == SBand) && (trial_q == 4'd0);
  // err_ok + err_fail: the last trial's err (E) and the other one (G after an ok trial, H after a
  // fail), bit by bit; its sign after AccW bits
  assign o_bit    = last_pos_q ? h_q[0] : g_q[0];
  assign cs_sum   = 2'(e_v[0]) + 2'(o_bit) + 2'(cs_q);
  assign chosen   = !have_ok_q ? 4'd0 : !have_fail_q ? found_q : sum_neg_q ? found_q + 4'd1 : found_q;

  // ---------------------------------------------------------------- trim and reach (serial)
  // In TRIM, cyc_q counts the passes: bit = cyc_q[4:0], pass = cyc_q[7:5] (after the wait, whose
  // cycles have cyc_q[11] set).
  logic [4:0]  bit_i;
  logic [2:0]  pass_i;
  logic        run_trim, p0;
  logic        r18_q;                 // R[18]; R[17:0] is E
  logic signed [4:0] wc_q;            // carry of the W pass
  logic        sc_q;                  // carry of S = G + Y
  logic signed [1:0] ac_q, x1c_q, x2c_q;
  logic        dbr_q;                 // borrow of de = H - E
  logic        hp_q, ep_q, hs_q, es_q, de_nz_q, de_neg_q, x1_neg_q, x2_neg_q;
  logic        a_pos_q, w_neg_q, op_sub_q, dc_q;
  logic [2:0]  qb_q;
  logic [2:0]  tp_q, tp;              // the W pass's S taps, summed (registered: added a cycle later)
  logic [1:0]  tn_q, tn;              // and its A taps
  logic signed [5:0] w_tot;
  logic        w_bit, dv_bit, dv_a, hb, eb, s_bit, a_bit, de_bit;
  logic [1:0]  s_sum, dv_sum;
  logic signed [2:0] a_tot, x1_tot, x2_tot;
  logic signed [1:0] de_tot;
  logic        reach_ok;
  logic [3:0]  q_fin, trim_fin;
  assign bit_i    = cyc_q[4:0];
  assign pass_i   = cyc_q[7:5];
  assign run_trim = (state_q == STrim) && !cyc_q[CycW-1];
  assign p0       = run_trim && (pass_i == 3'd0);

  always_comb begin
    // pass 0: S = G + Y into G, A = H + G - E - Y (= e_hi - e_lo + sy_hi - sy_lo) into H, and the
    // reach sums de = H - E, X1 = H - 3 E, X2 = 3 H - E over ReachLen bits (H and E sign-extended
    // from the latched signs above bit AccW - 1)
    hb     = (int'(bit_i) < AccW) ? h_q[0] : hs_q;
    eb     = (int'(bit_i) < AccW) ? e_v[0] : es_q;
    s_sum  = 2'(g_q[0]) + 2'(y_v[0]) + ((bit_i == 5'd0) ? 2'd0 : 2'(sc_q));
    s_bit  = s_sum[0];
    a_tot  = 3'(h_q[0]) + 3'(g_q[0]) - 3'(e_v[0]) - 3'(y_v[0]) + ((bit_i == 5'd0) ? 3'sd0 : 3'(ac_q));
    a_bit  = a_tot[0];
    de_tot = 2'(hb) - 2'(eb) - ((bit_i == 5'd0) ? 2'd0 : 2'(dbr_q));
    de_bit = de_tot[0];
    x1_tot = 3'(hb) - 3'(eb) - 3'((bit_i != 5'd0) && ep_q) + ((bit_i == 5'd0) ? 3'sd0 : 3'(x1c_q));
    x2_tot = 3'(hb) + 3'((bit_i != 5'd0) && hp_q) - 3'(eb) + ((bit_i == 5'd0) ? 3'sd0 : 3'(x2c_q));
    // W pass: bit i of TrimNum*S - KNeg*max(A, 0) - 1; S[i - j] sits at G's position (-j) mod AccW
    // after i rotations, A[i - j] at (-j) mod AW of A's ring. The taps of bit i are summed at
    // cycle i and added at cycle i + 1; the carry starts at 0 and the -1 is a tap of bit 0.
    tp = 3'd0;
    for (int j = 0; j < 12; j++) begin
      if ((TrimNum >> j) % 2 == 1 && int'(bit_i) >= j && int'(bit_i) < j + AccW)
        tp = tp + 3'(g_q[(AccW - j) % AccW]);
    end
    tn = 2'd0;
    for (int j = 0; j < 16; j++) begin
      if ((KNeg >> j) % 2 == 1 && int'(bit_i) >= j && int'(bit_i) < j + AW)
        tn = tn + 2'(h_q[(AW - (j % AW)) % AW] && a_pos_q);
    end
    w_tot = 6'(wc_q) + 6'(tp_q) - 6'(tn_q);
    w_bit = w_tot[0];
    // division step k (pass 5 - k): R -/+ (max(A, 0) << k)
    dv_a = 1'b0;
    for (int k = 0; k < 4; k++) begin
      if (int'(pass_i) == 5 - k && int'(bit_i) >= k && int'(bit_i) < k + AW)
        dv_a = h_q[(AW - k) % AW] && a_pos_q;
    end
    dv_sum = 2'(e_v[0]) + 2'(dv_a ^ op_sub_q) + ((bit_i == 5'd0) ? 2'(op_sub_q) : 2'(dc_q));
    dv_bit = dv_sum[0];
  end
  assign reach_ok = !de_neg_q && de_nz_q && !x1_neg_q && !x2_neg_q;
  assign q_fin    = {qb_q, !r18_q};
  assign trim_fin = w_neg_q ? 4'd0 : (q_fin == 4'd15) ? 4'd15 : q_fin + 4'd1;

  always_ff @(posedge clk_g or negedge rst_ni) begin
    if (!rst_ni) begin
      r18_q <= 1'b0; wc_q <= '0; sc_q <= 1'b0; ac_q <= '0; x1c_q <= '0; x2c_q <= '0; dbr_q <= 1'b0;
      hp_q <= 1'b0; ep_q <= 1'b0; hs_q <= 1'b0; es_q <= 1'b0; de_nz_q <= 1'b0; de_neg_q <= 1'b0;
      x1_neg_q <= 1'b0; x2_neg_q <= 1'b0; a_pos_q <= 1'b0; w_neg_q <= 1'b0; op_sub_q <= 1'b1;
      dc_q <= 1'b0; qb_q <= '0; tp_q <= '0; tn_q <= '0; cs_q <= 1'b0; sum_neg_q <= 1'b0;
    end else begin
      // band choice
      if (band_dec) cs_q <= 1'b0;
      else if (choice) begin
        cs_q <= cs_sum[1];
        if (cyc_q[4:0] == 5'(ChoiceLast)) sum_neg_q <= cs_sum[0];
      end
      if (p0) begin
        sc_q  <= s_sum[1];
        ac_q  <= 2'(a_tot >>> 1);
        dbr_q <= de_tot[1];
        x1c_q <= 2'(x1_tot >>> 1);
        x2c_q <= 2'(x2_tot >>> 1);
        hp_q  <= hb;
        ep_q  <= eb;
        if (int'(bit_i) == AccW - 1) begin
          hs_q <= h_q[0];
          es_q <= e_v[0];
        end
        de_nz_q <= ((bit_i == 5'd0) ? 1'b0 : de_nz_q) | de_bit;
        if (int'(bit_i) == ReachLen - 1) begin
          de_neg_q <= de_bit;
          x1_neg_q <= x1_tot[0];
          x2_neg_q <= x2_tot[0];
        end
        if (bit_i == 5'(PassLen - 1)) begin
          a_pos_q  <= !h_q[AccW-1];
          op_sub_q <= 1'b1;
        end
      end else if (run_trim && pass_i == 3'd1) begin
        tp_q <= tp;
        tn_q <= tn + 2'(bit_i == 5'd0);         // the -1 comes with bit 0 (KNeg has no bit 0)
        wc_q <= (bit_i == 5'd0) ? 5'sd0 : 5'(w_tot >>> 1);
        if (int'(bit_i) > WLsb && int'(bit_i) <= WLsb + RW) r18_q <= w_bit;
        if (bit_i == 5'(PassLen - 1)) w_neg_q <= r18_q;
      end else if (run_trim) begin
        dc_q <= dv_sum[1];
        if (int'(bit_i) < RW) r18_q <= dv_bit;
        if (bit_i == 5'(PassLen - 1)) begin
          op_sub_q <= !r18_q;
          qb_q     <= {qb_q[1:0], !r18_q};
        end
      end
    end
  end

  // shift controls
  logic bclr, gclr, gxfer, wsh, dsh;
  assign bclr  = (state_q == SBand) && first18;      // E cleared, its err handed on (or the choice's sum)
  assign gclr  = (state_q == SGainHi) && first18;    // E and Y cleared
  assign gxfer = (state_q == SGainLo) && xfer_win;
  assign wsh   = run_trim && (pass_i == 3'd1) && (int'(bit_i) > WLsb) && (int'(bit_i) <= WLsb + RW);
  assign dsh   = run_trim && (pass_i >= 3'd2) && (int'(bit_i) < RW);
  always_comb begin
    acc_sh[IdxE]   = bclr || gclr || gxfer || choice || (p0 && int'(bit_i) < AccW) || wsh || dsh;
    acc_shin[IdxE] = (wsh || dsh) && r18_q;
    acc_sh[IdxY]   = gclr || gxfer || (p0 && int'(bit_i) < AccW);
    acc_shin[IdxY] = 1'b0;
    h_ring = run_trim && (pass_i != 3'd0);
    h_sh   = (bclr && xfer_q && !to_g_q) || (choice && last_pos_q) || gxfer || (p0 && int'(bit_i) < AccW);
    h_shin = p0 ? a_bit : e_v[0];
    g_sh   = (bclr && xfer_q && to_g_q) || (choice && !last_pos_q) || gxfer ||
             (p0 && int'(bit_i) < AccW) || (run_trim && pass_i == 3'd1);
    g_shin = p0 ? s_bit : (run_trim ? g_q[0] : (gxfer ? y_v[0] : e_v[0]));
  end

  // ---------------------------------------------------------------- state machine
  logic [CycW-1:0] settle_m1, win_last;
  logic            recal;
  assign settle_m1 = (state_q == SBand) ? CycW'(SettleCycles - 1) : CycW'(GainSettleCycles - 1);
  assign win_last  = (state_q == SBand) ? CycW'(BandLast) : CycW'(GainLast);
  assign recal     = (state_q == SLocked && !lock_i) ||
                     (state_q == SAcq && !lock_i && cyc_q == CycW'(AcqCycles));

  always_ff @(posedge clk_g or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q     <= SManHold;
      mode_q      <= 2'd0;
      cyc_q       <= CycW'(1);
      won_q       <= 1'b0;
      found_q     <= 4'd0;
      trial_q     <= 4'd0;
      band_out_q  <= BandRst;
      cptrim_q    <= CptrimRst;
      have_ok_q   <= 1'b0;
      have_fail_q <= 1'b0;
      xfer_q      <= 1'b0;
      to_g_q      <= 1'b0;
      last_pos_q  <= 1'b0;
      preset      <= PresetCodeRst;
      fbyp        <= 1'b1;
      hold_o      <= 1'b0;
      release_o   <= 1'b0;
      cal_done    <= 1'b0;
      cal_fail    <= 1'b0;
    end else if (start_i) begin
      // Start of the sequence of `mode` (during the reset hold: the reset values). In SManHold,
      // cyc_q counts the preset's edges from 1.
      mode_q      <= mode;
      cyc_q       <= CycW'(1);
      won_q       <= 1'b0;
      found_q     <= 4'd0;
      trial_q     <= 4'd0;
      have_ok_q   <= 1'b0;
      have_fail_q <= 1'b0;
      xfer_q      <= 1'b0;
      release_o   <= 1'b0;
      cal_done    <= 1'b0;
      cal_fail    <= 1'b0;
      band_out_q  <= reset_hold_i ? BandRst : band_reg;
      cptrim_q    <= reset_hold_i ? CptrimRst : cptrim_reg;
      if (reset_hold_i) begin
        if (mode == 2'd0) state_q <= SManHold;
        else              state_q <= SBias;
        preset  <= PresetCodeRst;
        fbyp    <= 1'b1;
        hold_o  <= 1'b0;
      end else if (mode == 2'd0) begin
        state_q <= SManHold;
        preset  <= preset_code;
        fbyp    <= (preset_code != 3'b000);
        hold_o  <= 1'b0;
      end else begin
        state_q <= SBias;
        preset  <= 3'b010;
        fbyp    <= 1'b1;
        hold_o  <= 1'b1;
      end
    end else begin
      release_o <= 1'b0;
      case (state_q)
        // ---------------- manual start
        SManHold: begin
          if (cyc_q[7:0] >= preset_cycles) begin
            state_q <= SManRun;
            preset  <= 3'b000;
            fbyp    <= 1'b0;
          end else begin
            cyc_q  <= cyc_inc;
            preset <= preset_code;
            fbyp   <= (preset_code != 3'b000);
          end
        end
        SManRun: ;
        // ---------------- calibration
        SBias: begin
          hold_o <= 1'b1;
          preset <= 3'b010;
          if (cyc_q == CycW'(BiasCycles)) begin
            cyc_q <= '0;
            if (mode_q[0]) begin
              state_q     <= SBand;
              found_q     <= 4'd0;
              trial_q     <= 4'b1000;
              band_out_q  <= 4'b1000;
              xfer_q      <= 1'b0;
              have_ok_q   <= 1'b0;
              have_fail_q <= 1'b0;
            end else begin
              state_q <= SGainHi;
              preset  <= 3'b100;
            end
          end else begin
            cyc_q <= cyc_inc;
          end
        end
        SBand, SGainHi, SGainLo: begin
          cyc_q <= cyc_inc;
          if (cyc_q == settle_m1) won_q <= 1'b1;
          if (cyc_q == win_last)  won_q <= 1'b0;
          if (state_q == SBand) begin
            if (band_dec && !start_i) begin
              found_q <= found_d;
              if (err_pos) have_fail_q <= 1'b1;
              else         have_ok_q   <= 1'b1;
              xfer_q     <= (trial_q != 4'b0001);
              to_g_q     <= err_pos;
              last_pos_q <= err_pos;
              trial_q <= trial_q >> 1;
              cyc_q   <= '0;
              if (trial_q != 4'b0001) band_out_q <= found_d | (trial_q >> 1);
            end
            if (trial_q == 4'd0 && cyc_q == CycW'(BandChoose)) begin
              band_out_q <= chosen;
              state_q    <= SGainHi;
              preset     <= 3'b100;
              cyc_q      <= '0;
            end
          end else if (cyc_q == win_last) begin
            cyc_q <= '0;
            if (state_q == SGainHi) begin
              state_q <= SGainLo;
              preset  <= 3'b001;
            end else begin
              state_q <= STrim;
              preset  <= 3'b010;
              cyc_q   <= -CycW'(TrimWait);
            end
          end
        end
        STrim: begin
          cyc_q <= cyc_inc;
          if (run_trim && bit_i == 5'(PassLen - 1)) begin
            if (pass_i == 3'd0 && !reach_ok) begin
              state_q  <= SFail;
              cal_fail <= 1'b1;
            end else if (pass_i == 3'(NPasses - 1)) begin
              if (mode_q[1]) cptrim_q <= trim_fin;
              state_q <= SFinal;
              fbyp    <= 1'b0;
              cyc_q   <= CycW'(1);
            end
          end
        end
        SFail: begin
          preset <= 3'b010;
          fbyp   <= 1'b1;
          hold_o <= 1'b1;
        end
        SFinal: begin
          if (cyc_q == CycW'(FinalCycles)) begin
            cyc_q     <= CycW'(1);
            preset    <= 3'b000;
            hold_o    <= 1'b0;
            release_o <= 1'b1;
            cal_done  <= 1'b1;
            state_q   <= SAcq;
          end else begin
            cyc_q <= cyc_inc;
          end
        end
        SAcq, SLocked: begin
          if (state_q == SAcq && lock_i) begin
            state_q <= SLocked;
          end else if (recal) begin
            // recalibrate
            cal_done    <= 1'b0;
            hold_o      <= 1'b1;
            preset      <= 3'b010;
            fbyp        <= 1'b1;
            cyc_q       <= '0;
            found_q     <= 4'd0;
            have_ok_q   <= 1'b0;
            have_fail_q <= 1'b0;
            if (mode_q[0]) begin
              state_q    <= SBand;
              trial_q    <= 4'b1000;
              band_out_q <= 4'b1000;
              xfer_q     <= 1'b0;
            end else begin
              state_q <= SGainHi;
              preset  <= 3'b100;
            end
          end else if (state_q == SAcq) begin
            cyc_q <= cyc_inc;
          end
        end
        default: state_q <= SManHold;
      endcase
    end
  end

  // ---------------------------------------------------------------- clock gate (ustapll_cg.sv)
  // Every flop of this block takes the rising edge of clk_g, the inverted reference gated (ustapll_cg.sv): the
  // falling edge of clk_ref, gated off while none of them can change: in SManRun, SFail and SLocked with lock_i = 1 (the idle states), once the sample pipeline and the
  // accumulators' carries have run dry (below). There the state machine assigns only what its registers already
  // hold (release_o = 0; in SFail preset 010, fbyp 1 and hold_o 1, which TRIM left; the term fail_hold checks
  // it), no shift control of E, Y, H or G is on and the trim's registers hold. The sample pipeline's data
  // registers (ka_q .. tc_q) may stop at any value there: they reach E and Y only through va_q, vb_q, vc_q and
  // gb_q, which are 0 while gated, and va_q becomes 1 only in a measurement window, at least SettleCycles edges
  // after the clock is back, with its stage's data taken at the same edge. The enable is 1 at every other edge:
  // any other state, a start (start_i), a fall of lock in SLocked (the recalibration), a pulse of release_o to
  // clear, and a pipeline flag or carry still to go. All of its terms are registers of this block and of the
  // start's and the lock detector's, launched at the falling edge before; the gate's latch closes at the falling
  // edge that it gates.
  logic cg_en, cg_idle, cg_busy, fail_hold;
  assign fail_hold = (preset == 3'b010) && fbyp && hold_o;
  assign cg_idle   = (state_q == SManRun) || (state_q == SFail && fail_hold) || (state_q == SLocked && lock_i);
  assign cg_busy   = va_q || vb_q || vc_q || gb_q || (|acc_cpend) || release_o;
  assign cg_en     = !cg_idle || start_i || cg_busy;
  ustapll_cg u_cg (.clk_i(!clk_ref), .en_i(cg_en), .gclk_o(clk_g));

  // ---------------------------------------------------------------- outputs
  // Registered sources, selected by the latched mode (mode_q changes only at a start).
  assign band_o   = mode_q[0] ? band_out_q : band_reg;
  assign cptrim_o = (mode_q != 2'd0 && mode_q[1]) ? cptrim_q : cptrim_reg;


endmodule

`default_nettype wire
