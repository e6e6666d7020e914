# Divider and phase-select results (schematic)

Every figure below is schematic (junction areas and wire-load estimates, no
extraction) and comes from the command named with it, run from the repository
root on the corner headers tt (1.8 V, 27 C), ss (1.71 V, 125 C, res/cap high),
ff (1.89 V, -40 C, res/cap low), and where named at another temperature. ck: pulse source, 50 ps edges, 200 Ohm.

## mmd, every ratio: `build/venv/bin/python benches/div/run_div.py ratios --corner C`

With the keepers in div23 (current cell; corner headers from python/ustapll/corner_header.py):

| figure | tt | ss | ff |
|---|---|---|---|
| ratio_K_ok, K = 4..15 (1.25 GHz) | all 1 | all 1 | all 1 |
| div high time, ratio even / odd (ck cycles) | 2 / 3 | 2 / 3 | 2 / 3 |
| ck -> div rising (ps) | 404 | 525 | 322 |
| ck -> lead rising (ps) | 157 | 206 | 123 |
| lead high time (ck cycles) | 2 .. 3 | 2 .. 3 | 2 .. 3 |
| mmd ck input (fF; 200 Ohm x C in ps) | 9.5; 1.9 | 9.5; 1.9 | 9.7; 1.9 |
| run time (s) | 187 | 202 | 173 |

The keepers' gates load fout and modout (about 8 fF each, estimate) and slow ck -> div by 90, 120 and
70 ps (tt, ss, ff); ck -> lead, which phase_sel retimes on ck, is unchanged. Before the keepers
(div23 without them):

| figure | tt | ss | ff | ss, 0.8 GHz (`--tck 1.25e-9`) |
|---|---|---|---|---|
| ratio_K_ok, K = 4..15 (1.25 GHz) | all 1 | all 1 | all 1 | all 1 |
| div high time, ratio even / odd (ck cycles) | 2 / 3 | 2 / 3 | 2 / 3 | 2 / 3 |
| ck -> div rising (ps) | 314 | 405 | 253 | 406 |
| ck -> lead rising (ps) | 158 | 206 | 123 | 208 |
| lead high time (ck cycles) | 2 .. 3 | 2 .. 3 | 2 .. 3 | 2 .. 3 |
| mmd ck input (fF; 200 Ohm x C in ps) | 9.5; 1.9 | 9.5; 1.9 | 9.7; 1.9 | 9.4; 1.9 |
| run time (s) | 300 | 293 | 352 | 295 |

## mmd, ratio sequences: `build/venv/bin/python benches/div/run_div.py sequence --corner C`

The table is from before the keepers were added to div23. With the keepers (the current cell), every corner:

| case | tt | ss | ff |
|---|---|---|---|
| loop: period errors | 0 of 16 | 0 of 16 | 0 of 16 |
| fast: period errors | 0 of 32 | 0 of 32 | 0 of 32 |
| lead rise after div rise, 930 MHz / 1.25 GHz (ps) | 770 / 494 | 759 / 485 | 834 / 559 |
| run time, both cases with their first passes (s) | 598 | 218 | 536 |

(tt and ff run alone on one core of a machine whose other cores were busy, hence their longer run times.)

| case | tt | ss | ff |
|---|---|---|---|
| loop: 930 MHz, 15 changes at lead + 5.0 / 6.5 ns, period errors | 0 of 16 | 0 of 16 | 0 of 16 |
| fast: 1.25 GHz, 31 changes over 4..15, period errors | 0 of 32 | 0 of 32 | 0 of 32 |
| lead rise after div rise, 930 MHz / 1.25 GHz (ps) | 924 / 649 | 884 / 607 | 950 / 675 |
| run time, both cases with their first passes (s) | 408 | 339 | 331 |

`build/venv/bin/python benches/div/run_div.py sequence --corner ss --cases hold` (1.25 GHz,
ratio 6 for 40 periods = 192 ns with cell 3 frozen at 125 C, then 12 12 9 13):
0 period errors of 47 (run time 224 s; before the keepers).

## mmd, cell 3 frozen: `build/venv/bin/python benches/div/run_div.py hold --corner C [--temp T]`

