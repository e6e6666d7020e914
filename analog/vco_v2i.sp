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
*           gate load about 2 fF, estimate). The Vctrl current is mirrored into vring with gain (2 + k)/4:
*           k = 0..3 gives 0.5, 0.75, 1.0, 1.25. Default code k = 2 (kvco1 = 1, kvco0 = 0), gain 1.0.
*   band0-3 band code B = band0 + 2*band1 + 4*band2 + 8*band3 (full-swing CMOS, LSB first; each drives
*           one 0.84/0.42 um inverter). Coarse current into vring I_band = I_B * (24 + 9*B) / 8
*           (band 0 = 3 I_B, one LSB = 1.125 I_B).
*   fbyp    bypass of the band gates' bias-noise filter (full-swing CMOS; drives one 0.84/0.42 um inverter,
*           gate load about 2 fF, estimate). 1 = bypassed: the band gates (node gb) follow the ib_v2i diode
*           through a transmission gate; 0 = filter in: gb follows ib_v2i through about 10 MOhm into about
*           14 pF (corner 1.2 kHz, tau 137 us at tt). Sequence (from the logic's sequencer): 1 during reset and
*           from every start, restart or recalibration through BIAS, band search, gain measurement and trim
*           (and in FAIL); 0 from the first cycle of FINAL through release, acquisition and lock. Manual mode:
*           1 while the preset code is on, 0 from its release. The filter carries no DC current: the ring
*           current is the same at fbyp 0 and 1 (see Figures).
*   vring   output: sum of the Vctrl current and the band current, sourced from vdd by PMOS mirrors.
*
* Topology
*   Vctrl path: NMOS mnv (4/1 um) with res_high_po_1p41 (l = 60 um) source degeneration into a PMOS
*   diode of 4 units (8/0.5 um) on node dv; output units of the same size: 2 always on, 1 on kvco0,
*   2 on kvco1.
*   Band path: ib_v2i diode of 8 units (1/0.5 um); 24 output units always on, then 9, 18, 36, 72 units
*   switched by band0..band3.
*   Every switched group is switched in its drain path: the group's gates stay on their diode node
*   all the time (ib_v2i for the band groups, dv for the kvco groups), its drains join on an own node
*   (db0..db3, dk0, dk1), and a series PMOS switch (body vdd) connects that node to vring. The switch
*   gate is the code bit through an own inverter (nb0..nb3, nk0, nk1): bit 1 -> gate at vss -> on.
*   With the bit at 0 the group carries no current and its drain node rests at vdd.
*   Why: the first cut switched each group at its gate (an NMOS pass device to the diode gate, a PMOS
*   pull-up to vdd for bit 0). Turning a bit on then dumped the group's gate charge, precharged to
*   vdd, onto the diode node, which only the 10 uA bias sink could remove, and the weak NMOS pass
*   device left the group gate above the diode gate for tens of ns; the VCO ran far below its band
*   for 40 ns and more after every band change (docs/failures/vco-band-switch-glitch.md). Now a code
*   change no longer moves a group's gate: it moves the group's drain (vdd <-> vring) and its channel
*   between triode at zero current and saturation. That still pulls the diode node, by 16..31 mV at
*   tt and ss, but down (toward more current), which the diode's own gm restores: the period settles
*   within 15..17 ns (see Figures). The first cut's gate charge could only leave through the pass
*   device and the 10 uA bias sink.
*   Band-gate filter (bias noise): the band groups (24 always-on units, b0..b3) copy the current of the ib_v2i
*   diode, and with it the bias's relative noise and the diode's own, times the mirror ratio (10.9 at band 7); that
*   noise was 88.6 % of the jitter budget before this filter (77.7 ps at tt, failure note "budget: the bias's noise,
*   copied into the ring's current, puts the jitter far over 10 ps"). The group gates now
*   sit on their own node gb: ib_v2i -> R -> gb, C from gb to vdd, so above the corner 1/(2 pi R C) the bias's
*   and the diode's noise reach the ring divided by f/f_corner. The Vctrl path (dv) is not filtered: it is
*   inside the loop, which suppresses its noise below the loop bandwidth, and a pole there would add phase
*   to the loop. The filter carries no DC current (only gate and junction leakage), so gb sits at ib_v2i.
*   Bypass: a transmission gate across R (xmbn nfet + xmbp pfet, 4/0.15 um), closed at fbyp = 1, driven
*   by two local inverters (nfb = not fbyp on xmbp, pfb = fbyp on xmbn). Without it the earlier attempt
*   (800 kOhm, 10 pF, no bypass; failure note above, Attempt 1) took 76.6 us after en to bring the ring
*   current within 0.1 %, against the sequencer's 2.56 us BIAS phase, and held a band step's charge for
*   8.4 us. With the bypass closed, gb and the capacitor follow the diode with tau = C (1/gm_diode + R_on),
*   about 0.12 us at tt (1/gm_diode 8.4 kOhm from an ac current into ib_v2i, the bypass bench's V2I deck).
*
* Sizes and why
*   Output PMOS L = 0.5 um: output resistance with little headroom; the ring rail reaches
*   1.29..1.37 V at band 15, Vctrl 1.2 V (run_vco.py --drops, tt/ss/ff and the temperature extremes),
*   leaving 0.37..0.60 V across mirror and switch at vdd = 1.71..1.89 V.
*   Unit widths set overdrive about 0.2..0.25 V at nominal current (pfet_01v8 K' about 21 uA/V^2
*   from the bias bench), so the mirrors stay saturated up to vring = vdd - 0.35 V (less the switch
*   drop for the switched groups).
*   Degeneration 60 um of res_high_po_1p41 makes the Vctrl gain mostly resistive (less spread with
*   process), and sets Kvco to about 200..400 MHz/V around 930 MHz at the default code (see vco.sp).
*   mnv L = 1 um for low flicker; its threshold makes the gain small near vctrl = 0.6 V, where the
*   bands, not Vctrl, set the frequency.
*   Band current 3 I_B + B * 1.125 I_B: the whole range is about 4.4:1 at one corner, because the
*   ring's frequency at a fixed code moves about 2.2:1 between ff/125 C and ss/-40 C (the ring runs
*   close to the pfet threshold, and the bias core current rises with temperature). A first cut
*   with 6 I_B + B * 0.625 I_B covered tt and ff but missed ss/-40 C (top 1.006 GHz) and
*   ff/125 C (band 0 at 0.6 V: 1.000 GHz): docs/failures/vco-band-range-temperature.md.
*   The LSB still keeps adjacent bands overlapping (see the vco.sp header for the measured overlap).
*   Series switches: unit switch 4.5/0.15 um, one unit per 9 band units (b0 1, b1 2, b2 4, b3 8
*   units in parallel) and one per 8/0.5 um kvco unit (k0 1, k1 2), so every band group sees the same
*   drop. L = 0.15 um because the switch has little overdrive: its source sits at vring and its body at
*   vdd, so |Vt| is about 0.90 V (tt) .. 1.06 V (ss/-40 C) against Vsg of about 1.22 V at vring = 1.2 V.
*   Computed drop of b3 (72 units, 87 uA at tt) at vring = 1.2 V, from the triode resistance
*   1/(K'p (W/L) (Vsg - |Vt|)) with W/L = 8*4.5/0.15 = 240, Vsg - |Vt| = 0.32 V and K'p about
*   59 uA/V^2 (the switch's triode slope in an ngspice op at that bias, tt): 19 mV; at ss/-40 C
*   (57 uA, 0.16 V, K'p about 70 uA/V^2): 21 mV. Against 0.37..0.6 V of headroom at the top band.
*   Measured: see Figures (20..24 mV at vring = 1.2 V in the DC bench, 14..18 mV at band 15 in the
*   VCO bench). The drop rises at low vring (less overdrive), where the mirror has 0.7 V or more of
*   headroom: 77..303 mV at vring = 0.8 V (DC bench), 86 mV at most in the VCO tables (ff, band 1).
*   Half the width (2.25 um a unit) gave 40 mV (tt) and 45 mV (ss/-40 C) at vring = 1.2 V; L = 0.3 um
*   at twice the width removed most of the off-state leakage (below) but gave 67 mV at ff (-40 C)
*   against 23 mV (edited copies of this netlist in the same DC circuit as run_v2i_dc.py, schematic).
*   Off-state leakage of the switches adds current into vring while bits are 0: 1.5 uA at ff/125 C
*   (2.8 % of the band-0 current), 38 nA at ss/125 C, below 1 nA at tt (see Figures).
*   Filter resistor R: 8 segments of res_xhigh_po_0p69, l = 400 um each (kit model: 2 kOhm/sq body over
*   (l - 0.06)/0.634 squares plus two 92 Ohm heads), about 10.1 MOhm; body terminal at vss. Above the
*   corner its own noise reaches the ring as gm_band sqrt(4kT/R) / (2 pi f C): larger R and larger C both
*   lower it. At 1 MHz, band 7: 0.96 pA/rtHz at tt (1.05 at ss/125 C, 0.94 at ff/-40 C), from the V2I noise
*   bench (`build/venv/bin/python benches/vco/v2i_noise.py --corner CORNER`: bias + vco_v2i, kvco 2, vctrl
*   0.79 V, fbyp 0, vring held at 1.0 V, .noise of the ring current with a noise-only copy of each res_xhigh_po
*   body, schematic), the bodies 0.963 pA/rtHz and the sixteen heads 0.012 pA/rtHz of it at tt; the ring
*   current's whole noise there is 5.33 pA/rtHz, 5.25 without the bodies. The 0.43 pA/rtHz that stood here
*   was the formula with gm_band taken as about 0.9 mS; with sqrt(4kTR) / (2 pi f R C) = 0.47 nV/rtHz on gb
*   (R 10.1 MOhm, C 13.6 pF, design arithmetic) the bench's 0.96 pA/rtHz means gm_band about 2.0 mS. (The
*   earlier 800 kOhm / 10 pF gave 2.1 pA/rtHz by the same formula with 0.9 mS, about 4.6 pA/rtHz with
*   2.0 mS, design arithmetic, against 2.8 pA/rtHz of thermal noise of the largest output group, xmob2.) Why
*   res_xhigh_po and not res_high_po: no DC current flows in R, so its voltage coefficient (bias-dependent
*   body), its flicker noise (proportional to the current squared) and its larger spread do nothing but move
*   the corner; what is left is density: about 2 kOhm/sq against 0.32 kOhm/sq, i.e. a sixth of the body
*   area (10 MOhm is 0.69 x 3200 um; res_high_po_0p35 would need about 11000 um). The simulator's view of
*   its noise is not the reason: ngspice's .noise sees only the two end resistances of res_xhigh_po (its
*   body is a behavioural source), so a budget must add the body's 4kT/R itself.
*   Filter capacitor C: MOS capacitor, 250 x pfet_01v8 5/2 um (2500 um^2), gate on gb, drain, source and
*   body at vdd. Its gate-source voltage is the band units' own Vsg (same device type, vdd - gb), so it sits
*   in inversion at every corner (overdrive about 0.15..0.25 V) and tracks the mirror over process and
*   temperature; measured about 13.6 pF at tt (from the corner and R), 5.4 fF/um^2, 2.7 times the
*   density of cap_mim_m3_1 (2 fF/um^2; the same C would take 6800 um^2). Its voltage coefficient is
*   high (depletion to inversion), which helps: from a cold start (gb near vdd) it is small until gb falls
*   near |Vt| below vdd, so the bias's 10 uA has less charge to move than a linear capacitor of the same
*   small-signal value. L = 2 um keeps the channel's own resistance, in series with C and as noisy as a
*   resistor (R_ch/12 distributed, about 5 Ohm for all units), far below 1/gm_band. Leakage: the kit's
*   pfet_01v8 models gate tunnelling off (igcmod = igbmod = 0), so the simulations carry none; for a 4.1 nm
*   oxide at about 1 V it is of the order of pA over 2500 um^2, i.e. tens of uV on gb through 10 MOhm
*   (an estimate, not simulated). The MIM capacitor has no tunnelling and no voltage coefficient but would
*   need 2.7 times the area and a full 1 V of charge at start-up (C = 13.6 pF: 13.6 pC, 1.4 us of the 10 uA).
*   Why C is not larger: start-up with the bypass closed. The bias's 10 uA is the only current that can
*   pull gb and C down from vdd, and the last approach goes with tau = C (1/gm_diode + R_on); at about
*   14 pF the ring current is within 0.1 % 1.6 us after en at tt, 2.1 us at ss/125 C (see Figures), and a
*   larger C would eat the 2.56 us BIAS phase. R then carries the noise target: 10 MOhm gives tau = 137 us,
*   corner 1.2 kHz, well below the 10 kHz where the jitter integral starts.
*   Bypass switch 4/0.15 um nfet + 4/0.15 um pfet: at gb = 0.5..1.0 V (ss/-40 C .. ff/125 C) the nfet does
*   the work (its source at gb, gate at vdd); the pfet barely conducts there (Vsg = gb, body at
*   vdd), its overlap capacitance is driven the opposite way and cancels most of the nfet's gate feedthrough
*   when the gate opens. With 1/0.15 um switches the start-up took 2.77 us at ss/125 C
*   (exploration copy of this netlist, same start-up circuit as the bypass bench): 4 um gives 1.87 us. When the
*   gate opens, the nfet's channel charge (about 4 x 0.15 um x 8.5 fF/um^2 x 0.3 V, 1.5 fC) goes mostly into
*   C, the stiffer node: about 0.1 mV, see Figures for the measured step. With fbyp = 0 both devices are far
*   off (nfet Vgs = -gb, pfet Vsg = gb - vdd), so no channel current flows across R; their junctions on gb
*   (1.16 um^2 each, nfet to substrate and pfet to the n-well at vdd) are the leakage that R turns into an
*   offset of gb (see Figures).
*   Inverters 0.84/0.42 um (L = 0.15 um) from vdd: the largest switch gate (b3, 36 um wide) is an
*   estimated 60 fF; the switch needs no fast edge (the inverter edge was not measured).
*
* Junction areas on every device (nf = 1, m = parallel units): ad = as = w*0.29 um^2,
*   pd = ps = 2*(w+0.29) um.
* Wire loads (estimates until drawn): 2 fF on dv, sv, ib_v2i and on each group drain node
*   (db0..db3, dk0, dk1); 1 fF on each switch gate node (nb0..nb3, nk0, nk1, nfb, pfb) and on each node
*   between resistor segments (rf1..rf7; the segments bring their own poly-to-substrate capacitance);
*   10 fF on gb (it spans every band group and the capacitor); 5 fF on vring.
*
* Figures (schematic):
*   DC bench, `python3 benches/vco/run_v2i_dc.py CORNER` (band 15, kvco 3, Vctrl 1.2 V, vring held at
*   0.8 / 1.0 / 1.2 / 1.3 V; bias cptrim 8; fbyp 1, the filter bypassed), rerun on these blocks (the filter
*   and its bypass in the netlist, the bias as it now is): drop of every band group at vring = 1.2 V /
*   1.3 V, with the b3 group current at 1.2 V (ss is 125 C and ff -40 C, the corner header's temperatures):
*     tt 20.9 / 15.7 mV (87.1 uA); ss 17.0 / 13.6 mV (76.0 uA); ff 26.0 / 18.1 mV (102.4 uA);
*     ss/-40 C (--temp -40) 29.7 / 18.0 mV (71.4 uA); ff/125 C (--temp 125) 18.8 / 15.8 mV (114.8 uA);
*     kvco groups 10.9 mV (tt, vring 1.2 V). At vring = 0.8 V the band groups drop 180 (tt), 92 (ss),
*     244 (ff), 315 (ss/-40 C), 64 mV (ff/125 C).
*   Off-state leakage, `run_v2i_dc.py CORNER --band 0 --kvco 2 --vc 0.6 --vrings 0.9` (all band
*   switches and k0 off), same rerun: 1534 nA in all (b3 771 nA) into 43.5 uA at ff/125 C; 38 nA (ss);
*   0.6 nA (tt).
*   Before the filter and before the bias's later change (commit ab03da1; this header's first DC run, commit
*   4719de6's blocks): tt 20.9 / 15.7 mV (87.2 uA), ss 20.1 / 16.2 mV (90.4 uA), ff 22.9 / 15.9 mV (89.4 uA),
*   ss/-40 C 24.1 / 14.4 mV (56.6 uA), ff/125 C 23.9 / 20.1 mV (146.3 uA); leakage 1536 nA into 54.3 uA at
*   ff/125 C. The bias's temperature branch came in between (commit ab03da1): the b3 current now spans
*   71.4..114.8 uA over the five points against 56.6..146.3 uA, and the drops follow it; the leakage is the same.
*   VCO bench, `python3 benches/vco/run_vco.py CORNER --jobs 2 --drops` (tables in the vco.sp header):
*     band 15 at Vctrl 1.2 V: drop 15.5 mV at vring 1.308 V (tt), 15.1 mV at 1.340 V (ss), 16.5 mV at
*     1.289 V (ff), 13.8 mV at 1.312 V (ss/-40 C), 18.3 mV at 1.370 V (ff/125 C; --temp, --bands 0,15).
*   Band-step settling, `python3 benches/vco/run_band_step.py CORNER` (Vctrl held at 0.9 V through
*   5 kOhm / 2 pF, band code 0 -> 8 at 2 ns and 8 -> 5 at 40 ns through buf_2, 100 ns; settling =
*   time until every ck period stays within 0.5 % of the mean over the segment's last 20 ns):
*     this design   tt: 0 -> 8 16.0 ns, 8 -> 5 14.5 ns; ib_v2i moves -27.8 / -15.7 mV, the shortest
*                       period is 721.7 ps (final 864.5 ps) / 815.6 ps (final 1078.2 ps)
*                   ss: 0 -> 8 17.0 ns, 8 -> 5 15.0 ns; ib_v2i -30.6 / -17.1 mV, shortest period
*                       792.2 ps (final 899.7 ps) / 837.4 ps (final 1110.7 ps)
*     gate-switched first cut (commit 925e83b, run with --files V2I=<that file> --tag _old):
*                   tt: 0 -> 8 not settled within its 38 ns (period still 64 % off inside 20..40 ns,
*                       longest period 3527 ps), 8 -> 5 23.9 ns; ib_v2i +72.8 / +92.8 mV
*                   ss: neither step settled within its segment (0 -> 8: 2338 ps, i.e. 428 MHz, over
*                       20..40 ns against 900 ps final; 8 -> 5: still 16 % off over 80..100 ns)
*     the first cut with longer segments (--steps 2e-9,202e-9 --tstop 400e-9): 0 -> 8 41.5 ns,
*       8 -> 5 24.5 ns (tt); 162.7 ns and 83.8 ns (ss). This design settles in 14.5..17.0 ns at tt and
*       ss, but its transient is now a short period (the VCO runs fast for a few ns, by up to 25 %
*       against the final period at ss 8 -> 5) where the first cut's was a long one.
*   Not run: gain-code (kvco) steps (run_band_step.py steps the band code only, and no bench steps the gain
*   code); the band-step bench at ff or at the temperature extremes (the commit that made these figures gives
*   no reason; since the filter, a band step is made after the bypassed filter node has settled from the
*   start, and that run, 1.8 us at 5 ps steps, 29 min 31 s of one core, was made at tt only, below).
*   Band-gate filter and bypass (schematic; the drop in the VCO (run_vco.py --drops) and the band-step
*   figures above are from before the filter and were not rerun, except where given here; the DC bench's were
*   rerun, above):
*   Bypass bench, V2I deck, `python3 benches/vco/run_bypass.py CORNER [--temp T] --skip-step` (bias + vco_v2i,
*   band 7, kvco 2, cptrim 8, vctrl 0.79 V, vring held at 1.0 V):
*     corner / tau of the filter (ac current into ib_v2i, v(gb)/v(ib_v2i), fbyp 0): tt 1.161 kHz / 137 us;
*       ss/125 C 1.096 kHz / 145 us; ss/-40 C 0.947 kHz / 168 us; ff/-40 C 1.268 kHz / 125 us; ff/125 C
*       1.442 kHz / 110 us. With R about 10.1 MOhm: C about 13.6 pF at tt.
*     start-up, en rising at 10 ns through kit buf_2 with fbyp 1, time until the ring current stays within
*       0.1 % of its operating point / its error 2.56 us after en: tt 1.575 us / -0.0014 %; ss/125 C
*       2.110 us / -0.021 %; ss/-40 C 1.906 us / -0.012 %; ff/-40 C 1.194 us / -0.0002 %; ff/125 C
*       1.313 us / -0.0001 % (before the filter, same circuit: 0.26 us at tt, 0.31 us at ss/125 C, from an
*       exploration deck).
*     DC, ring current at fbyp 1 / 0 and gb - ib_v2i at fbyp 0: tt 113.1438 / 113.1406 uA (-28 ppm), +2.6 uV;
*       ss/125 C 99.9225 / 100.0475 uA (+0.125 %), -131.5 uV; ss/-40 C 91.4419 / 91.4336 uA (-92 ppm),
*       +6.7 uV; ff/-40 C 131.7109 / 131.7056 uA (-40 ppm), +3.1 uV; ff/125 C 150.7738 / 150.9047 uA
*       (+0.087 %), -98.8 uV. gb - ib_v2i at fbyp 1: below 0.03 uV everywhere. The hot offsets are junction
*       leakage of the bypass devices times R: in edited copies at ss/125 C, without the nfet gb sits
*       +399 uV above ib_v2i, without the pfet -530 uV below (the nfet's junction to the substrate and the
*       pfet's to the n-well nearly cancel); with the resistors' body terminal at vdd instead of vss the
*       same -131.6 uV. It is a static offset of the locked point against the calibration's (fbyp 1) view:
*       at most 0.13 % of frequency, about 5 mV of vctrl at Kvco 230 MHz/V. Gate tunnelling of the MOS
*       capacitor is not in the kit's models (above).
*   Bypass bench, step deck, `python3 benches/vco/run_bypass.py tt` (bias + vco + clk_buf, band 7, kvco 2,
*   cptrim 8, vctrl 0.79 V through 5 kOhm / 2 pF, fbyp 1 -> 0 at 1.2 us; mean ck period over 150 ns before the
*   opening and over 150 ns from 20 ns after it): tt 1076.1528 ps before (0.929236 GHz), 1075.1986 ps after:
*   +887.5 ppm (faster); gb moves by -108.3 uV, i.e. about 1.5 fC of the nfet's channel charge into C
*   (8.2 ppm of frequency a uV of gb). The step decays with the filter's tau (137 us at tt, from the ac
*   corner, not simulated through). The preset holds vctrl for 2.56 us after the opening; the loop then
*   takes up the 0.09 % (about 0.8 MHz, under 4 mV of vctrl) and follows its slow decay. That tt run had the
*   earlier loads (ck 40 fF, ckb 25 fF + clk_buf) and the 6/14 um output stage. At ss and ff with the present
*   loads and output stage (`python3 benches/vco/run_bypass.py CORNER --tag _loads`, 23 min 48 s / 24 min 54 s
*   of one core; ss is 125 C and ff -40 C): ss 1234.0116 ps before (0.810365 GHz), 1233.4247 ps after,
*   +475.8 ppm, gb -70.2 uV; ff 937.6211 ps before (1.066529 GHz), 936.3793 ps after, +1326.2 ppm, gb
*   -134.4 uV. The same runs' V2I decks repeat the ss/125 C and ff/-40 C figures above to the digits given there.
*   Band step with fbyp 1, `python3 benches/vco/run_band_step.py tt --codes 7,8,7 --steps 1.0e-6,1.4e-6
*   --tstop 1.8e-6 --window 40e-9 --tol 0.001 --vc 0.79` (the steps after the ring's start has settled; settling
*   = time until every ck period stays within 0.1 % of the mean over the segment's last 40 ns): tt 7 -> 8
*   4.96 ns, 8 -> 7 2.82 ns, ib_v2i moves -0.7 / -0.7 mV (before the filter -22.7 / -22.5 mV, 14.9 / 17.0 ns;
*   failure note "budget: the bias's noise ...", Attempt 1); the final band-7 period 1076.21 ps against
*   1076.15 ps in the step deck's steady band 7 (56 ppm), so the slow tail is far inside 0.1 % well before the
*   band search's 320 ns. (That run had the earlier loads, ck 40 fF and ckb 25 fF + clk_buf, and the 6/14 um
*   output stage.) Rerun with the present loads and output stage (same command with --tag _loads, 29 min 31 s
*   of one core): tt 7 -> 8 4.90 ns, 8 -> 7 2.70 ns, ib_v2i moves -0.7 / -0.7 mV, shortest period 907.3 /
*   954.2 ps, the final band-7 period 1076.10 ps and band 8 1005.09 ps.
*   vco bench (`signoff sim -j 1 signoff/ustapll.toml vco --corner CORNER`, fbyp 1), at tt, ss and ff on
*   these blocks with the vco bench's present loads (ck 100 fF, ckb 60 fF + clk_buf) and vco_ring's 12/28 um
*   output stage: band_low, band_high and band_overlap met at all six corner-temperature points; band 15 at
*   1.2 V 1.4438 / 1.4650 GHz (tt -40 / 125 C), 1.2361 / 1.2540 GHz (ss), 1.7337 / 1.7538 GHz (ff), the
*   smallest margin over 1.067 GHz 15.8 % at ss/-40 C; worst overlap 39.2 % (ff/125 C); the tables in the
*   vco.sp header. The first tt run after the filter read the top bands up to 0.93 % lower than before it
*   (failure note "vco_v2i: the band-gate filter with its bypass").
*   Not run (time): the step deck at tt with the present loads, and at ss/-40 C and ff/125 C; mismatch; a dummy
*   switch to cancel the opening's charge (it would take the 476..1326 ppm down; not tried).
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
xmooff vring gb vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=91 m=91
* b0: 26 unit(s) on gb into db0, 3 switch unit(s) db0 -> vring, switch gate nb0 = not band0
xmob0 db0 gb vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=26 m=26
xmsb0 vring nb0 db0 vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 mult=3 m=3
xmipb0 nb0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xminb0 nb0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
C_w_db0 db0 vss 2e-15
C_w_nb0 nb0 vss 1e-15
* b1: 52 unit(s) on gb into db1, 6 switch unit(s) db1 -> vring, switch gate nb1 = not band1
xmob1 db1 gb vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=52 m=52
xmsb1 vring nb1 db1 vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 mult=6 m=6
xmipb1 nb1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xminb1 nb1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
C_w_db1 db1 vss 2e-15
C_w_nb1 nb1 vss 1e-15
* b2: 104 unit(s) on gb into db2, 12 switch unit(s) db2 -> vring, switch gate nb2 = not band2
xmob2 db2 gb vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=104 m=104
xmsb2 vring nb2 db2 vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 mult=12 m=12
xmipb2 nb2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xminb2 nb2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
C_w_db2 db2 vss 3e-15
C_w_nb2 nb2 vss 1e-15
* b3: 208 unit(s) on gb into db3, 24 switch unit(s) db3 -> vring, switch gate nb3 = not band3
xmob3 db3 gb vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=208 m=208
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
