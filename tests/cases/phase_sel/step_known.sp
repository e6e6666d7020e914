* Known-answer stand-in for the step deck's measurement (benches/phase_sel/step.sp): ideal sources only.
* tests/test_phase_sel_step.py puts the deck's own Parameters section in front of this file and its own
* control section after it, and sets err0..err3 and the faults below by .param lines of its own.
* Every edge is a linear 50 ps ramp, so each crossing of vdd/2 lies 25 ps into it:
*   ck rises near t0 + k tck (crossing t0 + k tck + 25 ps);
*   lead rises 0.15 ns after ck edge m0 + 1 + j nratio, high hcyc periods;
*   ch_i is a copy of lead 0.1 ns after the next ck edge where sel_i = 0, and 0.1 ns + err_i after the one
*   after that where sel_i = 1 (its fall is not moved: a measure of falling edges reads no step), so the
*   lag step error of channel i is err_i exactly and the deck must print max |err_i|.
* Faults (0 or 1): drop1 removes channel 1's edge in period 5; nolead holds lead low.
Vdd vdd 0 1.8
Vck ck 0 PULSE(0 1.8 {t0} 50p 50p {tck/2-50p} {tck})
Vdiv div 0 PULSE(0 1.8 {t0 + m0*tck + 0.3n} 50p 50p {hcyc*tck-50p} {tper})
Vlead leadi 0 PULSE(0 1.8 {t0 + (m0+1)*tck + 0.15n} 50p 50p {hcyc*tck-50p} {tper})
Blead lead 0 V = {nolead} > 0.5 ? 0 : v(leadi)
Vs0 sel0 0 PULSE(0 1.8 {tsel0 + 0*tper} 100p 100p {1*tper - 100p} {2*tper})
Vs1 sel1 0 PULSE(0 1.8 {tsel0 + 1*tper} 100p 100p {2*tper - 100p} {4*tper})
Vs2 sel2 0 PULSE(0 1.8 {tsel0 + 3*tper} 100p 100p {4*tper - 100p} {8*tper})
Vs3 sel3 0 PULSE(0 1.8 {tsel0 + 7*tper} 100p 100p {8*tper - 100p} {16*tper})
.param tld={t0 + (m0+2)*tck + 0.1n}
.param tlg={t0 + (m0+3)*tck + 0.1n}
Vld0 ld0 0 PULSE(0 1.8 {tld} 50p 50p {hcyc*tck-50p} {tper})
Vld1 ld1 0 PULSE(0 1.8 {tld} 50p 50p {hcyc*tck-50p} {tper})
Vld2 ld2 0 PULSE(0 1.8 {tld} 50p 50p {hcyc*tck-50p} {tper})
Vld3 ld3 0 PULSE(0 1.8 {tld} 50p 50p {hcyc*tck-50p} {tper})
Vlg0 lg0 0 PULSE(0 1.8 {tlg + err0} 50p 50p {hcyc*tck-50p-err0} {tper})
Vlg1 lg1 0 PULSE(0 1.8 {tlg + err1} 50p 50p {hcyc*tck-50p-err1} {tper})
Vlg2 lg2 0 PULSE(0 1.8 {tlg + err2} 50p 50p {hcyc*tck-50p-err2} {tper})
Vlg3 lg3 0 PULSE(0 1.8 {tlg + err3} 50p 50p {hcyc*tck-50p-err3} {tper})
Bch0 ch0 0 V = v(sel0) > 0.9 ? v(lg0) : v(ld0)
Bch1 ch1 0 V = ({drop1} > 0.5 && time > {t0 + (m0+1+5*nratio)*tck} && time < {t0 + (m0+1+6*nratio)*tck}) ? 0 : (v(sel1) > 0.9 ? v(lg1) : v(ld1))
Bch2 ch2 0 V = v(sel2) > 0.9 ? v(lg2) : v(ld2)
Bch3 ch3 0 V = v(sel3) > 0.9 ? v(lg3) : v(ld3)
Rl0 ch0 0 1meg
Rl1 ch1 0 1meg
Rl2 ch2 0 1meg
Rl3 ch3 0 1meg
Rll lead 0 1meg
.tran 5p {tstop} 0 5p
