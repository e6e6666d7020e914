# vco: a band or gain change stalls the VCO for tens of ns

**What failed.** In the closed-loop bench (benches/loop, schematic) the band and gain codes go 0 -> reset value
-> start value in the first 30 ns. After that the VCO ran at about 360 MHz instead of about 930 MHz for about
45 ns at ss and needed about 80 ns to recover; at tt ib_v2i jumped from 0.77 V to 0.88 V and came back over tens
of ns. Every band or gain change during calibration would do the same. (Loop figures from the loop bench run that
found it. The loop bench was not re-run in the fix's own commit, 4719de6; that commit's message and files give no
reason. analog/vco_v2i.sp has changed since, in two later commits: 390948b added the band-gate filter with its
bypass (port fbyp) and a86402f edited its text; both keep every group switched in its drain path as below. Every
loop bench run since holds the fix, e.g. those of the clean-clone CI of commit 4acac2d.)

The band-step bench made for this, `build/venv/bin/python benches/vco/run_band_step.py CORNER` (bias + vco + clk_buf as in the
vco bench, Vctrl held at 0.9 V through 5 kOhm / 2 pF, band code 0 -> 8 at 2 ns and 8 -> 5 at 40 ns through
sky130_fd_sc_hd__buf_2, 100 ns; settling = time until every ck period stays within 0.5 % of the mean period over
the segment's last 20 ns), shows it on the gate-switched first cut of vco_v2i (commit 925e83b, run with
`--files V2I=<that file> --tag _old`), schematic:

| corner | step   | settling                                 | ib_v2i move | ck period               |
|--------|--------|------------------------------------------|-------------|-------------------------|
| tt     | 0 -> 8 | not within its 38 ns (64 % off at 20..40 ns) | +72.8 mV | up to 3527 ps, final 864 ps |
| tt     | 8 -> 5 | 23.9 ns                                  | +92.8 mV    | up to 3265 ps, final 1077 ps |
| ss     | 0 -> 8 | not within its 38 ns (428 MHz at 20..40 ns) | +16.7 mV | 2247..2367 ps, final 901 ps |
| ss     | 8 -> 5 | not within its 60 ns (16 % off at 80..100 ns) | +14.5 mV | up to 2510 ps, final 1110 ps |

With longer segments (`--steps 2e-9,202e-9 --tstop 400e-9`) the first cut settles after 41.5 ns (0 -> 8) and
24.5 ns (8 -> 5) at tt, and after 162.7 ns and 83.8 ns at ss; the "final" periods in the table are from these
longer runs.

**Cause.** vco_v2i switched each band group (and each kvco group) at its gate: an NMOS pass device (0.42/0.15 um,
gate = code bit) tied the group's gate to the diode gate (ib_v2i, or dv for the kvco groups), and a PMOS pulled
the group's gate to vdd while the bit was 0. Turning a bit on connected the group's gate capacitance, charged to
vdd, to the diode node. ib_v2i is an 8-unit 1/0.5 um PMOS diode carrying the 10 uA bias current; the band3 group
alone is 72 units. The diode can only source current, so that charge can leave only through the bias sink
(10 uA), and the NMOS pass device, with its source at the diode voltage (about 0.8 V) and its gate at vdd,
limits the flow further. A copy of the ss band-step deck that also saved the group gates showed band3's gate
still at 1.21 V 38 ns after the 0 -> 8 step (ib_v2i at 0.83 V), and band0's and band2's gates at 0.85 V and
1.25 V 20 ns after the 8 -> 5 step (ib_v2i at 0.83 V): the newly switched groups stay partly off and the ring
runs slow until the gates have discharged.

**Fix.** Every output group's gate now stays on its diode node all the time (ib_v2i for the band groups, dv for
the kvco groups). Each group's drains join on an own node, and a series PMOS switch (4.5/0.15 um units: 1, 2, 4,
8 for band0..band3, 1, 2 for kvco0/kvco1; body at vdd) connects that node to vring; its gate is the code bit
through an own 0.84/0.42 um inverter. The unit mirror sizes and ratios are unchanged. A code change now moves the
group's drain (vdd <-> vring) and its channel between triode at zero current and saturation; that still pulls
ib_v2i, but down (toward more current), and the diode's own gm restores it.

Series-switch drop (schematic): computed 19 mV (tt) and 21 mV (ss/-40 C) for band3 at vring = 1.2 V; measured
20..24 mV at vring = 1.2 V over tt, ss, ff, ss/-40 C, ff/125 C (`build/venv/bin/python benches/vco/run_v2i_dc.py CORNER`) and
14..18 mV at band 15, Vctrl 1.2 V in the VCO (`build/venv/bin/python benches/vco/run_vco.py CORNER --drops`), against
0.37..0.60 V of headroom there.

