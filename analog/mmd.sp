* mmd (level) -- multi-modulus divider, ratio 4..15, three div23 cells with
* range extension and a ratio register
*
* Ports: vdd vss ck ratio0 ratio1 ratio2 ratio3 div
*   ck        VCO clock (full swing), rising edges counted
*   ratio0..3 division ratio, binary, LSB first, 4..15 (0..3 act as 4..7)
*   div       one pulse per division period; high for 2 ck cycles (ratio even)
*             or 3 ck cycles (ratio odd); its rising edge starts a period
*
* Chain: cell 1 (fin = ck, p = r0) -> cell 2 (fin = fout1, p = r1, modout =
* div) -> cell 3 (fin = fout2 through a clock gate, p = r2, modin = vdd).
* modin1 = modout2 (= div), modin2 = modout3 OR NOT r3.
* Ratio = 8 + 4 r2 + 2 r1 + r0 when r3 = 1 (three cells),
*         4 + 2 r1 + r0       when r3 = 0 (two cells; modin2 forced high).
*
* Ratio register: the bare chain reads its p bits at different ck edges of a
* period (cell 1 at the 2nd ck edge after div rises, cells 2 and 3 up to the
* 5th, and r3 through modin2 at several edges), so a change at the pins would
* give one mixed period. Four kit flops (dfxtp_1 x3, dfxbp_1 for r3, which also
* gives NOT r3) latch ratio0..3 on the RISING EDGE OF div. The value present at
* the pins one setup time before a div rising edge is the ratio of the period
* that this edge starts; the period in progress keeps the old value. The
* register output has until the 2nd ck edge after div rises (two ck periods
* minus the div delay) to settle.
*
* Range extension with a clock gate: when r3 = 0, cell 3 is not part of the
* count, and a free-running cell 3 would come back into the chain with a
* random phase at the next change from 4..7 to 8..15 (one wrong period). The
* kit clock gate dlclkp_1 (latch transparent while fout2 is low) stops fin3
* while r3 = 0, so cell 3 is frozen in the state it has at a period boundary
* and resumes in step. r3 changes just after div rises, while fout2 is low.
* Cell 3 holds its state while frozen through the keepers in div23 (its
* stage-3 outputs qb and mb are static latches while fin is low), so a stay in
* 4..7 of any length, such as the calibration's ratio 4, resumes in step.
* Without the keepers mb leaked 895 mV in a 180 ns freeze at ff, 125 C and the
* first period after it was 8 instead of 12 (see the hold figures below).
* The first period after power-up that uses cell 3 may be wrong if the divider
* started in 4..7 (cell 3's power-up state is arbitrary).
*
* Devices: 3 x 34 (div23) + 3 x 24 (dfxtp_1) + 28 (dfxbp_1) + 20 (dlclkp_1)
*   + 6 (or2_1) = 228.
* Wire-load estimates (schematic): 2 fF on each inter-cell clock net (f1 f2
* f3g), 1 fF on the modulus nets (mi2 mo3) and the register outputs, 3 fF on
* div (inside mmd; the wire to phase_sel is the parent's).
*
* Timing (schematic; `build/venv/bin/python benches/div/run_div.py ratios|sequence --corner
* tt|ss|ff`, 1.25 GHz unless named; ck through 200 Ohm, div loaded by phase_sel):
*   every ratio 4..15 divides correctly at tt, ss and ff at 1.25 GHz (with the
*   keepers in div23; before them also at ss at 0.8 GHz)
*   ck (mmd pin) -> div rising: 404 ps tt, 525 ps ss, 322 ps ff (the keepers
*   added 90 / 120 / 70 ps: their gates load fout and modout)
*   cell 3 frozen (`build/venv/bin/python benches/div/run_div.py hold --corner C [--temp T]`,
*   0.8 GHz, ratio 4 for 400 ns then 5, 6, 7 for 100 ns each): qb and mb move
*   by at most 0.07 mV, 0 period errors of 131 at ff 125 C, ss -40 C and tt;
*   without the keepers 895 mV and 6 period errors of 72 at ff 125 C
*   div high time: 2 ck cycles (ratio even) or 3 ck cycles (ratio odd)
*   ratio latching edge: div rising edge (all four bits). Safe window for a
*   ratio change at the pins, measured from the lead rising edge of phase_sel
*   (lead rises 0.61 to 0.67 ns after div at 1.25 GHz before the keepers, 0.49 ns
*   at ss with them: one ck cycle later less
*   the delay difference): from the lead rising edge to (N-1) T - 0.2 ns, N the
*   ratio of the period in progress, T the ck period. Tested: changes 0.3 ns
*   before the next div rise and just after lag falls at 1.25 GHz, and 5.0 and
*   6.5 ns after lead at 930 MHz (ratios 8..11), every period right at tt, ss, ff
*   (sequence bench, run before the keepers; with them rerun at ss: 0 errors,
*   lead rises 759 ps after div at 930 MHz, 485 ps at 1.25 GHz).
*   With ratio 7 or less at 930 MHz the window closes before 6.5 ns: a change
*   made that late applies one period later.
*   ck input: 9.5 fF (tt, charge per rising edge / vdd), 1.9 ps as 200 Ohm x C.

.subckt mmd vdd vss ck ratio0 ratio1 ratio2 ratio3 div
* ratio register, clocked by the rising edge of div
Xr0 div ratio0 vss vss vdd vdd p0 sky130_fd_sc_hd__dfxtp_1
Xr1 div ratio1 vss vss vdd vdd p1 sky130_fd_sc_hd__dfxtp_1
Xr2 div ratio2 vss vss vdd vdd p2 sky130_fd_sc_hd__dfxtp_1
Xr3 div ratio3 vss vss vdd vdd r3q r3n sky130_fd_sc_hd__dfxbp_1
* divider chain
Xc1 vdd vss ck  p0 div  f1 mo1 div23
Xc2 vdd vss f1  p1 mi2  f2 div div23
Xc3 vdd vss f3g p2 vdd  f3 mo3 div23
* range extension: modin2 = modout3 OR NOT r3; clock gate for cell 3
Xor mo3 r3n vss vss vdd vdd mi2 sky130_fd_sc_hd__or2_1
Xcg f2 r3q vss vss vdd vdd f3g sky130_fd_sc_hd__dlclkp_1
* wire-load estimates
C_w_f1 f1 vss 2f
C_w_f2 f2 vss 2f
C_w_f3g f3g vss 2f
C_w_f3 f3 vss 0.5f
C_w_mo1 mo1 vss 0.5f
C_w_mo3 mo3 vss 1f
C_w_mi2 mi2 vss 1f
C_w_div div vss 3f
C_w_p0 p0 vss 1f
C_w_p1 p1 vss 1f
C_w_p2 p2 vss 1f
C_w_r3q r3q vss 1f
C_w_r3n r3n vss 1f
.ends mmd
