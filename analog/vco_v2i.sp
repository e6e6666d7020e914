* vco_v2i: control voltage to current into the ring's starved rail vring, with a gain code (kvco)
* and a 16-band coarse current DAC (band).
*
* Ports: vdd vss vctrl ib_v2i kvco0 kvco1 band0 band1 band2 band3 fbyp vring
*   vctrl   control voltage (loop filter output), gate input only; working window 0.6..1.2 V;
*           frequency rises with vctrl.
*   ib_v2i  bias input. Convention (shared with analog/bias.sp): bias SINKS a fixed current I_B from
*           this pin (10 uA nominal, not trimmed, 0 when bias en = 0); this block presents a
*           diode-connected PMOS to vdd there (8 units of 1.0/0.5 um), so the pin sits at about
*           vdd - 1.0 .. 1.2 V. One unit carries I_B/8.
*   kvco0/1 gain code k = kvco0 + 2*kvco1 (full-swing CMOS; each drives one 0.84/0.42 um inverter,
*           gate load about 2 fF, estimate). The Vctrl current is mirrored into vring with gain (2 + k)/4
*           (diode dv 12 units; 6 output units always on, 3 on kvco0, 6 on kvco1): k = 0..3 gives 0.5, 0.75,
*           1.0, 1.25. Default code k = 2 (kvco1 = 1, kvco0 = 0), gain 1.0.
*   band0-3 band code B = band0 + 2*band1 + 4*band2 + 8*band3 (full-swing CMOS, LSB first; each drives
*           one 0.84/0.42 um inverter). Coarse current into vring I_band = I_B * (72 + 27*B) / 8
*           (band 0 = 9 I_B, one LSB = 3.375 I_B).
*   fbyp    bypass of the band gates' bias-noise filter (full-swing CMOS; drives one 0.84/0.42 um inverter,
*           gate load about 2 fF, estimate). 1 = bypassed: the band gates (node gb) follow the ib_v2i diode
*           through a transmission gate; 0 = filter in: gb follows ib_v2i through about 10 MOhm into about
*           15.6 pF (corner 1.01 kHz, tau 157 us at tt). Sequence (from the logic's sequencer): 1 during reset and
*           from every start, restart or recalibration through BIAS, band search, gain measurement and trim
*           (and in FAIL); 0 from the first cycle of FINAL through release, acquisition and lock. Manual mode:
*           1 while the preset code is on, 0 from its release. The filter carries no DC current: the ring
*           current is the same at fbyp 0 and 1 (see Figures).
*   vring   output: sum of the Vctrl current and the band current, sourced from vdd by PMOS mirrors.
*
* Topology
*   Vctrl path: NMOS mnv (3 units of 4/1 um) with res_high_po_1p41 (l = 20 um) source degeneration into a
*   PMOS diode of 12 units (8/0.5 um) on node dv; output units of the same size: 6 always on, 3 on kvco0,
*   6 on kvco1.
*   Band path: ib_v2i diode of 8 units (1/0.5 um); 72 output units always on, then 27, 54, 108, 216 units
*   switched by band0..band3.
*   Every switched group is switched in its drain path: the group's gates stay on their diode node
*   all the time (gb for the band groups, dv for the kvco groups), its drains join on an own node
*   (db0..db3, dk0, dk1), and a series PMOS switch (body vdd) connects that node to vring. The switch
*   gate is the code bit through an own inverter (nb0..nb3, nk0, nk1): bit 1 -> gate at vss -> on.
*   With the bit at 0 the group carries no current and its drain node rests at vdd.
*   Why: the first cut switched each group at its gate (an NMOS pass device to the diode gate, a PMOS
*   pull-up to vdd for bit 0). Turning a bit on then dumped the group's gate charge, precharged to
*   vdd, onto the diode node, which only the 10 uA bias sink could remove, and the weak NMOS pass
*   device left the group gate above the diode gate for tens of ns; the VCO ran far below its band
*   for 40 ns and more after every band change (failure note "vco: a band or gain change stalls the VCO for tens of
*   ns"). Now a code
*   change no longer moves a group's gate: it moves the group's drain (vdd <-> vring) and its channel
*   between triode at zero current and saturation. That still pulls the diode node, but down (toward more
*   current), which the diode's own gm restores; through the groups' gate-drain capacitance it most likely also
*   kicks gb, which the closed bypass returns to the diode with about 0.13 us (see the band-step figures).
*   Band-gate filter (bias noise): the band groups (72 always-on units, b0..b3) copy the current of the ib_v2i
*   diode, and with it the bias's relative noise and the diode's own, times the mirror ratio ((72 + 27 B)/8,
*   32.6 at band 7); that noise was 88.6 % of the jitter budget before this filter (77.7 ps at tt, failure
*   note "budget: the bias's noise, copied into the ring's current, puts the jitter far over 10 ps"). The
*   group gates sit on their own node gb: ib_v2i -> R -> gb, C from gb to vdd, so above the corner
*   1/(2 pi R C) the bias's and the diode's noise reach the ring divided by f/f_corner. The Vctrl path (dv)
*   is not filtered: it is inside the loop, which suppresses its noise below the loop bandwidth, and a pole
*   there would add phase to the loop. The filter carries no DC current (only gate and junction leakage),
*   so gb sits at ib_v2i.
*   Bypass: a transmission gate across R (xmbn nfet + xmbp pfet, 4/0.15 um), closed at fbyp = 1, driven
*   by two local inverters (nfb = not fbyp on xmbp, pfb = fbyp on xmbn). Without it the earlier attempt
*   (800 kOhm, 10 pF, no bypass; failure note above, Attempt 1) took 76.6 us after en to bring the ring
*   current within 0.1 %, against the sequencer's 2.56 us BIAS phase, and held a band step's charge for
*   8.4 us. With the bypass closed, gb and the capacitor follow the diode with tau = C (1/gm_diode + R_on),
*   about 0.13 us at tt (1/gm_diode 8.4 kOhm from an ac current into ib_v2i, the bypass bench's V2I deck
*   before the scale, times C).
*
* Sizes and why
*   Scale: the output units (band groups, always-on group, Vctrl output units), with what must follow them
*   (the series switches, the Vctrl diode dv, mnv and its degeneration), are three times as many as in the
*   earlier design (24 + 9 B band units, a 4-unit dv diode, mnv 4/1 um over 60 um), with vco_ring's core
*   three times as wide: the oscillator's noise set the jitter (11.41 / 10.71 / 12.69 ps at tt / ss / ff,
*   the V2I 7.81 / 7.10 / 8.28 ps of it; vco_ring header, failure note "budget: the oscillator's own noise
*   keeps the jitter over 10 ps"). Three times the units at the same current each carry three times the
*   current with sqrt(3) times the noise current (thermal and, at the same current density, flicker): the
*   relative noise of the ring current falls by sqrt(3) (design arithmetic). The ib_v2i diode and its
*   10 uA stay: the mirror ratio triples, but the bias's noise reaches the ring through the filter, and the
*   ratio multiplies the bias's relative noise by one.
*   Output PMOS L = 0.5 um: output resistance with little headroom; the ring rail reached 1.29..1.37 V at band
*   15, Vctrl 1.2 V, in the earlier design (run_vco.py --drops, tt/ss/ff and the temperature extremes; not rerun:
*   the scale gives three times the current into a ring three times as wide, the same rail), leaving
*   0.37..0.60 V across mirror and switch at vdd = 1.71..1.89 V.
*   Unit widths set overdrive about 0.2..0.25 V at nominal current (pfet_01v8 K' about 21 uA/V^2
*   from the bias bench), so the mirrors stay saturated up to vring = vdd - 0.35 V (less the switch
*   drop for the switched groups). The scale adds units, not width: a unit's current and overdrive stay.
*   Degeneration 20 um of res_high_po_1p41 (a third of the earlier 60 um for three times mnv's and dv's
*   units, so the same vctrl gives three times the current) makes the Vctrl gain mostly resistive (less
*   spread with process), and sets Kvco to about 140..300 MHz/V over the bands at the default code (the vco
*   bench's tables in the vco.sp header).
*   mnv L = 1 um for low flicker; its threshold makes the gain small near vctrl = 0.6 V, where the
*   bands, not Vctrl, set the frequency.
*   Band current I_B (72 + 27 B)/8: the whole range (band 15 at 1.2 V over band 0 at 0.6 V) is about 5.4:1 at one
*   corner (tt/-40 C, the vco bench), because the ring's frequency at a fixed code moves about 2:1 between ff/125 C
*   and ss/-40 C (band 0 at 0.6 V: 0.4561 / 0.2225 GHz; the ring runs close to the pfet threshold, and the bias core
*   current rises with temperature). A first cut with 6 I_B + B * 0.625 I_B covered tt and ff but missed ss/-40 C
*   (top 1.006 GHz) and ff/125 C (band 0 at 0.6 V: 1.000 GHz): failure note "vco: band range too narrow for the
*   temperature extremes". The earlier design had 24 + 9 B units (3 I_B + 1.125 B I_B); this is three times that,
*   the plain scale, with vco_ring's core as three earlier-width devices in parallel (its header), so a band code
*   stands for the current of three earlier rings side by side. Between the scale and this design the ring's core
*   was devices three times as wide, which the kit's width bins made faster per unit of current (0.9779 against
*   0.9502 GHz at 27 C at the same current per width) and faster when hot; the bands were re-centred to 91 + 26 B
*   for it, and a loop calibrated at 27 C then held 0.933 GHz only up to 110.6 C at tt (failure note "vco: the
*   scaled oscillator's vctrl drifts out of its window at 125 C"). With 72 + 27 B on this ring, 933 MHz lies at
*   tt/27 C in band 7 at vctrl 0.80 V (band 7 0.8976 / 0.9507 / 1.0212 GHz at 0.6 / 0.9 / 1.2 V), band 15 at 1.2 V
*   reaches 1.2316 GHz at ss/-40 C, 15.4 % over 1.067 GHz, and every speed bin stays inside 0.6..1.2 V over -40..125
*   C at tt, ss and ff for a loop calibrated at 27 C (the vco bench and benches/vco/lock_range.py, schematic; vco.sp
*   header). The LSB keeps adjacent bands overlapping: the overlap is about 1 - LSB / (the Vctrl path's current over
*   0.6..1.2 V); the worst pair in the vco bench is 37.1 % at ff/125 C.
*   Series switches: unit switch 4.5/0.15 um, b0 3, b1 6, b2 12, b3 24 units in parallel (one per 9 band
*   units) and one per 8/0.5 um kvco unit (k0 3, k1 6), so every band
*   group sees about the same drop. L = 0.15 um because the switch has little overdrive: its source sits at
*   vring and its body at vdd, so |Vt| is about 0.90 V (tt) .. 1.06 V (ss/-40 C) against Vsg of about 1.22 V
*   at vring = 1.2 V. Computed drop of b3 (216 units, about 260 uA at tt, 10.8 uA a switch unit as
*   before the scale) at vring = 1.2 V, from the triode resistance 1/(K'p (W/L) (Vsg - |Vt|)) with W/L = 24*4.5/0.15 =
*   720, Vsg - |Vt| = 0.32 V and K'p about 59 uA/V^2 (the switch's triode slope in an ngspice op at that
*   bias, tt): 19 mV (design arithmetic). Measured: see Figures. Half the width (2.25 um a unit) gave 40 mV
*   (tt) and 45 mV (ss/-40 C) at vring = 1.2 V; L = 0.3 um at twice the width removed most of the off-state
*   leakage (below) but gave 67 mV at ff (-40 C) against 23 mV (edited copies of the earlier design's
*   netlist in the same DC circuit as run_v2i_dc.py, schematic; the scale keeps a switch unit's current).
*   Off-state leakage of the switches adds current into vring while bits are 0 (see Figures): three times
*   the switches leak three times as much, against three times the band-0 current.
*   Filter resistor R: 8 segments of res_xhigh_po_0p69, l = 400 um each (kit model: 2 kOhm/sq body over
*   (l - 0.06)/0.634 squares plus two 92 Ohm heads), about 10.1 MOhm; body terminal at vss. Above the
*   corner its own noise reaches the ring as gm_band sqrt(4kT/R) / (2 pi f C): larger R and larger C both
*   lower it. gm_band triples with the units, and so does the ring current: the body's share of the ring
*   current's relative noise does not fall with the scale, only with C (below) or R. At 1 MHz, band 7, tt
*   the bodies give 2.52 pA/rtHz of the ring current's 9.43 pA/rtHz (V2I noise bench, Figures): 0.74e-8 /rtHz
*   of its 340 uA, against 0.85e-8 (0.963 pA/rtHz of 113 uA) before the scale; the 270-unit capacitor and the
*   band units' gates take it down by about 13 %.
*   Why res_xhigh_po and not res_high_po: no DC current flows in R, so its voltage coefficient (bias-dependent
*   body), its flicker noise (proportional to the current squared) and its larger spread do nothing but move
*   the corner; what is left is density: about 2 kOhm/sq against 0.32 kOhm/sq, i.e. a sixth of the body
*   area (10 MOhm is 0.69 x 3200 um; res_high_po_0p35 would need about 11000 um). The simulator's view of
*   its noise is not the reason: ngspice's .noise sees only the two end resistances of res_xhigh_po (its
*   body is a behavioural source), so a budget must add the body's 4kT/R itself.
*   Filter capacitor C: MOS capacitor, 270 x pfet_01v8 5/2 um (2700 um^2; 250 units before the scale), gate
*   on gb, drain, source and body at vdd. Its gate-source voltage is the band units' own Vsg (same device
*   type, vdd - gb), so it sits in inversion at every corner (overdrive about 0.15..0.25 V) and tracks the
*   mirror over process and temperature; 5.4 fF/um^2 (13.6 pF for 2500 um^2 from the earlier design's
*   corner and R), 2.7 times the density of cap_mim_m3_1 (2 fF/um^2). With the band units' gates (477 of
*   1/0.5 um, three times the earlier 159) gb now carries about 15.6 pF (the corner 1.013 kHz at tt with
*   R 10.1 MOhm, design arithmetic on the bypass bench's figure). Its voltage coefficient is high
*   (depletion to inversion), which helps: from a cold start (gb near vdd) it is small until gb falls near
*   |Vt| below vdd, so the bias's 10 uA has less charge to move than a linear capacitor of the same
*   small-signal value. L = 2 um keeps the channel's own resistance, in series with C and as noisy as a
*   resistor (R_ch/12 distributed, about 5 Ohm for all units), far below 1/gm_band. Leakage: the kit's
*   pfet_01v8 models gate tunnelling off (igcmod = igbmod = 0), so the simulations carry none; for a 4.1 nm
*   oxide at about 1 V it is of the order of pA over 2700 um^2, i.e. tens of uV on gb through 10 MOhm
*   (an estimate, not simulated). The MIM capacitor has no tunnelling and no voltage coefficient but would
*   need 2.7 times the area and a full 1 V of charge at start-up.
*   Why C is not larger: start-up with the bypass closed. The bias's 10 uA is the only current that can
*   pull gb and C down from vdd, and the last approach goes with tau = C (1/gm_diode + R_on). With 270
*   units the ring current is within 0.1 % 2.294 us after en at ss/125 C, the slowest point (1.713 us at
*   tt; Figures), inside the sequencer's 2.56 us BIAS phase, 0.27 us (10 %) to spare. The size was chosen on
*   the design before this one (91 + 26 B band units, band 6 at vctrl 0.84 V, edited copies of its netlist;
*   Figures): 250 units took 2.199 us at ss/125 C, 270 units 2.303 us and 290 units 2.411 us. Three times the
*   capacitor (750 units), which would take the body's noise to a third, needed 5.31 us at ss/125 C (4.37 us at
*   ss/-40 C, 4.01 us at tt, 3.57 us at ff/125 C, 3.15 us at ff/-40 C;
*   the same bench on a copy with its start-up record lengthened by 6.5 us): a BIAS phase of at least about
*   5.4 us (540 reference cycles) with a margin, against 2.56 us. R carries the rest of the noise target:
*   10 MOhm gives tau = 157 us, corner 1.0 kHz, well below the 10 kHz where the jitter integral starts.
*   Bypass switch 4/0.15 um nfet + 4/0.15 um pfet: at gb = 0.5..1.0 V (ss/-40 C .. ff/125 C) the nfet does
*   the work (its source at gb, gate at vdd); the pfet barely conducts there (Vsg = gb, body at
*   vdd), its overlap capacitance is driven the opposite way and cancels most of the nfet's gate feedthrough
*   when the gate opens. With 1/0.15 um switches the start-up took 2.77 us at ss/125 C against 1.87 us with
*   4 um (exploration copies of the earlier design, same start-up circuit as the bypass bench). When the
*   gate opens, the nfet's channel charge (about 4 x 0.15 um x 8.5 fF/um^2 x 0.3 V, 1.5 fC) goes mostly into
*   C, the stiffer node: about 0.1 mV, see Figures for the measured step. With fbyp = 0 both devices are far
*   off (nfet Vgs = -gb, pfet Vsg = gb - vdd), so no channel current flows across R; their junctions on gb
*   (1.16 um^2 each, nfet to substrate and pfet to the n-well at vdd) are the leakage that R turns into an
*   offset of gb (see Figures).
*   Inverters 0.84/0.42 um (L = 0.15 um) from vdd: the largest switch gate (b3, 24 units, 108 um wide) is an
*   estimated 180 fF (three times the earlier 60 fF); the switch needs no fast edge: a band measurement
*   settles for 320 ns (the inverter edge was not measured; the band-step figures include it).
*
* Junction areas on every device (nf = 1, m = parallel units): ad = as = w*0.29 um^2,
*   pd = ps = 2*(w+0.29) um.
* Wire loads (estimates until drawn): 20 fF on gb (it spans every band group and the capacitor; 10 fF before
*   the scale), 10 fF on vring (5 fF before: it spans the three-times-wider ring and the switches), 4 fF on dv
*   and on db3, 3 fF on db2, 2 fF on sv, ib_v2i and the other group drain nodes (db0, db1, dk0, dk1); 1 fF on
*   each switch gate node (nb0..nb3, nk0, nk1, nfb, pfb) and on each node between resistor segments
*   (rf1..rf7; the segments bring their own poly-to-substrate capacitance).
*
* Figures (schematic) of this design (the scaled output units, 72 + 27 B band units, the 270-unit capacitor,
* vco_ring's core as three earlier-width devices in parallel); the lock-like point is band 7 at vctrl 0.80 V,
* where 933 MHz lies at tt/27 C (0.8017 V, the vco bench's script at 27 C, vco.sp header):
*   Bypass bench, V2I deck, `build/venv/bin/python benches/vco/run_bypass.py CORNER [--temp T] --band 7 --vc 0.80 --skip-step
*   --tag _m3` (bias + vco_v2i, band 7 and vctrl 0.80 V; kvco 2, cptrim 8, vring held at 1.0 V; 2 to 5 s of wall
*   time each):
*     corner / tau of the filter (ac current into ib_v2i, v(gb)/v(ib_v2i), fbyp 0): tt 1.013 kHz / 157 us;
*       ss/125 C 0.955 kHz / 167 us; ss/-40 C 0.827 kHz / 192 us; ff/-40 C 1.107 kHz / 144 us; ff/125 C
*       1.259 kHz / 126 us.
*     start-up, en rising at 10 ns through kit buf_2 with fbyp 1, time until the ring current stays within
*       0.1 % of its operating point / its error 2.56 us after en: tt 1.713 us / -0.0019 %; ss/125 C
*       2.294 us / -0.0384 %; ss/-40 C 2.008 us / -0.0156 %; ff/-40 C 1.313 us / -0.0001 %; ff/125 C
*       1.459 us / -0.0008 %: inside the sequencer's 2.56 us BIAS phase everywhere, 0.27 us to spare at ss/125 C.
*     DC, ring current at fbyp 1 / 0 and gb - ib_v2i at fbyp 0: tt 339.7015 / 339.6918 uA (-28 ppm), +2.6 uV;
*       ss/125 C 299.9442 / 300.3193 uA (+0.125 %), -131.5 uV; ss/-40 C 274.5397 / 274.5145 uA (-92 ppm),
*       +6.7 uV; ff/-40 C 395.4961 / 395.4804 uA (-40 ppm), +3.1 uV; ff/125 C 452.5013 / 452.8940 uA
*       (+0.087 %), -98.8 uV. gb - ib_v2i at fbyp 1: below 0.03 uV everywhere. The hot offsets are junction
*       leakage of the bypass devices times R: a static offset of the locked point against the calibration's
*       (fbyp 1) view, at most 0.13 % of frequency (ss/125 C): about 1.2 MHz at 933 MHz, 8 mV of vctrl at the
*       155 MHz/V of band 9 there (design arithmetic). Gate tunnelling of the MOS capacitor is not in the kit's
*       models (above).
*   DC bench, `build/venv/bin/python benches/vco/run_v2i_dc.py CORNER [--temp T] --tag _m3` (band 15, kvco 3, Vctrl 1.2 V, vring
*   held at 0.8 / 1.0 / 1.2 / 1.3 V; bias cptrim 8; fbyp 1; ss at 125 C and ff at -40 C, the corner header's
*   temperatures; 2 to 3 s each): drop of every band group at vring = 1.2 V, with the b3 group's current and the
*   whole current into vring: tt 20.9 mV (260.9 uA; 657.3 uA); ss 17.0 mV (227.8 uA; 575.0 uA); ff 26.0 mV
*   (306.8 uA; 770.6 uA); ss/-40 C 29.7 mV (213.9 uA; 539.9 uA); ff/125 C 18.8 mV (344.0 uA; 856.9 uA); kvco
*   groups 10.6 mV (tt). At vring = 0.8 V the band groups drop 180 (tt), 92 (ss), 244 (ff), 314 (ss/-40 C), 64 mV
*   (ff/125 C). A switch unit carries what it carried before the scale (10.9 uA at tt, one per 9 band units as
*   then), and the drops are the earlier design's (below) to within 0.1 mV at 1.2 V.
*   Off-state leakage, `run_v2i_dc.py CORNER [--temp T] --band 0 --kvco 2 --vc 0.6 --vrings 0.9 --tag _m3off`
*   (all band switches and k0 off): 4600 nA in all (b3 2314 nA, k0 262 nA) into 130.4 uA at ff/125 C (3.5 %);
*   114 nA into 83.3 uA at ss (0.14 %); 1.9 nA at tt.
*   Bypass bench, step deck, `build/venv/bin/python benches/vco/run_bypass.py tt --band 7 --vc 0.80 --tag _m3step` (bias + vco +
*   clk_buf, band 7, kvco 2, cptrim 8, vctrl 0.80 V through 5 kOhm / 2 pF, fbyp 1 -> 0 at 1.2 us; mean ck period
*   over 150 ns before the opening and over 150 ns from 20 ns after it; 1310 s of CPU, 22 min 3 s of wall time):
*   1077.3010 ps before (0.928246 GHz, vring 1.136 V), 1076.4726 ps after: +769.6 ppm (faster); gb moves by
*   -94.3 uV (about 1.5 fC of the nfet's channel charge into the larger C; +772.0 ppm and -94.2 uV on the design
*   before this one, +887.5 ppm and -108.3 uV before the scale). The step decays with the filter's tau (157 us at
*   tt, from the ac corner, not simulated through); the preset holds vctrl for 2.56 us after the opening, and the
*   loop then takes up the 0.077 % (about 0.7 MHz, about 3.5 mV of vctrl at 206 MHz/V, design arithmetic) and
*   follows its slow decay. Not run at ss and ff (about 22 min of one core each).
*   Band step with fbyp 1, `build/venv/bin/python benches/vco/run_band_step.py tt --codes 7,8,7 --steps 1.0e-6,1.4e-6 --tstop
*   1.8e-6 --window 40e-9 --tol 0.001 --vc 0.80 --tag _m3` (the steps after the ring's start has settled; 7 <-> 8
*   toggles all four band bits; settling = time until every ck period stays within 0.1 % of the mean over the
*   segment's last 40 ns; 1694 s of CPU, 28 min 26 s of wall time): tt 7 -> 8 116.4 ns, 8 -> 7 113.1 ns; ib_v2i
*   moves -0.8 / -1.9 mV; shortest / longest period 920.87 / 1006.35 ps after 7 -> 8 (final 1006.32 ps, band 8,
*   0.9937 GHz) and 832.13 / 1079.98 ps after 8 -> 7 (final 1077.50 ps, band 7, 0.9281 GHz). Read from the bench's
*   own ck waveform (its band_step.txt; post-processing, not a printed figure): the periods more than 1 % off the
*   final one are the first two after 7 -> 8 (down to -8.5 %) and the first three after 8 -> 7 (down to -22.8 %,
*   all within 3.0 ns of the step), then a tail of 0.23..0.27 % that falls under 0.2 % 27..30 ns and under 0.1 %
*   113..116 ns after the step. On the design before this one (codes 6, 7, 6, one bit) 114.0 / 106.9 ns with a tail
*   of up to 0.27 %; before the scale (codes 7, 8, 7, vctrl 0.79 V) 4.90 / 2.70 ns. The switched groups' drains
*   swing between vdd and vring, and their gate-drain capacitance, three times what it was before the scale, most
*   likely kicks gb, which the closed bypass returns to ib_v2i with tau = C (1/gm_diode + R_on), about 0.13 us
*   (design arithmetic; the bench does not record gb, so this cause is not shown by a run). The band search waits
*   320 ns after each trial code before it counts (rtl/ustapll_seq.sv), so the tail is about 0.02 % when the count
*   starts (0.25 % decaying with 0.13 us, design arithmetic), under the search's 0.34 % resolution; the gain
*   measurement runs at one band. Not run at ss, ff or the temperature ends (about 28 min of one core each); no
*   band step from a cold start (the 0 -> 8 / 8 -> 5 deck of the earlier design, below) on this one.
*   V2I noise bench, `build/venv/bin/python benches/vco/v2i_noise.py --corner CORNER --band 7 --vc 0.80 --dir D`
*   (bias + vco_v2i, kvco 2, fbyp 0, vring held at 1.0 V; .noise of the ring current at 1 MHz, a noise-only copy
*   of each res_xhigh_po body; about 3 s each): the whole noise / the filter bodies' part: tt 9.43 / 2.52 pA/rtHz
*   (9.09 without the bodies), ss 9.40 / 2.74, ff 9.83 / 2.47 pA/rtHz (ss 125 C, ff -40 C). Against the ring
*   current (339.7 uA at tt, the V2I deck above) that is 2.8e-8 /rtHz of relative noise, against 4.7e-8 in the
*   earlier design (5.33 pA/rtHz on 113.1 uA at band 7, 0.79 V): 0.59 times, for sqrt(1/3) = 0.58 expected
*   (design arithmetic). The bodies' share, 0.74e-8 /rtHz of 339.7 uA, is that of the 91 + 26 B design (0.73e-8,
*   below).
*   vco bench (`signoff sim -j 1 signoff/ustapll.toml vco --corner CORNER --out DIR`, fbyp 1): band_low,
*   band_high and band_overlap met at all six corner-temperature points; the tables are in the vco.sp header.
*   Not run on this design: run_vco.py --drops (the drops in the VCO at band 15; the DC bench above holds vring
*   instead); gain-code (kvco) steps (run_band_step.py steps the band code only, and no bench steps the gain
*   code); the bypass bench's step deck and the band step at ss, ff and the temperature ends (about 20 and 25 min
*   of one core a run); mismatch (no bench of the V2I runs mismatch samples).
* Figures of the design before this one (vco_ring's core as three-times-wide devices, 91 + 26 B band units, the
*   same 270-unit capacitor; commit 351bb97's blocks; not rerun, kept as the record of the choices above):
*   capacitor sizes on edited copies of that netlist (the bypass bench's V2I deck, band 6, vctrl 0.84 V; those
*   copies had 10 fF of wire on gb and 5 fF on vring, the earlier estimates, which move the start-up by about
*   1 ns): start-up at ss/125 C 2.199 us with 250 units, 2.303 us with 270, 2.411 us with 290 (ss/-40 C 2.102 us,
*   tt 1.811 us); 750 units 5.312 us (ss/-40 C 4.368 us, tt 4.013 us, ff/-40 C 3.154 us, ff/125 C 3.573 us; its
*   error 2.56 us after en -18.5 % at ss/125 C, -4.7 % at tt), the 750-unit runs with the start-up record
*   lengthened to 10.07 us in the copy's bench. Bypass step deck at tt, band 6, vctrl 0.84 V: +772.0 ppm at the
*   opening (gb -94.2 uV). Band step with fbyp 1 at tt, codes 6, 7, 6 at vctrl 0.84 V: 6 -> 7 114.0 ns, 7 -> 6
*   106.9 ns to within 0.1 %, a tail of up to 0.27 % of the period. V2I noise at band 6, 0.84 V: tt 9.34 / 2.38
*   pA/rtHz (the whole / the filter bodies), ss 9.29 / 2.59, ff 9.75 / 2.34.
* Figures of the earlier design (24 + 9 B band units, a 4-unit dv diode, mnv 4/1 um over 60 um, 250 capacitor
*   units; not rerun on this one, kept as the record of the choices above):
*   DC bench, `build/venv/bin/python benches/vco/run_v2i_dc.py CORNER` (band 15, kvco 3, Vctrl 1.2 V, vring held at
*     0.8 / 1.0 / 1.2 / 1.3 V; fbyp 1): drop of every band group at vring = 1.2 V / 1.3 V with the b3 current:
*     tt 20.9 / 15.7 mV (87.1 uA); ss 17.0 / 13.6 mV (76.0 uA); ff 26.0 / 18.1 mV (102.4 uA); ss/-40 C 29.7 /
*     18.0 mV (71.4 uA); ff/125 C 18.8 / 15.8 mV (114.8 uA); leakage with every switch off 1534 nA into 43.5 uA
*     at ff/125 C.
*   VCO bench with drops, `build/venv/bin/python benches/vco/run_vco.py CORNER --jobs 2 --drops`: band 15 at Vctrl 1.2 V:
*     drop 15.5 mV at vring 1.308 V (tt), 15.1 mV at 1.340 V (ss), 16.5 mV at 1.289 V (ff), 13.8 mV at 1.312 V
*     (ss/-40 C), 18.3 mV at 1.370 V (ff/125 C): the rail at band 15 is set by the ring's current-voltage
*     curve, which the scale keeps (three times the current into three times the width).
*   Band-step settling before the filter (`build/venv/bin/python benches/vco/run_band_step.py CORNER`, 0 -> 8 at 2 ns, 8 -> 5
*     at 40 ns, 0.5 %): tt 16.0 / 14.5 ns, ss 17.0 / 15.0 ns; the gate-switched first cut (commit 925e83b) did
*     not settle within its segments (failure note "vco: a band or gain change stalls the VCO for tens of ns").
*   Bypass bench at band 7, vctrl 0.79 V: filter corner 1.161 kHz (tau 137 us) at tt, start-up 1.575 us at tt
*     and 2.110 us at ss/125 C; the opening step +887.5 ppm at tt (gb -108.3 uV), +475.8 ppm at ss/125 C,
*     +1326.2 ppm at ff/-40 C. Band step with fbyp 1 (codes 7, 8, 7 at 1.0 and 1.4 us): 7 -> 8 4.90 ns,
*     8 -> 7 2.70 ns at tt, ib_v2i moves -0.7 / -0.7 mV.
*   V2I noise bench (`build/venv/bin/python benches/vco/v2i_noise.py --corner tt`, band 7, vctrl 0.79 V):
*     the ring current's noise 5.33 pA/rtHz at 1 MHz, the filter bodies 0.963 pA/rtHz of it.
.subckt vco_v2i vdd vss vctrl ib_v2i kvco0 kvco1 band0 band1 band2 band3 fbyp vring
* Vctrl path
xmnv dv vctrl sv vss sky130_fd_pr__nfet_01v8 w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=3 m=3
xrv sv vss vss sky130_fd_pr__res_high_po_1p41 l=20
xmdv dv dv vdd vdd sky130_fd_pr__pfet_01v8 w=8.0 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=12 m=12
xmok vring dv vdd vdd sky130_fd_pr__pfet_01v8 w=8.0 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=6 m=6
* k0: 3 unit(s) on dv into dk0, 3 switch unit(s) dk0 -> vring, switch gate nk0 = not kvco0
xmok0 dk0 dv vdd vdd sky130_fd_pr__pfet_01v8 w=8.0 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=3 m=3
xmsk0 vring nk0 dk0 vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 mult=3 m=3
xmipk0 nk0 kvco0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmink0 nk0 kvco0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
C_w_dk0 dk0 vss 2e-15
C_w_nk0 nk0 vss 1e-15
* k1: 6 unit(s) on dv into dk1, 6 switch unit(s) dk1 -> vring, switch gate nk1 = not kvco1
xmok1 dk1 dv vdd vdd sky130_fd_pr__pfet_01v8 w=8.0 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=6 m=6
xmsk1 vring nk1 dk1 vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 mult=6 m=6
xmipk1 nk1 kvco1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmink1 nk1 kvco1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
C_w_dk1 dk1 vss 2e-15
C_w_nk1 nk1 vss 1e-15
* band path: input diode on ib_v2i; every output group's gate on the filtered node gb
xmdb ib_v2i ib_v2i vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8
xmooff vring gb vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=72 m=72
* b0: 27 unit(s) on gb into db0, 3 switch unit(s) db0 -> vring, switch gate nb0 = not band0
xmob0 db0 gb vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=27 m=27
xmsb0 vring nb0 db0 vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 mult=3 m=3
xmipb0 nb0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xminb0 nb0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
C_w_db0 db0 vss 2e-15
C_w_nb0 nb0 vss 1e-15
* b1: 54 unit(s) on gb into db1, 6 switch unit(s) db1 -> vring, switch gate nb1 = not band1
xmob1 db1 gb vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=54 m=54
xmsb1 vring nb1 db1 vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 mult=6 m=6
xmipb1 nb1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xminb1 nb1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
C_w_db1 db1 vss 2e-15
C_w_nb1 nb1 vss 1e-15
* b2: 108 unit(s) on gb into db2, 12 switch unit(s) db2 -> vring, switch gate nb2 = not band2
xmob2 db2 gb vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=108 m=108
xmsb2 vring nb2 db2 vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 mult=12 m=12
xmipb2 nb2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xminb2 nb2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
C_w_db2 db2 vss 3e-15
C_w_nb2 nb2 vss 1e-15
* b3: 216 unit(s) on gb into db3, 24 switch unit(s) db3 -> vring, switch gate nb3 = not band3
xmob3 db3 gb vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=216 m=216
xmsb3 vring nb3 db3 vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 mult=24 m=24
xmipb3 nb3 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xminb3 nb3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
C_w_db3 db3 vss 4e-15
C_w_nb3 nb3 vss 1e-15
* bias-noise filter of the band gates: ib_v2i -> R (8 x res_xhigh_po_0p69, l = 400 um, about 10 MOhm) -> gb,
* MOS capacitor (270 x pfet 5/2 um, gate on gb; drain, source, body at vdd) from gb to vdd
xrf0 ib_v2i rf1 vss sky130_fd_pr__res_xhigh_po_0p69 l=400
xrf1 rf1 rf2 vss sky130_fd_pr__res_xhigh_po_0p69 l=400
xrf2 rf2 rf3 vss sky130_fd_pr__res_xhigh_po_0p69 l=400
xrf3 rf3 rf4 vss sky130_fd_pr__res_xhigh_po_0p69 l=400
xrf4 rf4 rf5 vss sky130_fd_pr__res_xhigh_po_0p69 l=400
xrf5 rf5 rf6 vss sky130_fd_pr__res_xhigh_po_0p69 l=400
xrf6 rf6 rf7 vss sky130_fd_pr__res_xhigh_po_0p69 l=400
xrf7 rf7 gb vss sky130_fd_pr__res_xhigh_po_0p69 l=400
xmcf vdd gb vdd vdd sky130_fd_pr__pfet_01v8 w=5.0 l=2.0 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=270 m=270
* bypass: transmission gate ib_v2i <-> gb, closed at fbyp = 1; local inverters nfb = not fbyp, pfb = fbyp
xmifp nfb fbyp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmifn nfb fbyp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmibp pfb nfb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmibn pfb nfb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbn ib_v2i pfb gb vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbp ib_v2i nfb gb vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
C_w_gb gb vss 20e-15
C_w_nfb nfb vss 1e-15
C_w_pfb pfb vss 1e-15
C_w_rf1 rf1 vss 1e-15
C_w_rf2 rf2 vss 1e-15
C_w_rf3 rf3 vss 1e-15
C_w_rf4 rf4 vss 1e-15
C_w_rf5 rf5 vss 1e-15
C_w_rf6 rf6 vss 1e-15
C_w_rf7 rf7 vss 1e-15
C_w_dv dv vss 4e-15
C_w_sv sv vss 2e-15
C_w_ib_v2i ib_v2i vss 2e-15
C_w_vring vring vss 10e-15
.ends vco_v2i
