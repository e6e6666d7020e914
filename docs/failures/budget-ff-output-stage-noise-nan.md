# jitter budget at ff: ngspice's .noise gives a non-finite channel noise for the resized output stage

What failed: in the clean-clone CI of commit 44c8b22 the jitter budget (benches/budget/budget.py) stopped at ff,
as it must on a non-finite figure: "noise file .../spec/budget/ff/decks/vco_noise_0_a0.txt:
onoise.m.xvco.xring.xo2an.msky130_fd_pr__nfet_01v8.id is not a finite number at every frequency". Read from that
run's noise files (each column checked for finite values): at the frozen state 0 every one of the seven noise
outputs has a NaN channel-thermal term (.id) for the ring's output-stage nfet xo2an and for clk_buf's xi3n; at
state 10 for xo2bn; every other device and term is finite. The same bench ran at tt and ss (10.9056 and 10.5760
ps), and at ff on the output stage before its resize (clean-clone CI of commit 4acac2d, 12.52 ps).

Cause: not found in this session. The terms are the kit's BSIM4 channel-thermal noise of large nfets (the
output inverters 12/28 um since their resize for the extracted clock loads, analog/vco_ring.sp) at frozen states
where the inverter's output sits at a rail; a zero drain current with the ff corner's parameters is the likely
case, not proven (the frozen states' operating points were not printed).

Fix: not made. Next: print the operating point of those devices at the frozen states of the ff deck, and freeze
the states so that no device sits at exactly zero drain-source voltage, or give the .noise a tiny offset there,
and check that the bench's sum over devices still covers every device. The jitter row stays on the pending list
(it is missed at tt and ss too); the ff figure is missing until then.