0.8 GHz; ratio 4 for 400 ns, then 5, 6, 7 for 100 ns each, each stay followed by
two periods of 12..15 (frozen windows: 380 / 75 / 67.5 / 61.3 ns). Drift = largest
move of cell 3's qb / mb over the frozen windows.

| cell | corner | qb drift (mV) | mb drift (mV) | period errors | run time (s) |
|---|---|---|---|---|---|
| with keepers | ff, 125 C | 0.06 | 0.03 | 0 of 131 | 323 |
| with keepers | ss, -40 C | 0.07 | 0.02 | 0 of 131 | 301 |
| with keepers | tt, 27 C | 0.06 | 0.02 | 0 of 131 | 310 |
| with keepers | ss, 125 C | 0.12 | 0.02 | 0 of 131 | 631 |
| with keepers | ff, -40 C | 0.03 | 0.02 | 0 of 131 | 624 |
| without (`--freeze-ns 200 --analog` a copy of the earlier cells) | ff, 125 C | 176 | 895 | 6 of 72 (8 cycles in place of 12 after the stay at 4) | 194 |

The ss 125 C and ff -40 C rows: `build/venv/bin/python benches/div/run_div.py hold --corner ss --temp 125` and `--corner ff
--temp -40` (headers from python/ustapll/corner_header.py), each run alone on one core of a machine whose other
cores were busy, hence the longer run times.


Ratio latching edge: the rising edge of div (all four bits, kit flops).
Safe window for a ratio change at the pins, from the lead rising edge: 0 to
(N - 1) T - 0.2 ns (N = ratio of the period in progress). The `fast` case
changed 0.3 ns before the next div rise, i.e. (N - 1) T - 0.1 to - 0.17 ns after
lead, and just after lag fell, without an error at any corner.

## phase_sel: `build/venv/bin/python benches/div/run_div.py phase_sel --corner C`

| figure | tt | ss | ff |
|---|---|---|---|
| check errors (edge count, 1 + sel cycles, high time), 19 periods x 4 channels | 0 | 0 | 0 |
| ck -> lead rising / falling (ps) | 157 / 150 | 207 / 194 | 123 / 122 |
| ck -> ch rising / falling (ps) | 105 / 112 | 136 / 149 | 84 / 88 |
| channel skew, largest in one period (ps) | 0.22 | 0.30 | 0.12 |
| ck input (fF; 200 Ohm x C in ps) | 32.1; 6.4 | 32.0; 6.4 | 32.6; 6.5 |
| ckb input (fF; 200 Ohm x C in ps) | 41.8; 8.4 | 42.0; 8.4 | 42.0; 8.4 |
| run time (s) | 17 | 18 | 20 |

The schematic skew comes only from sel-dependent internal states. With device
mismatch on (`--mismatch N`, N = 1..5, tt) the largest channel-to-channel skew
was 3.0, 3.7, 4.2, 6.8 and 4.3 ps (about 2 ps sigma per channel); no check
failed. The channel offsets are constant, so with all four channels active in
every reference cycle their sum is a static phase offset.

ck loads: mmd 9.5 fF + phase_sel 32.1 fF = 41.6 fF on ck; phase_sel's ckb
dummy gives 41.8 fF (tt), so the VCO's two outputs are loaded within 1%.

## Not covered

- A change made later than (N - 1) T - 0.2 ns after lead applies one period late;
  at 930 MHz this is the case for ratios 7 and below with the logic's 5..6.5 ns
  timing (step-1 mode uses 5..14).
- The first period that uses cell 3 after power-up may be wrong if the divider
  started in 4..7. A frozen cell 3 holds its state statically (keepers); the
  hold bench ran 380 ns at ratio 4 at ff and ss at both temperature ends and at
  tt, with at most 0.12 mV of drift (ss, 125 C) and no period error.
- The phase_sel bench was not rerun with the keepers: it does not include
  div23.
- Every figure here is schematic: phase_sel is drawn (layout/phase_sel.tcl),
  and its extracted netlist is simulated in the loop's benches and in its own
  step bench (signoff/phase_sel.toml), not in these; mmd and div23 are not
  drawn. Mismatch only on phase_sel at tt.
