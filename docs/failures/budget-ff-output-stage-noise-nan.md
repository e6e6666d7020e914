# jitter budget at ff: ngspice's .noise gives a non-finite channel noise for the resized output stage

What failed: in the clean-clone CI of commit 44c8b22 the jitter budget (benches/budget/budget.py) stopped at ff,
as it must on a non-finite figure: "noise file .../spec/budget/ff/decks/vco_noise_0_a0.txt:
onoise.m.xvco.xring.xo2an.msky130_fd_pr__nfet_01v8.id is not a finite number at every frequency". Every column of
that run's 168 noise files, checked for finite values: the channel-thermal term (.id) of the ring's output
inverter NMOS xo2an and of clk_buf's output NMOS xi3n is nan at the frozen states 0..7 and 20..23, that of xo2bn
at the states 8..19, at every frequency and in each of the seven noise outputs; every other device and term is
finite. The same bench ran at tt and ss (10.9056 and 10.5760 ps), and at ff on the output stage before its resize
(clean-clone CI of commit 4acac2d, 12.52 ps).

Cause: the kit's channel noise of these devices is negative at these states, and ngspice writes the square root
of a negative density as nan. Found by running that run's ff deck (a copy, the states' `alter` lines, `op`, the
devices' operating point):
- At state 0 ck sits at 25 nV: xo2an (12/0.15 um) is on in deep triode, vgs 1.89 V, vds 17.8 nV, id 0.73 nA,
  gm 2.9e-10 S, gds 40.9 mS; clk_buf's xi3n (9/0.15 um) the same (vds 15.6 nV, gds 30.6 mS); xo2bn is off
  (vds 1.89 V). At the states 8..19 ck and ckb swap, and so do xo2an and xo2bn. The nan is always in the output
  NMOS that holds its output low.
- One device alone (nfet_01v8, gate at 1.89 V, drain held through 1 ohm at a swept voltage, .noise, the same ff
  header at -40 C): at 12/0.15 um the .id term is nan for vds 10 nV to 3 mV, 1.13e-12 A/sqrt(Hz) at 10 mV and
  4.33e-12 at 30 mV (so the density passes zero between 3 and 10 mV); at 2.8/0.15 and 1/0.15 um it is finite at
  every vds (5.68e-12 and 3.34e-12 at 10 nV); at tt, 27 C the 12 um device is finite (1.315e-11 at 10 nV).
- The expression: the kit's nfet_01v8 cards are BSIM4 version 4.5 with tnoimod = 1, so ngspice evaluates them
  with its BSIM4 4.5 code, whose holistic channel noise is 4kT ((beta (gm + gmbs) + gds)^2 - theta^2 (gm + gmbs
  + gds)^2) / (Ids / Vdseff), with beta = rnoia (1 + tnoia Leff (Vgsteff / EsatL)^2) and theta = rnoib (1 + tnoib
  Leff (Vgsteff / EsatL)^2). In deep triode gm and gmbs go to nil and it tends to 4kT gds^2 (1 - theta^2) /
  (Ids / Vdseff), negative once theta > 1; BSIM4 4.6.2 and later limit theta to 0.9, the 4.5 code does not. The
  12 and 9 um devices fall in the kit's bin for W of 7 um and more at L 0.15..0.18 um (nshort_model.8: vsat 7.75e4
  m/s, u0 0.082, the lowest EsatL of the short bins), where rnoib 0.26 and tnoib 9.9e6 give theta > 1 once
  (Vgsteff / EsatL)^2 passes about 1.9 (Leff taken as 0.15 um, design arithmetic); a full gate drive at ff, -40 C
  passes it. theta itself is not printed by ngspice: it is inferred from the expression and the sweep above.
- So it is not a 0/0 of a device without current: the device's channel is a 24 Ohm conductance whose true
  thermal noise, 4kT gds = 2.3e-11 A/sqrt(Hz) at -40 C (design arithmetic), is not nil. Setting the term to zero
  would drop a real noise. No device that the budget counts is in that bin (the V2I's, the bias's and the ring's
  own NMOS are at most 4 um wide where L is below 0.18 um).

Fix (commits "Budget: the VCO deck counts the ring's devices with a terminal on a held node ..." and the module
text after it): the reader of the VCO deck now reads what its method can weigh. The ring's impulse sensitivity
weighs the noise current that a device injects into a held node (a ring node or vring); the output stage (the
level restorer's cross-coupled PMOS pair, the output latch's NAND2s, the middle and output inverters) touches no
held node and reaches one only back through gate-drain capacitances, and what it adds to the clock's edges does
not accumulate. The module text already put the output latch's and clk_buf's noise outside the budget, but the
reader picked every device below the VCO, so the output stage was summed into the ring's share. ring_devices now
splits vco_ring's instances by that rule from the netlist (36 read, 18 loads), vco_keep reads the V2I, the bias
and the ring's read devices, and a device below the ring that vco_ring does not hold fails; a non-finite term of
a read device still stops the bench. Their size where it can be read (the noise files of the clean-clone CI of
commit 44c8b22 at tt and ss, through the module's read_noise and vco_rate_psd): 1.9e-6 / 1.0e-5 / 2.9e-5 of the
ring's S(dx/dt) at 0.1 / 1 / 10 MHz at tt and 2.4e-6 / 1.3e-5 / 3.7e-5 at ss; as a share of the budget's variance
at tt about 1e-5 (design arithmetic from the ring's 51.5 % share). The same reader on that run's 168 ff noise files reads every file (the loads' nan no
longer picked). Tests: tests/test_budget_noise.py.

Result at ff (`signoff sim signoff/ustapll.toml budget --corner ff` in a worktree, schematic, the code of commit
93cce53 (the commit after it changed only the module's text), 879 s of wall time beside a `make test` run): the
bench ran through. jitter_ps 12.6332 (the row's 10 ps missed, as at tt and ss), period_jitter_ps 0.9111,
cc_jitter_ps 1.2301; the loop on band 5 at vctrl 0.9039 V, Kvco 313.53 MHz/V, pump_trim 3, loop_bw_mhz 1.7286,
loop_peaking_db 1.064, phase margin 66.90 deg at 1.1614 MHz (the same to every printed digit as the stopped run);
shares ring / v2i / bias / pump / filter / refbuf / quant / mismatch 56.014 / 42.545 / 0.029 / 0.052 / 0.449 /
0.000 / 0.908 / 0.002 %; the resistors alone 2.129 ps, all 26 resistor instances counted. The 12.52 ps of the
clean-clone CI of commit 4acac2d is an earlier design's (the 6/14 um output stage) and code's.

At tt the same code (`signoff sim signoff/ustapll.toml budget --corner tt` in the same worktree, schematic, 810 s of
wall time) gives jitter_ps 10.9056, period_jitter_ps 0.8279 and cc_jitter_ps 1.1395, the same to the digit as the
clean-clone CI of commit 44c8b22, which read the loads too; only the ring's own figure moved, jitter_ring_fs
7829.96 against 7830.00 (the loads' share, above), with share_ring_pct 51.549, loop_bw_mhz 1.8847 and pump_trim 9
unchanged.

In the clean-clone CI of commit d35a407 (the same reader, and the budget's jitter now the largest over the pump
codes that the trim reaches) the budget ran at every corner: at ff jitter_trim3_ps 12.6333 and jitter_trim4_ps
12.0222 (codes 3..4 reached, 4 expected), jitter_ps 12.6333; at tt 11.2733 (code 8 of 8..10; 10.9056 at code 9);
at ss 10.5760 (code 15).
