# Divider and phase-select benches (schematic)

Blocks: `analog/div23.sp` (leaf), `analog/mmd.sp` (level: three div23, kit ratio
register, kit clock gate, kit OR), `analog/phase_sel.sp` (leaf).

Decks (plain ngspice; `run_div.py` fills in the placeholders and runs them, one
folder per run under `build/div/`):

- `mmd_ratio.sp`: mmd with ratio0..3 from PWL sources through 1 kOhm into kit
  `sky130_fd_sc_hd__buf_2`, ck from a pulse source (50 ps edges) through 200 Ohm,
  div loaded by the real phase_sel (sel low through kit buf_2), lead loaded by kit
  buf_1 + 10 fF, each ch_i by 10 fF. Separate 200 Ohm sources feed mmd's and
  phase_sel's ck so that each block's charge per edge is measured on its own.
- `mmd_hold.sp`: `mmd_ratio.sp` that also records cell 3's stage-3 outputs
  (qb, mb), its gated clock f3g and its fout.
- `phase_sel_tb.sp`: phase_sel alone; div from a PWL pattern (periods 4..11 ck,
  high 2 or 3 cycles) through kit buf_2, sel0..3 through kit buf_2 with 5 fF wire,
  lead -> kit buf_1 + 10 fF, ch_i -> 5 fF (PFD input) + 5 fF (wire).

All runs: `.option method=trap`, max step T/50 (16 ps at 1.25 GHz, 21.5 ps at
930 MHz), `set num_threads=1`, no random sources. Corner header:
`$SIGNOFF_HEADER`, else `--header`, else the kit's combined models at the corner
written by `python/ustapll/corner_header.py` (`--temp T` moves the temperature).

Commands (from the repository root):

```
build/venv/bin/python benches/div/run_div.py selftest              # measurement functions, known answers
build/venv/bin/python benches/div/run_div.py chain_model           # cycle model of the chain, no simulator
build/venv/bin/python benches/div/run_div.py ratios    --corner tt|ss|ff
build/venv/bin/python benches/div/run_div.py sequence  --corner tt|ss|ff
build/venv/bin/python benches/div/run_div.py phase_sel --corner tt|ss|ff
build/venv/bin/python benches/div/run_div.py hold      --corner tt|ss|ff [--temp T] [--freeze-ns F]
```

Each prints `name = number` lines and exits non-zero when a simulation or a check
fails. Every run simulates its decks anew in its run folder.

Measurement: edges are `ustapll.wave.find_edges` at vdd/2 with a 0.1 vdd
hysteresis band; the wrdata files, edge arithmetic, ratio and phase_sel checks
and the charge per edge are functions in `python/ustapll/blockmeas.py`, tested by
`make test` (`tests/test_block_benches.py`, which also runs `selftest`). A
missing, truncated or garbled output file or too few edges stops the bench with
an error; `ratio_K_period_cycles` is left out when no period of ratio K was
judged (`ratio_K_ok = 0` then).

What each bench checks:

1. `ratios`: 1.25 GHz; ratio 9 for 4 periods, then each ratio 4..15 held for 4
   of its periods. A period is judged when no ratio change lies within 1 ns of its
   starting div edge and it is not one of the first three after power-up;
   `ratio_K_ok = 1` when every judged period of ratio K lasts K ck cycles (within
   0.1 cycle) and at least two were judged. Also prints the div high time, ck->div
   and ck->lead delays, the lead high time and the ck/ckb input capacitance
   (charge per rising edge / vdd; `tau200` = 200 Ohm x C).
2. `sequence`: a first pass at ratio 9 finds the div and lead phase; the second
   pass, identical up to then, changes the ratio once per period at a time computed
   from the predicted div edges, and every period must equal the ratio applied in
   the period before it.
   - `loop`: 930 MHz, 9 10 8 11 9 8 11 10 9 8 8 11 11 10 9, each change 5.0 or
     6.5 ns (alternately) after lead rises (the logic's timing).
   - `fast`: 1.25 GHz, 9 10 8 11 9 5 14 6 13 7 8 4 15 12 5 5 5 5 5 5 5 5 14 9 15
     4 11 7 9 6 12 (all crossings between 4..7 and 8..15, and cell 3 frozen for
     eight periods of 5), changed alternately just after lag falls (lead rise +
     (H+1) T + 0.1 ns, H = div high cycles) and 0.3 ns before the next div rise;
     where lag falls later than that (ratios 4 and 5) only the late time is used.
3. `phase_sel`: 1.25 GHz; 19 div periods (4, 6, 8..11 ck) and sel codes 0..15,
   15, 0, 5, changed alternately 0.15 ns after lag falls and 0.2 ns before lead
   rises. Checks that lead has one rising edge per div period, that each ch_i has
   one rising edge per lead edge, at the ck edge 1 + sel_i cycles after lead's, and
   that ch_i's high time equals lead's. Prints ck->lead, ck->ch (rise, fall), the
   largest channel-to-channel skew within one period, the spread of ck->ch over the
   whole run, and ck/ckb input capacitance.
4. `hold`: 0.8 GHz (the lowest VCO clock); ratio 9, then ratio 4 for F ns (400 by
   default: the calibration runs at ratio 4), 5, 6 and 7 for F/4 each, every stay
   followed by two periods of 12..15 that use cell 3 again. Every period must
   equal the ratio applied (`hold_period_errors`), and the frozen cell's qb and
   mb must keep their levels: `hold_qb_drift_mv`, `hold_mb_drift_mv` are the
   largest moves over the frozen windows (from three periods after a stay starts
   to the start of its last period). `--analog DIR` runs another copy of the
   cells (how the earlier div23 was measured).

Results: see the table in `RESULTS.md` in this folder (figures with the run that
made them; schematic).
