# PFD: one slice paired a reference edge apart from the other three

**What failed.** The vector PFD was four independent tri-state slices on the shared reference, each with a reset of
its own. Nothing made them agree on which reference edge a channel edge belongs to: a pull-in with cycle slips could
leave one slice a reference edge apart from the others, for instance pairing reference edge k with its channel's
edge k + 1 while the other three paired edge k with edge k. With the channels a quarter period (2.5 ns) before the
reference, three slices pump DN for 2.5 ns a cycle and the fourth UP for 7.5 ns: the net charge per cycle is
I/4 (4 off + T), zero at off = -T/4, with the restoring slope. A loop in that state holds it, and the lock detector's
phase criterion admits it (at 0.933 GHz it is always good for a mean channel offset from -3.13 to +1.07 ns,
rtl/ustapll_lock.sv): a lock flagged 2.5 ns from the reference, against the specification's 150 ps of static phase
error. Two slices against two balance at half a period, where the detector does not flag lock and the sequencer
recalibrates after its acquisition time.

The pairing bench (benches/pump/pairing.py: the four PFD slices, the four pump slices and the bias as pll_core wires
them, cp held at 0.9 V, started with one slice a reference edge behind or ahead of the other three) measured it on
that circuit: `USTAPLL_NGSPICE_STORE=off signoff sim signoff/ustapll.toml pairing --corner tt` (schematic) found
restoring zeros of the net charge at -2478.5 ps (one slice behind; each slice's UP minus DN -2.50 / -2.50 / -2.50 /
+7.49 ns a cycle), and at +16.2 ps and +2488.3 ps (one slice ahead): pairing_offset_ps = 2488 against at most 150.

**Why the benches did not see it.** The transistor loop bench starts near lock with the four slices idle, so they
pair alike. The model bench ran one cold start a bin, and the logic bench checks that lock rises, not where. A
development sweep of the model's cold start with the former model (its slices independent as the circuit's), 16
delays of the ring's start from 0 to 9.4 ns at each of the four bins, on the parameter file of
`signoff sim signoff/ustapll.toml model --corner tt` (commit d1136cf), locked at the reference in all 64 runs: the
model's pull-in from those releases left no slice apart, so the model does not show the fault, and the transistor
bench shows the balance directly.

**Fix.** The four slices share one reset (analog/pfd_reset.sp): each slice gives its ready line (the NAND of its
two states) to a NOR-NAND tree that asserts one reset for all four once every slice has fired. Every slice's UP
and DN stay high until the last of the five edges, so the four take every reference edge together; a slice left
apart ends its pulse at its channel's next edge, and the reset that follows it takes the channel edges that the
other slices, ready and waiting, would have paired with the next reference edge, so all four end paired alike.
The slices keep their own tri-state pulses and a quarter of the current each; band search, the trim and the logic
are unchanged.

What it costs (`build/venv/bin/python benches/pump/run_pump.py pfd --corner C`, schematic, the four slices fed
alike): the UP/DN overlap at zero offset grows from 193 / 247 / 153 ps (UP, tt / ss / ff, one slice with its own
reset) to 329 / 418 / 263 ps, by the two gate levels of the shared reset; the gain stays 0.5 to 3.1 % above the
ideal and the slope through zero keeps it (no dead zone). Each slice's overlap now runs from its own later edge to
the last channel edge plus the reset delay, so the pump's UP/DN difference times the lag channels' time after the
lead ones enters the charge each cycle; the model (model/pfd_rnm.sv, model/pfd_reset_rnm.sv) and the jitter
budget's mismatch and pump-share terms (python/ustapll/noisebudget.py) hold it.

A split outlasts a shared reset only while the odd slice's channel edge comes first in its group by more than the
reset delay, cycle after cycle: the averaging generator moves the lag edge from channel to channel every cycle, and
with every channel on the lead edge the four come within the multiplexers' skew, so in the loop the four end paired
alike within a few cycles (design arithmetic). A static pattern with the odd channel the earliest of its group by
more than the reset delay keeps the split, open loop: a known-answer case of tests/test_pfd_rnm.py.

Not taken: a narrower phase criterion in the lock detector. The lead's own edges can bound the early side no tighter
than about -0.27 ns without rejecting the loop's excursions at lock (rtl/ustapll_lock.sv, Other criteria), and a
detector that does not flag the state would still leave the loop holding it until the sequencer recalibrates.

**After.** The clean-clone CI of commit c2f9f86 (schematic; model figures on parameters measured from the schematic
at the corner): the pairing bench's restoring zeros at +4.3 / -0.6 / +2.2 ps (one slice behind) and +4.5 / -0.4 /
+2.3 ps (one slice ahead) at tt / ss / ff, pairing_offset_ps 4.473 / 0.6229 / 2.349 against at most 150: one pairing
from either start. The model's cold start from eight release phases at each of the four speed bins locked at every
corner (96 runs), the logic's lock never more than 19.22 ps from the reference. The transistor loop: static phase
error 7.66 / 2.69 / 19.04 ps (32.50 / 22.98 / 11.11 ps in the clean-clone CI of commit 738f8e4), reference spur
-61.25 / -65.49 / -67.52 dBc, power 3.917 mW at tt (3.889). The model's PFD reset delay 322.8 / 410.8 / 256.1 ps
(188.0 ps at tt before). The PFD's gain at the slices' offsets fell to 1.0058 / 1.0080 / 1.0082 (1.0483 / 1.0715 /
1.0329, the jitter budget), and with it the bandwidth after trim: 1.6931 .. 2.1706 MHz over the twelve points
(1.7366 .. 2.2905), 1.5379 .. 2.2881 MHz at the ties (1.5889 .. 2.4045), every row still met; the jitter estimate
6.4423 .. 7.4159 ps (6.2278 .. 7.3049). At ff the loop bench's main run now needed 73 cycles before its comparison
could be made (failure note "Loop bench: the main run stopped before its comparison could be made").