Band-step settling after the fix (`build/venv/bin/python benches/vco/run_band_step.py CORNER`, schematic):

| corner | step   | settling | ib_v2i move | ck period                    |
|--------|--------|----------|-------------|------------------------------|
| tt     | 0 -> 8 | 16.0 ns  | -27.8 mV    | down to 721.7 ps, final 864.5 ps  |
| tt     | 8 -> 5 | 14.5 ns  | -15.7 mV    | down to 815.6 ps, final 1078.2 ps |
| ss     | 0 -> 8 | 17.0 ns  | -30.6 mV    | down to 792.2 ps, final 899.7 ps  |
| ss     | 8 -> 5 | 15.0 ns  | -17.1 mV    | down to 837.4 ps, final 1110.7 ps |

What it costs: the transient is now a short period (the VCO runs fast for a few ns, by up to 25 % against the
final period at ss 8 -> 5) where it was a long one; the off switches leak about 1.5 uA into vring at ff/125 C
(band 0 at 0.6 V rises from 0.6057 to 0.6209 GHz); the tuning table moved by -0.9..+0.02 % and Kvco at 930 MHz by
+0.3 / +0.6 / +1.4 % (tt / ss / ff) (`run_vco.py CORNER`; figures in the analog/vco.sp header).

Not run: gain-code (kvco) steps. The calibrating logic never changes the gain code: it comes from register 0x6
alone (reset value 2) in every mode, so it changes only when software writes that register, and run_band_step.py
steps the band code only (no bench steps the gain code). Not run either: this first design's band-step bench at ff
and at the temperature extremes; the fix's commit gives no reason, and that design is no longer the drawn one (the
band-gate filter came after it). The present blocks were run instead, at every corner and temperature end below.

Band step on the present blocks (band-gate filter bypassed, fbyp 1; the steps made after the bypassed filter node
has settled from the start), `build/venv/bin/python benches/vco/run_band_step.py CORNER [--temp T] --codes 7,8,7 --steps
1.0e-6,1.4e-6 --tstop 1.8e-6 --window 40e-9 --tol 0.001 --vc 0.79` (schematic; settling = time until every ck
period stays within 0.1 % of the mean over the segment's last 40 ns; ss is 125 C and ff -40 C unless a temperature
is given). tt is the run in the vco_v2i header (commit c6a4b18; the block netlists' devices unchanged since, only
comments); the other four were run on commit 07e5dda (the CPU time is of one core each, on a shared machine):

| corner   | settling 7 -> 8 / 8 -> 7 | ib_v2i move   | shortest period 7 -> 8 / 8 -> 7 | final period band 8 / band 7 | CPU    |
|----------|--------------------------|---------------|---------------------------------|------------------------------|--------|
| tt       | 4.90 / 2.70 ns           | -0.7 / -0.7 mV | 907.3 / 954.2 ps               | 1005.09 / 1076.10 ps         | 1771 s |
| ss       | 4.54 / 4.32 ns           | -0.6 / -0.6 mV | 1063.82 / 1082.89 ps           | 1155.91 / 1234.13 ps         | 1543 s |
| ss/-40 C | 9.87 / 10.99 ns          | -0.6 / -0.6 mV | 1207.67 / 1061.00 ps           | 1260.18 / 1361.65 ps         | 1430 s |
| ff       | 10.99 / 14.43 ns         | -0.7 / -0.7 mV | 803.87 / 808.00 ps             | 871.79 / 937.64 ps           | 1598 s |
| ff/125 C | 3.15 / 2.98 ns           | -0.9 / -0.8 mV | 709.55 / 747.20 ps             | 806.43 / 858.21 ps           | 1457 s |

The fast part is over within a few ns everywhere: the last period more than 1 % off the final one ends 1.3..3.1 ns
after the step (ss, ss/-40 C, ff, ff/125 C). The longer times at ss/-40 C and ff come from a slow tail of 0.07..0.11 %
that decays over about a hundred ns and crosses the 0.1 % line at those times; at ss and ff/125 C the same tail
starts under 0.1 %. Read from the same four runs' ck edges (scratch arithmetic on their waveforms, not a bench
figure), the period's offset from the final mean is 0.07..0.11 % at 10 ns, 0.056..0.072 % at 50 ns, 0.034..0.048 %
at 100 ns, 0.012..0.019 % at 200 ns and 0.003..0.006 % at 300 ns after the step (at tt it was not read). The band
search waits SettleCycles = 32 reference cycles (320 ns) after a band change before it counts, and its count
resolves one divided edge, 4 VCO cycles, 0.34 % at 930 MHz: what is left of the tail by then is far below that. The
fast transient is up to 22 % short (ss/-40 C, 8 -> 7: 1061.00 against 1361.65 ps), within the "up to 25 %" above.
The loop bench was not run in the fix's commit either (see above); its later runs have the fix.
