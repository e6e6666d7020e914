# vco bench

## the signoff bench: band range, overlap, Kvco, clk_out duty cycle

`signoff sim signoff/ustapll.toml vco --corner CORNER` runs `build/venv/bin/python benches/vco/vco_bench.py`
(signoff/parts/vco.toml) at the corner and at both temperature ends of the rows band_low, band_high and
band_overlap. It reads $SIGNOFF_HEADER, $SIGNOFF_NETLIST (bias, vco_v2i, vco_ring, clk_buf), $SIGNOFF_VDD and
works in $SIGNOFF_DIR; by hand: `vco_bench.py --header H --netlist N --dir D --vdd V`. One scout point, then
two decks (python/ustapll/curves.py, `scout` and `vco_points`): every band at vctrl 0.6, 0.9 and 1.2 V at the default
gain code, which the figures read, and after them every band at 0.75 and 1.05 V for the tuning plot alone
(tuning.png in $SIGNOFF_DIR: five points a band, each band's number at its line's end, the run label). It
prints `band_fmin_ghz` (band 0 at 0.6 V), `band_fmax_ghz` (band 15 at 1.2 V), `band_overlap_pct` (worst
adjacent pair, overlap over 0.6..1.2 V as a share of the lower band's span), `kvco_b<B>_mhz_per_v`,
`duty_min_pct` / `duty_max_pct` (clk_out, worst over bands and the three points) and the table
`f_b<B>_v<mV>_ghz`, and exits non-zero when a simulation or measurement fails. The bench runs the bands in two
decks side by side at each temperature end, after one scout point (which both decks take their scale from, and
whose result is band 8's 0.9 V point); `-j 1` runs the temperatures one after the other on two cores. Its CPU
time at tt, both temperatures (`/usr/bin/time -v signoff sim -j 1 signoff/ustapll.toml vco --corner tt`, a
shared machine): 759 s with kit buffers on the code pins and a scout in each deck (the code before the cuts of
vco_bench.py's header), 327 s with the pins at their DC levels, one scout and only the written vectors saved
(3 min 18 s of wall time against 12 min 31 s), and 267 s against 318 s with each point after a deck's first
halted once it holds what its measurement reads (curves.py, every figure the same in every digit); the tuning
plot's 32 points a temperature took it from 157.7 s to 261.6 s (`nice -n 5 signoff sim signoff/ustapll.toml vco
--corner tt --out DIR`, 52.6 s and 86.2 s of wall time, every figure the same in every digit: vco_bench.py's
header); every figure
of the first two runs within the points' own numerical
scatter (a frequency at most 0.0001 GHz apart in the printed table, Kvco at most 0.05 %, band_overlap_pct at
125 C 43.2442 / 43.2666).

Loads (curves.py CK_LOAD + CK_WIRE, CKB_LOAD + CKB_WIRE): ck 80 fF of clock pins with the drawn phase selector's
extracted wiring plus 20 fF of wire between the blocks, ckb 45 fF plus 15 fF plus clk_buf, clk_buf into 100 fF.
The pin figures are the ck/ckb load bench's (below) rounded up; the wires are pll_core's estimates.

`curves.vco_points(header, netlist, folder, vdd, points, name, cptrim=8, rails=False, scale=None, known=None)` is
the frequency helper that the loop bench, the jitter budget and the model's measurement use too (each simulating
its own points): bias + vco + clk_buf with the loads above, the static code pins at their levels through 1 kOhm,
one transient a
(band, kvco, vctrl) point in a `.control` sequence (alter of the code and vctrl sources), frequency from ck
rising edges 4..12, duty cycle of clk_out over the same periods, at least 50 steps a cycle (checked); the deck's
points run one after another in one ngspice process (pipe mode), each after a deck's first halted after the count
of time points that should hold what its measurement reads, never resumed, and run again whole when it does not
(the figures are the batch run's in every digit: curves.py's module text); a point
whose run was sized wrongly is run again in a second deck, and a run of more than eight points starts with one
scout point that scales the guesses unless the caller gives the scale (`scale`: a bench's one scout for several
decks, or a frequency it has measured) and the points it has already simulated (`known`). Tests:
tests/test_curves.py, tests/test_vco_bench.py.

`build/venv/bin/python benches/vco/lock_range.py --header H --netlist N --dir D --vdd V [--cal 27]
[--temps ...]`: the band table at the calibration temperature, the band that puts each speed bin (0.800,
0.9333, 1.0667 GHz) nearest vctrl 0.9 V, that band's curve at each temperature, the vctrl it needs there and
the temperature range over which vctrl stays inside 0.6..1.2 V (tests/test_vco_lock_range.py). One run at tt
(schematic, commit 07e5dda; H from `python/ustapll/corner_header.py tt`, N the files bias, vco_v2i, vco_ring and
clk_buf of analog/, `--vdd 1.8`, the default temperatures) took 889 s of one core (14 min 49 s; 21 min 46 s of
wall time on a shared machine); it gave bands 5 / 7 / 9 and vctrl 1.0645 / 0.8186 / 0.6652 V (0.800 GHz),
1.0440 / 0.7898 / 0.6397 V (0.9333 GHz) and 1.0576 / 0.8200 / 0.6868 V (1.0667 GHz) at -40 / 27 / 125 C, lock
range -40 .. 125 C for all three. On the oscillator scaled by three with its core devices three times as wide
(91 + 26 B band units; commit 351bb97's blocks) the same run at tt held 0.9333 GHz only up to 110.6 C (failure note
"vco: the scaled oscillator's vctrl drifts out of its window at 125 C"). On the present blocks (the core devices
three in parallel of the earlier widths, 72 + 27 B; commit 681ee9b), H from `python/ustapll/corner_header.py C` and
`--vdd 1.8 / 1.71 / 1.89`: 522 / 535 / 659 s of one core at tt / ss / ff (8 min 46 s / 9 min 2 s / 11 min 40 s of
wall time), lock range -40 .. 125 C for all three bins at all three corners; tt bands 5 / 7 / 9 at vctrl 1.0807 /
0.8297 / 0.6728 V (0.800 GHz), 1.0600 / 0.8015 / 0.6487 V (0.9333 GHz), 1.0751 / 0.8340 / 0.6990 V (1.0667 GHz) at
-40 / 27 / 125 C; ss bands 7 / 9 / 12, ff bands 3 / 4 / 6 (the failure note's section "The fix as built" gives
every figure).

## run_vco.py (first tuning bench)

`build/venv/bin/python benches/vco/run_vco.py CORNER [--temp T] [--header FILE]` simulates bias + vco + clk_buf
(analog/bias.sp, vco_v2i.sp, vco_ring.sp, vco.sp, clk_buf.sp) at one corner, each run in its own
folder build/vco/tune_TAG/ (TAG = CORNER, then _tT with --temp, then --tag):

- bias en = 1, cptrim = 8, default kvco code 2; every code pin driven by sky130_fd_sc_hd__buf_2
  from a DC source through 1 kOhm; the pump slices' ib pins loaded by diode-connected PMOS on
  their own supply;
- Vctrl from a source through 5 kOhm (the filter's R3 estimate) with a 2 pF bypass;
- ck loaded by 100 fF, ckb by clk_buf plus 60 fF (the vco bench's loads, above), clk_buf by 100 fF;
- trap integration, max step 1/(130 f_guess), i.e. T/50 up to 2.6 times the band's guessed lowest frequency (2.3 GHz at band 15);
- one deck per band with Vctrl = 0.6, 0.9, 1.2 V; frequency counted over 20 ck cycles after 8
  start-up cycles (a band too slow for the window is counted again in a 3x longer one);
- then Vctrl = v930 - 50 mV, v930, v930 + 50 mV on the band that puts 930 MHz nearest 0.9 V:
  Kvco, supply currents of bias+vco (vdd) and of clk_buf (its own supply), ck/ckb/clk_out edges.

It prints `name = number` lines (GHz, MHz/V, percent, uA, mW, ps) and exits non-zero when a
measurement is missing or garbled or when no band reaches 930 MHz between 0.6 and 1.2 V. Kvco is
the least-squares slope of f against Vctrl over the three points; the parsing and the figures are
functions in python/ustapll/blockmeas.py, tested by `make test` (tests/test_block_benches.py).
`--bias` runs the bias DC bench instead (bias_dc.tpl: slice current at cptrim 0, 8, 15,
linearity, compliance 0.6..1.3 V, power-down). The corner header is FILE, else
$SIGNOFF_HEADER, else the kit's combined models at CORNER (python/ustapll/corner_header.py); `--temp` writes a copy with .temp changed.
`--drops` also prints, per band and Vctrl point, vring and the mean drop across the series switch of
each vco_v2i group that is on (nodes db0..db3, dk0, dk1 to vring, over the count window).
`--jobs N` runs N bands at a time (one ngspice, one thread each).
One band (three Vctrl points) takes about 25..40 s of one core; a whole corner about 6..10 min.

## band-step settling

`build/venv/bin/python benches/vco/run_band_step.py CORNER [--temp T] [--header FILE] [--files V2I=path]` runs
band_step.tpl in build/vco/step_TAG/: the same bias + vco + clk_buf and loads as above, Vctrl held at
0.9 V (`--vc`) through 5 kOhm with 2 pF, default kvco code, and the band code stepped 0 -> 8 at 2 ns
and 8 -> 5 at 40 ns (`--codes`, `--steps`) through kit buf_2 cells (50 ps source edges), 100 ns
(`--tstop`), trap, max step 5 ps (`--tmax`; 4 ps hit "timestep too small" at the 40 ns step, tt).
It writes v(ck), ib_v2i, vring, dv and band3 with wrdata and prints per step:

- `stepN_settle_ns`: time after the step until every ck period (rising edges at vdd/2) stays within
  0.5 % (`--tol`) of the final period, the mean period over the last 20 ns (`--window`) before the
  next step or the end (`blockmeas.settling_time`);
- `stepN_period_final_ps`, `stepN_f_final_ghz`, `stepN_window_dev_pct` (largest deviation inside
  that window); `stepN_period_min_ps`, `stepN_period_max_ps` (shortest and longest period after the
  step);
- `stepN_ib_v2i_before`, `stepN_vring_before` (mean over the 1 ns before the step),
  `stepN_ib_v2i_excursion_mv` (largest move of ib_v2i after it, with its sign) and
  `stepN_ib_v2i_final`, `stepN_vring_final` (means over the final window).

A segment whose period still moves by more than the tolerance inside its own final window prints
`stepN_settled = 0` with that window's period and deviation instead of a settling time; give it
longer segments (`--steps 2e-9,202e-9 --tstop 400e-9`) to see where it settles. The exit status is
non-zero when the simulation aborts, the waveform stops before `--tstop`, or a measurement fails.
One 100 ns run takes about 2..4 min of one core. The 1.8 us run with its steps after the start (`--codes 7,8,7
--steps 1.0e-6,1.4e-6 --tstop 1.8e-6 --window 40e-9 --tol 0.001 --vc 0.79`) took 1430..1598 s of one core at ss,
ss/-40 C, ff and ff/125 C (commit 07e5dda) and 1771 s at tt; its figures are in the failure note "vco: a band or
gain change stalls the VCO for tens of ns".

## vco_v2i DC: series-switch drop and leakage

`build/venv/bin/python benches/vco/run_v2i_dc.py CORNER [--temp T] [--band 15] [--kvco 3] [--vc 1.2]
[--vrings 0.8,1.0,1.2,1.3]` runs v2i_dc.tpl in build/vco/v2idc_TAG/: bias (en = 1, cptrim 8, pump pins
at 1.0 V) + vco_v2i with the code pins at DC levels, Vctrl from a source and vring held by a source at
each of `--vrings` (one op each). It prints the current delivered into vring, and for every switched
group of vco_v2i the drop from its drain node to vring and its current (`drop_b3_vr1200_mv`,
`i_b3_vr1200_ua`) when its bit is 1, or the current through its off switch (`leak_b3_vr1200_na`)
when its bit is 0. It reads the internal nodes d<group> and the switch devices xms<group> of the
drain-switched vco_v2i, so it does not run on other versions of that block.

## run_bypass.py (the V2I filter's bypass)

`build/venv/bin/python benches/vco/run_bypass.py CORNER [--temp T] [--band 7] [--kvco 2] [--vc 0.79] [--topen 1.2e-6]
[--window 150e-9] [--skip-step]` runs two decks in build/vco/bypass_TAG/:

- bypass_v2i.tpl: bias + vco_v2i with vring held (1.0 V): the ring current and gb - ib_v2i at fbyp 0 and 1
  (operating points; the filter carries no DC current, so they differ only by leakage times R), the filter's
  corner from an ac current into ib_v2i (v(gb)/v(ib_v2i) at fbyp 0) and its time constant, and the start-up:
  en rising at 10 ns through kit buf_2 with fbyp 1, the time until the ring current stays within 0.1 % of
  its operating point, and its error at the end of the sequencer's 2.56 us BIAS phase;
- bypass_step.tpl: bias + vco + clk_buf with the vco bench's loads and code buffers at a lock-like point
  (band 7, kvco 2, cptrim 8, vctrl 0.79 V through 5 kOhm / 2 pF), fbyp 1 from the start and 0 from --topen:
  the mean ck period over --window before and after the opening, the frequency step (ppm) and gb's move.
  The step decays with the filter's time constant (the ac corner), which is printed rather than simulated.

It prints `name = number` lines and exits non-zero when a simulation or a measure fails (python/ustapll/
bypassmeas.py, tests/test_bypassmeas.py). The band-step settling with fbyp = 1 is run_band_step.py's.

## ck_load.py (what ck and ckb carry in the loop)

`build/venv/bin/python benches/vco/ck_load.py [--corner tt] [--header H] [--extracted F] [--freq 1.0667e9]
[--ratios 9,10] [--sel 5]` needs phase_sel's extracted netlist (`make layout-cell`, then
`signoff extract signoff/ustapll.toml phase_sel`, which writes build/extracted/phase_sel.spice) and $PDK_ROOT.
It drives each clock pin of the loop from its own ideal source (mmd's ck, phase_sel's ck and ckb, clk_buf's
input; 60 ps ramps), with the divider at each ratio, phase_sel's outputs loaded as in pll_core (wires, four PFD
slices) and clk_buf into 110 fF, and prints each pin's capacitance as charge per edge over vdd (the larger of
the mean rising and mean falling edge, and the largest single edge), the extracted wiring on ck and ckb, pll_core's
wire estimates and the totals `ck_total_ff`, `ckb_total_ff`, in fF. Tests: tests/test_vco_ck_load.py. About
2 min of one core a ratio.

## ck_edges.py (ck's edges with the bench's loads)

`build/venv/bin/python benches/vco/ck_edges.py --corner C [--temp T] [--ring FILE] [--points 15:1.2,0:0.6]`
runs curves.vco_points at the points (band:vctrl) and prints the frequency, clk_out's duty cycle and ck's 10..90 %
rise and 90..10 % fall (mean and largest over six edges after start-up), in ps. `--ring` takes an edited copy of
vco_ring in place of analog/vco_ring.sp. Tests: tests/test_vco_ck_edges.py. About 1 min of one core.

## v2i_noise.py (the ring current's noise, the filter body included)

`build/venv/bin/python benches/vco/v2i_noise.py [--corner tt] [--band 7] [--vc 0.79] [--vring 1.0] [--fat 1e6]`:
bias + vco_v2i with fbyp 0, vring held through a sense source, `.noise` of the ring current with
python/ustapll/resnoise.py's noise-only copy of each res_xhigh_po body (ngspice leaves those bodies silent); it
prints the whole noise, the filter bodies', the heads' and the whole less the bodies, in pA/rtHz at --fat, and
fails when an element of the filter resistor has no noise. Tests: tests/test_vco_v2i_noise.py. Seconds.
