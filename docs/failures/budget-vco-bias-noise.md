# budget: the bias's noise, copied into the ring's current, puts the jitter far over 10 ps

What failed: the first jitter budget (benches/budget/budget.py, an estimate, schematic; run directly with a corner
header of python/ustapll/corner_header.py and the bench's leaf netlists) gives 77.7 / 82.0 / 68.5 ps at tt / ss / ff
integrated over 10 kHz..50 MHz at N + alpha = 9.3, against the row's 10 ps. The VCO's own phase noise reads
-72.8 dBc/Hz at 1 MHz (tt, open loop), and with the loop's 1.86 MHz (tt) that noise is the budget: the bias
88.6 / 89.3 / 86.2 %, the V2I 10.0 / 9.2 / 11.5 %, the ring 1.3 / 1.5 / 2.2 % (tt / ss / ff); the pump, the filter,
the reference buffer, the modulator after averaging (0.50 ps at tt) and the slices' mismatch stay below 0.1 %.

Cause: the ring runs on the V2I's current, and most of that current is the band mirror's copy of the bias's
10 uA reference: (24 + 9 B)/8 times it, 10.9 at band 7. A mirror copies the relative noise of its input, so the
ring's current carries the bias's relative noise, 4.9 pA/rtHz on 10 uA at 1 MHz (.noise of the bias alone into a
held ib_v2i pin, tt: thermal noise of its 16-unit 1/4 um output mirror, of the reference unit mirror and of the
core, 2.2 pA/rtHz each; flicker below about 100 kHz, 39 pA/rtHz at 1 kHz), and that of the V2I's own 8-unit input
diode (xmdb, 1/0.5 um units), each raised by the mirror ratio. The ring's frequency follows its current almost one
for one: the rail's impulse sensitivity, -6.4 ps/fC at tt, agrees with a 2 uA DC step into vring in a copy of the
kick deck (6.1 MHz/uA at 931 MHz, i.e. 6.5 ps/fC), so each part in 10^7 of current noise is the same of frequency
noise. Nothing filters the reference between the bias and the ring.

Fix (proposed here; built as below, "The fix as built"): filter the band mirror's gate, e.g. a series resistor
between the V2I's ib_v2i diode and the gates of its band units with a capacitor from those gates to vdd, its pole
well below the loop's bandwidth (tens of kHz), so that above it only the output units' own noise reaches the ring;
give the output units more area (their own thermal and flicker noise then dominates, not multiplied by the
ratio); the same for the Vctrl path's diode (dv). The row stays on signoff/pending until the budget meets it.

## Attempt 1: a low-pass filter on the band mirror's gate line

**What was changed** (analog/vco_v2i.sp in a copy of the project; not adopted, the product's V2I is unchanged): the gates of every band output group (the 24 always-on units and
b0..b3) moved from the ib_v2i diode node to their own node gb; res_xhigh_po w = 0.69 um, l = 253.7 um (800 kOhm)
from ib_v2i to gb, cap_mim_m3_1 70.56 x 70.56 um (10.0 pF, 5.0e3 um^2) from gb to vdd: one pole near 19 kHz.
The Vctrl path (dv) is not filtered. The output units keep their size (see Output units below).

**What was run** (tt only, schematic; ngspice single-threaded):
- the jitter budget, benches/budget/budget.py through signoff's sim command at tt, before and after (through a copy of
  signoff/ustapll.toml with signoff/parts/budget.toml included, before the configuration included it; the bench,
  its cells and the limits are the project's);
- the vco bench, `signoff sim signoff/ustapll.toml vco --corner tt` (its rows run at -40 and 125 C), before and after;
- the band-step bench, `build/venv/bin/python benches/vco/run_band_step.py tt --header <tt header at 27 C> --codes 7,8,7
  --tol 0.001 --window 40e-9` with `--files V2I=<file>`: steps at 2 / 102 ns, 202 ns (unfiltered) and 2 / 402 ns,
  802 ns (filtered); and a copy of its filtered deck with gb recorded (steps at 40 / 140 ns, 240 ns);
- a start-up deck (bias + vco_v2i, vring held at 1.0 V by a source, band 7, kvco 2, vctrl 0.9 V, cptrim 8, en from
  0 to 1.8 V at 10 ns through kit buf_2): the current into vring against time, 10 us (unfiltered) and 120 us
  (filtered) of transient.

**Figures** (tt, schematic; the budget is an estimate, see its bench):

| figure | before | after |
|---|---|---|
| jitter_ps (10 kHz..50 MHz, N + alpha = 9.3) | 77.66 | 11.76 |
| period_jitter_ps / cc_jitter_ps | 1.846 / 1.420 | 0.786 / 1.093 |
| share ring / v2i / bias % | 1.3 / 10.0 / 88.6 | 47.3 / 42.2 / 9.5 |
| share pump / filter / refbuf / quant / mismatch % | 0.00 / 0.02 / 0.00 / 0.00 / 0.00 | 0.04 / 0.79 / 0.00 / 0.18 / 0.00 |
| jitter by source, ring / v2i / bias (ps) | 8.89 / 24.60 / 73.11 | 8.09 / 7.64 / 3.62 |
| VCO open-loop phase noise at 1 MHz (dBc/Hz) | -72.84 | -90.15 |
| lock_vctrl_v / kvco_mhz_per_v / loop_bw_mhz (the bench's own) | 0.7787 / 193.4 / 1.857 | 0.7929 / 192.3 / 1.846 |
| vco bench band_low (band_fmin_ghz, -40 / 125 C) | 0.2667 / 0.3584 | 0.2666 / 0.3584 |
| vco bench band_high (band_fmax_ghz, -40 / 125 C) | 1.4569 / 1.4767 | 1.4441 / 1.4652 |
| vco bench band_overlap (%, -40 / 125 C) | 47.98 / 42.12 | 49.28 / 43.31 |
| start-up: en to 0.1 % of the final ring current | 0.24 us | 76.6 us |
| start-up: ring current 2.56 us after en, against final | +0.001 % | -91.3 % |
| band step 7 -> 8: settled to 0.1 % of the segment's last 40 ns | 14.9 ns | 3.3 ns |
| band step 8 -> 7: the same | 17.0 ns | 3.1 ns |
| band step: ib_v2i excursion | -22.7 / -22.5 mV | 0.0 mV |
| band step: period against the steady period (unfiltered run), 100 ns after 7 -> 8 / 8 -> 7 | (the reference) | -0.225 / -0.097 % |

The three vco rows are still met. The rows' band frequencies moved by 0.0 to -0.91 % (band 15; 32 of 48 points
at -40 C and 38 of 48 at 125 C beyond 0.1 %), the lower bands least. That is not a DC change: the start-up deck
gives the same final ring current with and without the filter (117.219 uA into vring at 1.0 V, band 7), gb
carries no DC current, and the mean of ib_v2i with the ring running is the same to 3 uV (772.58 mV). It is a
charge-sharing error that the filter keeps: each band group's drain (vring or db0..db3) moves when the ring
starts from its operating point or when the band changes, that step couples through the groups' gate-drain
capacitance into gb, and the filter holds the shift for tau = R C = 8.4 us, where the diode used to remove it
within ns. Recorded in the copy of the filtered band-step deck: gb sits 0.126 mV below ib_v2i in band 7 after the
ring's start (period 0.10 % short), 0.285 mV below in band 8 after the 7 -> 8 step (0.225 % short), and 0.122 mV
below after the step back (0.097 %): the step itself moves gb by about 0.16 mV, a period error of about 0.13 %
that decays with 8.4 us. The vco bench measures each point in a transient of tens of ns from an operating point,
so its figures after the change carry the same error (larger at the high bands: more units, larger vring move);
so do the budget's own VCO curves (lock at 0.7929 V instead of 0.7787 V, Kvco 192.3 against 193.4 MHz/V).

**Result.** The filter does what it is for: the bias's share falls from 88.6 % to 9.5 % and the budget from
77.66 to 11.76 ps, still above the row's 10 ps. It fails two design-review questions:
- start-up: the gate line charges from vdd through 800 kOhm into 10 pF; the band current appears only after gb
  has fallen by about a threshold, and the ring current reaches 0.1 % of its value 76.6 us after en, 30 times the
  sequencer's 2.56 us BIAS phase (at its end the band current is still missing: -91 %). Band search would run on
  the Vctrl current alone.
- band switching: the period jumps to its new band within about 3 ns (better than the unfiltered 15..17 ns, and
  ib_v2i no longer moves), but a 0.13 % error from the step's charge stays for microseconds: not within 0.1 % in
  the 320 ns that band search waits (rtl/ustapll_seq.sv, SettleCycles).
A linear filter cannot meet both: 0.1 % of the current is about 0.1 mV on gb, 9 time constants from a cold
start; settling within the BIAS phase needs tau of about 0.15 us, a pole near 1 MHz, at the loop's bandwidth.

**Output units.** Not resized. After the filter, the V2I's share at the loop's bandwidth is the output units' own
noise (the .noise deck of the budget at its first frozen state, held vring, 1.6 MHz: xmob2 2.81 pA/rtHz thermal and
1.0 flicker, xmooff 2.30 and 0.83, then xmob1 and xmob0; the bias 0.56 pA/rtHz, xmdb 0.18), and it is thermal:
more area at the same W/L keeps gm, hence this noise; only a larger overdrive (or source degeneration) lowers it,
and the header's headroom (0.37..0.60 V across mirror and switch at band 15) leaves little room for that
(not tried). The ring's
own devices are now the largest source (47 %).

**Not run** for this attempt, which failed the start-up and band-step questions at tt (Result above) and was not
adopted; no other reason was recorded: ss, ff and the temperature extremes of the budget and of the band-step and
start-up decks; the loop bench; a band-step or vco run long enough (tens of us) to show the charge-sharing error
decay.

**Next** (a concept, not in the netlist): a bypass of the resistor while the loop does not need the filter, i.e.
during BIAS and band search. A copy of the filtered netlist with a transmission gate (nfet and pfet 4/0.15 um)
across the resistor, closed from en to 2.0 us by a test source, same start-up deck: the ring current is within
0.003 % at 2.0 us; opening the gate injects charge, -0.21 % at 2.57 us, decaying with 8.4 us (0.1 % at 8.4 us).
It needs a control from the sequencer (a new port on vco_v2i and vco, and rtl/ustapll_seq.sv), a switch sized or
compensated for its injection, and the band search and gain measurements run with it closed. A longer BIAS phase
(BiasCycles) alone would fix start-up (at the cost of about 80 us of lock time) but not the band steps.

## The fix as built: the filter with a bypass

analog/vco_v2i.sp now holds the filter of the 'Next' above: the band groups' gates on gb behind about 10 MOhm of
res_xhigh_po_0p69 into a 250-unit pfet MOS capacitor (about 13.6 pF at tt, corner near 1.2 kHz), with a
transmission gate across the resistor that the sequencer closes through BIAS, band search, gain measurement and
trim and opens at FINAL (fbyp; its sizes, start-up, band-step and opening-step figures are in that header and in
the failure note "vco_v2i: the band-gate filter with its bypass"). The jitter budget, which now counts every
resistor's noise (res_xhigh_po's body through a noise-only copy), gives 12.12 ps at tt against 78.62 before
(`signoff sim signoff/ustapll.toml budget --corner tt`, schematic, a development run of the merged tree): ring
8.77 ps (52.4 %), V2I 8.27 ps (46.6 %; its resistors 2.31 ps, the filter's body and the Vctrl path's degeneration),
bias 0.25 ps, filter 1.06 ps, quantization 0.48 ps; the VCO's open-loop phase noise -89.66 dBc/Hz at 1 MHz
against -72.8. The row is still missed: what is left is the ring's own noise and the V2I's output units.

