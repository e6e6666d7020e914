# ustapll

ustapll is a fractional-N clock synthesizer, delivered as hard IP for the DRAM interface of a SKY130 1.8 V system
chip: from a 100 MHz reference it makes the 0.800 to 1.067 GHz clock of a DDR3-class PHY. It reduces the modulator's
quantization noise by space-time averaging with four channels ("A Fractional-N PLL With Space–Time Averaging for
Quantization Noise Reduction", Sections III and IV): a MASH 1-1-1 modulator quantizes N + α in steps of 1/4, one
multi-modulus divider makes the lead edge and one VCO-clocked flop the lag edge a VCO cycle later, a
data-weighted-averaging generator picks which channels take the lag edge, and a vector tri-state PFD and a vector
current-steering pump (a quarter of the current a slice) average the four channel edges in the charge domain. The
oscillator is a three-stage cross-coupled ring, current-starved through a V2I, with 16 coarse bands and a gain code;
the band mirror's gates sit behind a low-pass filter against the bias's noise (about 10 MOhm into a 14 pF MOS
capacitor, corner near 1.2 kHz at tt), whose bypass `fbyp` the sequencer closes from every start or
recalibration through the bias wait, band search, gain measurement and trim, and opens at FINAL, 2.56 us before
the loop is released (analog/vco_v2i.sp and analog/pll_core.sp give the sequence; in manual mode the bypass is
closed while the preset code is on).

## Block diagram

```
            +------------------------------ logic (rtl/, SystemVerilog, co-simulated through d_cosim) ------------------+
            | MASH 1-1-1 (step 1 or 1/4) -> integer part + k/4 -> DWA + XOR flags | start-up sequencer | lock | registers   |
            +--ratio[3:0]----------sel[3:0]----------band[3:0] kvco[1:0] fbyp-cptrim[3:0]---preset[2:0]--en---------------+
                  |                  |                       |                       |             |           ^ clk_ref, clk_div
 ref --+          v                  v                       v                       v             v           |
 100MHz|   +-------------+  lead  +-----------+ ch0..3 +----------+ up/dn x4 +------------+   +-----------------+
       |   |   mmd 4..15 |------->| phase_sel |------->| pfd  x4  |--------->| cp_slice x4|-->| lpf (3rd order) |--+ vctrl
       |   | 3 x div23   |        | lead/lag  |        +----------+          +------------+   | + vctrl_preset  |  |
       |   +-------------+        | 4 mux+ret |             ^ ref                  ^ ib_cp     +-----------------+  |
       |          ^ ck            +-----------+             |                      |                              |
       +----------|-----------------------^-----------------+               +------+                              |
                  |                       | ck, ckb                         | bias |--ib_v2i                      |
                  +-----------+-----------+-------------+                   +------+   |                          |
                              |  vco: vco_v2i -> vco_ring (3-stage, cross-coupled)  <--+------- vctrl -------------+
                              +-----------------------------+--> clk_buf --> clk_out (100 fF)
```


## Results

Every figure of this README is from one run unless another run is named beside it: the clean-clone CI of commit
a0cc70e (`git clone` of the project with ../shared beside it, then `CI=true HOME=<an empty folder> bash .ci/run`;
4293 s of wall time and 31611 s (user 31132 s, system 479 s) of CPU time). Its verdicts, the last lines of its two
sign-off logs: `signoff run signoff/phase_sel.toml` ended `SIGNOFF PASS phase_sel: 6 passed; not applicable: lef, rebuilt, goals`, and `signoff run -j 24 signoff/ustapll.toml` ended
`SIGNOFF OPEN ustapll (not signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals`: the spec check OPEN (20 of 22 items passed, the jitter and flow_setup rows on
signoff/pending), the faults check 3 of 3 caught. The commits after a0cc70e change only signoff/pending's
wording, the docs and the plots. The clean-clone CI of commit 321a5f9 before it ran the same simulations (the same
decks run and served, every printed figure equal but ngspice's seconds) in 3716 s of wall time and 27976 s of CPU
time: the same work took 13 % more CPU time in the later run (the flow's own count 1724 s against 1539 s), so the
whole CI's time on this machine lies between 62 and 72 minutes. Only SIGNOFF PASS is signed off; SIGNOFF OPEN
means that every item that failed is on signoff/pending, with its reasons and attempts.

The table holds every row of the locked limits (signoff/ustapll.limits.toml) as that run judged it: its
build/signoff/ustapll/spec/table.md, copied unchanged. "On the schematic" means transistor figures from the
schematic and model figures from parameters measured from the schematic at the same corner; phase_sel is simulated
from its extracted layout (C only) in every bench that holds it (the loop bench, the model bench's delay deck, the
jitter budget's PFD deck). The loop rows (reference spur, static phase error, power, lock, settling and overshoot)
are the loop bench's: the transistor loop at N + alpha = 9.3 from the reset gain and trim codes (kvco 2, cptrim 8),
one speed bin only. The routed logic's three rows are its flow bench's (routed and extracted logic). The figures of
each bench at each corner follow the set-up.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest band at Vctrl 0.6 V reaches 0.800 GHz (transistors) | at most 0.8 | 0.4569 | GHz | ff temp=125 | 0.2234 | 0.4569 | met on the schematic |
| Highest band at Vctrl 1.2 V reaches 1.067 GHz (transistors) | at least 1.067 | 1.2361 | GHz | ss temp=-40 | 1.2361 | 1.7538 | met on the schematic |
| Overlap of each pair of adjacent bands over Vctrl 0.6 to 1.2 V, as a share of the lower band's span (transistors) | at least 10 | 39.221 | % | ff temp=125 | 39.221 | 49.989 | met on the schematic |
| Closed-loop -3 dB bandwidth after pump trim, 2 MHz within 25%, at each speed bin (model) | at least 1.5, at most 2.5 | 1.6074 | MHz | ss | 1.6074 | 2.1923 | met on the schematic |
| Jitter peaking of the closed-loop response after trim, at each speed bin (model) | at most 1.5 | 0.982 | dB | ff | 0.685 | 0.982 | met on the schematic |
| Control voltage at lock after band search by counting, at each speed bin (model) | at least 0.6, at most 1.2 | 0.728 | V | ss | 0.728 | 1.0652 | met on the schematic |
| Assertions that bracket each analog block in the model (control voltage window, divider ratio 4 to 15, ...) that fired (model) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| From reset: start-up, band search, pump trim and lock, at each speed bin (model around the logic) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Integrated jitter 10 kHz to 50 MHz at alpha = 0.3, an estimate from simulated sensitivities and device noise (model plus .noise) | at most 10 | 12.695 | ps | ff | 10.706 | 12.695 | missed on the schematic |
| Reference spur at lock (transistors) | at most -32 | -59.74 | dBc | ff | -64.08 | -59.74 | met on the schematic |
| Magnitude of the mean offset between the reference edge and the mean channel edge at lock, before trim (transistors) | at most 150 | 30.16 | ps | tt | 17.49 | 30.16 | met on the schematic |
| One pump slice's UP minus DN current over their mean, mean plus and minus 3 sigma of mismatch, at Vctrl 0.6, 0.9 and 1.2 V (transistors) | at least -5, at most 5 | -1.7628 | % | ff vctrl=1.2, 3sigma of 30 samples | -1.7628 | 1.6643 | met on the schematic |
| Supply power of the whole loop at lock, buffer into 100 fF included (transistors) | at most 20 | 3.544 | mW | tt | 3.544 | 3.544 | met on the schematic |
| Closed loop reaches and holds lock from preset codes with a phase error, at the typical corner (transistors) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Closed loop reaches and holds lock from preset codes with a phase error, at every corner (transistors) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Settling time after the reference phase step, model against transistors, magnitude of the difference over the transistors' (model and transistors) | at most 20 | 0 | % | tt | 0 | 0 | met on the schematic |
| Overshoot after the reference phase step, model against transistors, magnitude of the difference over the transistors' (model and transistors) | at most 20 | 1.764 | % | ff | 1.391 | 1.764 | met on the schematic |
| Failed checks of the logic's self-checking bench, a calibration that cannot succeed among its cases (logic) | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs of the logic that are unknown after reset, in Icarus (logic) | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack of the routed logic at the slow and at the fast corner, 5% derate (routed logic) | at least 0 | -12.378 | ns | tt | -12.378 | -12.378 | missed |
| Worst hold slack of the routed logic at the slow and at the fast corner, 5% derate (routed logic) | at least 0 | 0.12142 | ns | tt | 0.12142 | 0.12142 | met |
| Violations left after detailed routing of the logic (routed logic) | at most 0 | 0 |  | tt | 0 | 0 | met |
| In-band quantization noise at step 1 over step 1/4 (model) | at least 10 | 14.7 | dB | ss | 14.7 | 15.17 | met on the schematic (stretch) |
| Largest fractional spur (model) | at most -40 | -45.7 | dBc | ff | -50.57 | -45.7 | met on the schematic (stretch) |
| From reset to lock, calibrations included, at each speed bin (model); recorded, no limit | no limit | 23.13 | us | tt | 22.3 | 25.59 | measured on the schematic (stretch) |

## Set-up and run

On a machine with the tools below (Tools) and the three variables below set, two commands set up and run
everything:

```
make loop CORNER=tt     # the main job: the whole transistor loop at the typical corner (ss and ff too)
make test               # the project's tests; they pass
```

Every target builds what it needs first: `make loop` draws phase_sel (Magic, into build/layout/), builds the
logic's co-simulation library (Verilator through ngspice's vlnggen) and the Python environment (build/venv, from
requirements.txt), then runs the loop bench through `signoff sim` (at tt it copies its lock transient to
docs/plots/); `make test` makes the Python environment first.

The environment must name three folders or programs of the machine; no default stands in for them, and the
Makefile, the benches, the flow script and CI stop with a message naming the variable when one is unset:

- `PDK_ROOT`: the folder that holds the SKY130 kit, sky130A (every bench, the layout);
- `FLOW_HOME`: the stock OpenROAD flow scripts (`make flow` and CI);
- `PYTHON_EXE`: a Python with the klayout module (the layout's PNG: `make layout-png`, `make layout`).

How long each part took in the final CI (the run above: 8 cores, the benches side by side at `signoff run -j 24`,
every bench but the loop and the flow at nice 10, phase_sel's sign-off beside them at nice 10; so these are times
on a loaded machine, a bench alone runs faster). Each bench's time runs from the first to the last file of its
folder build/signoff/ustapll/spec/<bench>/<corner>/:

| part | run alone by | time in the CI |
|---|---|---|
| loop bench, tt / ss / ff | `make loop CORNER=C` | 46 min / 43 min / 53 min (of them ngspice's main run 40 / 37 / 44 min) |
| model bench, tt / ss / ff | `make model CORNER=C` | 47 min / 48 min / 51 min |
| jitter budget, tt / ss / ff | `make budget CORNER=C` | 53 min / 53 min / 55 min |
| vco bench, both temperatures side by side, tt / ss / ff | `make blocks CORNER=C` (with the pump bench) | 35 min / 31 min / 33 min |
| pump bench, 90 runs a corner, tt / ss / ff | `make blocks CORNER=C` | 4.4 min / 5.0 min / 4.7 min |
| logic bench | `signoff sim signoff/ustapll.toml logic` | 17 min |
| flow (the logic through OpenROAD, four threads) | `make flow` | 29 min (the flow's own count 1724 s) |
| phase_sel's sign-off (its step bench at six corner points, DRC, LVS, extraction, fault) | `signoff run signoff/phase_sel.toml` | 53 min (the step bench 3161 s) |

The checks in the same run (signoff's own counts and CI's last line): the whole CI 4293 s; ustapll's sign-off
started beside `make test` (968 passed, 188 s of pytest); its spec check 3321 s and its faults check 923 s (the
three planted faults side by side: the R1 fault's model bench at three corners 542 s, when the removed store of
runs served it every deck but the two that hold the filter; the V2I fault's vco bench at six points 914 s; the
logic fault 249 s).

Other targets: `make layout CORNER=C` (phase_sel drawn by Magic, its PNG, `signoff run signoff/phase_sel.toml`,
then the loop bench at the corner with the extracted block; `make layout-cell` only draws it, `make layout-png`
renders its PNG), `make blocks CORNER=C` (the vco bench at -40 and 125 C and the pump bench with its 30 mismatch
samples), `make model CORNER=C` (the blocks measured at the corner, then the real-number model in Verilator at the
three speed bins and the jitter's bin, 9.3), `make budget CORNER=C` (the jitter budget; at tt it renews docs/plots/phase-noise-tt.png),
`make flow` (the logic through the OpenROAD flow), `make sweeps` (the long recorded sweeps, hours; not in CI;
SWEEPS_ARGS passes --jobs or --points), `make datasheet RUN="..."` (docs/datasheet.md from the last full sign-off
run), `make cosim` (the logic's d_cosim library), `make setup` (the Python environment). `make help` lists every
target. CI (`bash .ci/run`) installs what it uses, builds the logic's co-simulation library from source and draws
phase_sel, starts `signoff run signoff/phase_sel.toml` in the background at nice 10, then `signoff run -j 24
signoff/ustapll.toml` (whose benches include the flow and the jitter budget; every bench but the loop and the flow
at nice 10, so that the loop bench's three long runs keep their cores) beside `make test` (a failed test ends CI at
once, and both sign-offs with it), prints both sign-offs' logs, `signoff/pending` and its wall and CPU time, and
fails unless both sign-offs end SIGNOFF PASS or SIGNOFF OPEN.

Every bench simulates its own decks, at its own corner, from the sources: no bench reads another bench's outputs
or an earlier run's, and none writes a cache. At a corner the model bench, the loop bench's model and the jitter
budget each run their own pump, PFD, filter and delay decks, and sign-off's faults check reruns the model bench
whole on its copy of the project with the loop filter's R1 changed. To keep that affordable the decks hold only
what a figure reads (each bench's header says what it measures and why each deck is as long as it is): the VCO
decks' static code pins are held at their levels through 1 kOhm without kit buffers (a third of their ngspice
time; the frequencies within 3 ppm), a bench that splits its VCO points over several decks runs the scout point
once, the PFD runs in one deck where its decks run one after another, the loop bench's model takes the pump deck
that the bench has already run at the same code, and phase_sel's step deck uses KLU and saves only the nets it
measures. (The CIs named in this README ran with a store of ngspice runs that served one bench's runs to another
and to the faults check's copies; it is removed, and their times are not this tree's. Their figures are of the
code before these cuts and were not rerun: at tt the cuts moved the model bench's figures in their last printed
digit at most, e.g. the bandwidth at 10 + 2/3 2.0388 to 2.0384 MHz and qn_inband_gain_db 14.72 to 14.71, and the
budget's jitter_ps 11.4143 to 11.4090 ps; each bench's header gives its runs.)

CPU time of each bench at tt, user + system (`/usr/bin/time -v signoff sim ... --corner tt`, one bench at a time,
schematic with phase_sel extracted, the store off in the runs before, on this 8-core machine shared with other
work, which moves such counts by up to a fifth), before the cuts / after them:

| bench (`signoff sim signoff/ustapll.toml BENCH --corner tt`) | before | after | what changed |
|---|---|---|---|
| vco, both temperatures one after the other (`-j 1`) | 759 s | 327 s | code pins without kit buffers, one scout, .save |
| model (measurement at MEASURE_JOBS 2 for the count; CI runs 4) | 1396 s | 1088 s | the same in its VCO decks; PFD decks with KLU and .save; delays .save |
| budget | 688 s | 497 s | PFD in one deck with KLU and .save, VCO decks as above, no scout before the curve |
| pump (90 runs) | 251 s | not rerun | unchanged (DC only) |
| logic | 152 s | not rerun | unchanged (no ngspice) |
| phase_sel's step (`signoff sim signoff/phase_sel.toml step --corner tt`, both temperatures) | 1020 s | 812 s | KLU and .save |
| loop | not run | not run | its model's PFD in one deck with KLU and .save, its pump deck once, its VCO decks as above |

By the counts above (tt standing for every corner; arithmetic on these counts, not a CI run): a CI without the
store and without the cuts would spend about 4550 s on the vco bench and the V2I fault's reruns (both temperatures
at three corners, twice: 6 x 759 s), 8380 s on the model bench and the R1 fault's reruns (6 x 1396 s), 2060 s on
the budget (3 x 688 s) and 3060 s on phase_sel's six step runs (3 x 1020 s); the cuts take about 2590, 1850, 570
and 620 s off those, and some 400 s off the three loop benches' block decks (estimated from the same decks'
counts): about 6000 s in all. What the store saved, by the same counts: the budget's and the loop's model's block
decks (about 290 and 340 s a corner) and the R1 fault's model bench but for its Verilator runs and its two filter
decks (about 1090 s a corner): some 5200 s. So the whole CI's CPU time without the store and with the cuts should
come out near, and somewhat below, that of the CI with the store; no CI was run on this tree.

## Figures by bench

### The loop bench

The loop bench in the run above (`signoff sim signoff/ustapll.toml loop --corner C` is the same bench alone; the
transistor loop at N + alpha = 9.3 from the reset gain and trim codes; every block as transistors from its
schematic except phase_sel, whose extracted layout is simulated; tt / ss / ff): start band 7 / 9 / 5,
band search's band at the middle preset tap 0.8943 / 0.8491 / 0.9392 V; the pump trim that the sequencer's rule
would pick there 9 / 15 / 3 (printed, not used; from the ladder's taps as measured unloaded, where the jitter
budget's rule on the held taps expects 9 / 15 / 4); the ring's rail started at its running value
1.1363 / 1.1519 / 1.1266 V (the operating point with the ring stopped has 1.6135 / 1.5248 / 1.6428 V), the V2I's filter
in (fbyp held at 0). The pre-run (vctrl held at 0.7918 / 0.8747 / 0.9126 V) ran the VCO at
928.921 / 929.984 / 928.826 MHz with no start transient that the fit could see (pre_run_start_transient_mhz
0.00 / 0.00 / 0.00) and a reference path of 128.1 / 144.2 / 119.6 ps; the main run's
filter started at 0.7970 / 0.8748 / 0.9163 V. Start error 1251.8 / 1250.0 / 1251.0 ps from the channels and
1226.0 / 1218.1 / 1229.0 ps from the PFDs, 497.5 / 497.6 / 497.6 ps once the reset periods
are over. The lock criterion first held after 57 / 62 / 52 reference cycles, where the main runs stopped
(2379.1 / 2222.9 / 2637.6 s of ngspice time); locked 1 / 1 / 1, the VCO at 930.1215 / 930.1378 / 929.9755 MHz over the
40-cycle hold, whose halves were -25.26 / -28.91 / 7.63 ps apart (the limit 30).

- Static phase error, the row's figure (static_phase_error_ps, the magnitude of the transistors' settled static
  error): 30.16 / 17.98 / 17.49 ps. The hold's own mean (hold_mean_error_ps, signed) is
  -3.05 / -14.53 / -26.92 ps: the filter's zero still leaves a slow tail in the first hold that meets the
  criterion, and the model from the same start puts -33.21 / -32.52 / -44.41 ps of its own tail into the
  same cycles, which the settled figure takes off. The model's settled static error is
  26.27 / 18.78 / 20.77 ps (its last 20 of 1000 cycles). One development run of 280 reference cycles at tt
  (LOOP_CYCLES=280; benches/loop/loop.py's header gives its command, run and figures; schematic, phase_sel
  extracted, the output stage before its resize) checks that correction: the settled value estimated where the
  bench stops by itself (cycle 56) is +29.06 ps, and +29.85 ps at cycle 280, where the hold's own mean has come
  to +24.92 ps.
- Reference spur -62.71 / -64.08 / -59.74 dBc (the spur read -64.88 / -64.08 / -63.92 dBc, the method's floor on
  the same edges -62.71 / -64.53 / -59.74 dBc: the figure is never below the floor); power 3.544 / 3.243 / 3.863 mW
  at cptrim 8. The VCO's gain in the running loop 212.9 / 168.4 / 322.6 MHz/V.
- The step response against the model from the same start (the rows' comparison, each side against its settled
  value): the step seen 548.5 / 572 / 523 ps (transistors) and 545.6 / 565.5 / 513.1 ps
  (model); settling 15 / 19 / 28 cycles on the transistors and 15 / 19 / 28 on
  the model (0 / 0 / 0 %), interpolated to a fraction of a cycle
  14.49 / 18.96 / 27.38 and 14.23 / 18.57 / 27.52 (1.743 / 2.036 / 0.4871
  %); overshoot 8.607 / 8.402 / 10.82 % and 8.488 / 8.272 / 11.01 %
  (1.391 / 1.557 / 1.764 %); rms difference of the two 10-cycle means 2.52 / 4.759 / 3.254 ps.
- The same comparison with each side's own 40-cycle hold mean as its final value (no model in the transistors'
  figure; printed, no row): settling 17.03 / 21.79 / 10.16 and
  16.79 / 21.43 / 9.895 cycles (1.39 / 1.639 / 2.652 %), overshoot
  2.407 / 2.572 / 2.143 % and 2.263 / 2.385 / 2.164 %
  (5.993 / 7.273 / 1.008 %).
- The transistors' bandwidth (bw_transistors_mhz; printed, no row): the linear loop of the model's parameters at
  cptrim 8 and the hold's cp (0.7977 / 0.8756 / 0.9163 V) with the running loop's Kvco, its gain scaled by k to fit the
  transistors' step response, gives 2.3853 / 1.9422 / 4.1492 MHz with 0.736 / 0.705 / 0.722 dB of peaking
  (k 1.2796 / 1.2349 / 1.5346); the same fit to the model's run gives 2.4223 / 1.9732 / 4.2557 MHz (k
  1.2986 / 1.2543 / 1.5770, bw_model_fit_mhz), so the transistors' figure is
  0.985 / 0.984 / 0.975 times the
  model's. The linear loop itself (k = 1, bw_linear_model_params_mhz) gives 1.8267 / 1.5539 / 2.6757 MHz.
  The fit's check, k near 1 on the model's own run, does not hold here: the model bench's tones find the model's
  small-signal loop within a few % of its linear loop (built the same way, linloop.from_values, at its trim), and
  the fit finds k = 1.25 to 1.58 on the model's own step, so it does not measure the small-signal loop
  (docs/failures/loop-step-fit-bandwidth.md: the likely cause, the 550 ps step's large-signal response; not
  separated by a run).
  These figures compare the transistors with the model; they are not the loop's -3 dB bandwidth, which is the
  model bench's (below).

Lock transient at tt with the model from the same start: docs/plots/lock-transient-tt.png (drawn by
benches/loop/plot_lock.py from the same run's tt waveforms and model record; schematic, phase_sel extracted).

The jitter budget's loop and the model bench's loop at the jitter's speed bin, N + alpha = 9.3, are compared in
docs/failures/budget-model-two-bandwidths.md. In the run above (schematic), at the code that the model's
sequencer picks there (cptrim 9 / 15 / 3 at tt / ss / ff): the budget's loop
1.8393 / 2.1865 / 1.7132 MHz (loop_bw_trim<C>_mhz, its PFD gain at the slices' offsets,
1.0469 / 1.0701 / 1.0321), the model bench's measured bw_mhz 1.8264 / 2.1698 / 1.7036 MHz
(the budget +0.71 / +0.77 / +0.56 % from it) and its own linear loop
1.8851 / 2.2377 / 1.7260 MHz (bw_linear_mhz, on the +-0.5 ns slope's gain 1.0703 / 1.0963 / 1.0407).
The budget's rule expects codes 9 / 15 / 4, and within the counts' resolution reaches
8..10 / 15 / 3..4 (below).

What the loop bench does (benches/loop/loop.py's header has every step): it starts from a preset state (the band
that band search picks at the middle preset tap, the reset gain and trim codes, the filter charged by `.ic` to the
control voltage that gives 930 MHz in the running loop, the ring's rail and the V2I's group drains at their
running values, the V2I's filter in: the core's fbyp held at 0, as after calibration, where the sequencer opens the
bypass 2.56 us before the release; docs/failures/loop-bypass-at-start.md and loop-rail-start-drift.md) with a
reference phase error of +1.25 ns at the first edge, the same at every corner, which the logic's two reset periods
at ratio 9 bring to about +0.5 ns; the logic runs co-simulated, in manual mode, its fbyp output on its kit buffer
only. One pre-run with vctrl held measures the VCO in the running loop, the reference path's delay, the first
channel edge and the ring's start transient; beside it the model's parameters are measured at the corner. The
main run stops at the first reference cycle, from the 52nd on (the reset periods, the hold and the comparison's
10-cycle mean), at which the lock criterion holds over its last 40 cycles, or at the 110th: the hold of the verdict
and the figures at lock are those of that first hold. The model runs from the same start (the VCO as its gain in
the running loop, read from the main run, with the ring's start transient) for 1000 cycles. Settled static errors:
the model's is the mean of its last 20 cycles; the transistors' is their hold's mean less the share of the filter's
slow tail that the model still shows over the same cycles, and its magnitude is static_phase_error_ps. Settling (to
within 10 % of the step, the first cycle from which the 10-cycle mean stays there, and the same interpolated to a
fraction of a cycle) and overshoot of the 10-cycle mean are measured against each side's settled value and divided
by the step that each side sees after the reset periods; the same with each side's own hold mean as its final
value is printed beside. The transistors' bandwidth is the linear loop of the model's parameters at the corner
(python/ustapll/linloop.py) with the running loop's Kvco, its gain scaled to fit the transistors' 10-cycle means
from the third cycle on; the same fit to the model's run checks it. Acquisition from reset is the model's
cold-start row. power_mw is the core's supply (every analog block of pll_core, clk_buf into the PHY's 100 fF
included) over the 40-cycle hold; the logic, the reference's kit inverter and the logic's kit buffers are not in
it. The run is noiseless: no jitter figure comes from it.

### The blocks

The VCO (the vco bench in the run above, `signoff sim signoff/ustapll.toml vco --corner C` alone: every band at
vctrl 0.6 / 0.9 / 1.2 V, gain code 2, cptrim 8, at -40 and 125 C; schematic): the top band's smallest margin over 1.067 GHz is 15.8 % (ss, -40 C, band 15 at 1.2 V 1.2361 GHz); Kvco 130.5..362.2 MHz/V over every band and point; clk_out's duty cycle 47.9..50.3 %. By point:

| corner, temperature | band 0 at 0.6 V (GHz) | band 15 at 1.2 V (GHz) | margin over 1.067 GHz | worst adjacent overlap | Kvco over the bands (MHz/V) | clk_out duty cycle |
|---|---|---|---|---|---|---|
| tt, -40 C | 0.2666 | 1.4438 | 35.3 % | 49.3 % | 179.0..305.6 | 48.6..49.6 % |
| tt, 125 C | 0.3584 | 1.4650 | 37.3 % | 43.2 % | 143.1..290.1 | 49.7..50.0 % |
| ss, -40 C | 0.2234 | 1.2361 | 15.8 % | 50.0 % | 157.6..261.7 | 48.6..49.6 % |
| ss, 125 C | 0.2971 | 1.2540 | 17.5 % | 45.8 % | 130.5..257.7 | 49.7..50.3 % |
| ff, -40 C | 0.3451 | 1.7337 | 62.5 % | 47.6 % | 199.5..362.2 | 47.9..49.6 % |
| ff, 125 C | 0.4569 | 1.7538 | 64.4 % | 39.2 % | 153.0..321.7 | 48.7..49.7 % |

The bench's loads are the measured ones rounded up: 100 fF on ck (80 fF of the divider's and the drawn phase
selector's clock pins with phase_sel's extracted wiring, plus 20 fF of wire between the blocks) and 60 fF plus
clk_buf on ckb (45 + 15 fF), clk_buf into 100 fF; the ring's output inverters are 12/28 um and its middle inverters
3.0/6.8 um for that load (analog/vco_ring.sp). It runs with the V2I filter's bypass closed (fbyp = 1, as band
search), and each point starts the ring stopped: the top bands read up to 0.93 % lower than the same bench read
them before the V2I's filter, since the ring's start couples into the filter node, which the bypass clears with
about 0.12 us, while the bench counts edges within tens of ns (docs/failures/v2i-filter-bypass.md).
Tuning curves at tt: docs/plots/tuning-tt-m40c.png and tuning-tt-125c.png (the same run).

The other blocks:

- ck and ckb loads (the ck/ckb load bench, `build/venv/bin/python benches/vco/ck_load.py --corner C`, not in CI;
  each clock pin of the loop from its own ideal 1.0667 GHz source, charge per edge over vdd, the divider at ratios
  9 and 10; schematic with phase_sel's extracted netlist; its development runs, analog/vco_ring.sp's header): ck's
  pins and phase_sel's extracted wiring 76.2 fF at tt (75.8 fF at ss, 125 C; 77.2 fF at ff, -40 C), of which
  phase_sel's ck wiring 28.1 fF; ckb's phase_sel pin 42.3 fF at tt (42.6 / 42.5 fF). ck's 10..90 % rise with these
  loads (benches/vco/ck_edges.py, ss, -40 C, same kind of run) is 76.5 ps at band 15 and 94.9 ps at band 0.
- Pump slice (the pump bench, `signoff sim signoff/ustapll.toml pump --corner C`, 30 kit mismatch samples at vctrl
  0.6 / 0.9 / 1.2 V; schematic): UP-DN mismatch, worst of mean +- 3 sigma (the 30 samples' mean and standard deviation at each vctrl), -1.55 % / +1.45 % / -1.76 % (tt / ss / ff); the dump node within 34.8 / 39.3 / 31.7 mV of the output in every steering state.
- Preset ladder released (`python3 benches/pump/preset_release.py C --temp T`, schematic, not in CI): at most
  0.29 nA into cp at ff, 125 C and 0.015 nA at ss, 125 C, 16 to 17 fF on cp; held (`python3
  benches/pump/run_pump.py preset --corner C`), cp moves at most 4.3 mV for +-57.6 uA; the model bench's
  measurement reads the hold as 39.75..43.50 / 53.28..57.53 / 30.45..33.25 ohm at tt / ss / ff (a 40 uA sink at
  each tap, benches/model/pump_dc.sp), which the model's calibration holds the taps through.
- Divider (`python3 benches/div/run_div.py hold --corner C --temp T`, schematic, not in CI; benches/div/RESULTS.md):
  the frozen third cell keeps its state, 0 period errors of 131 and at most 0.12 mV drift over 380 ns at ratio 4
  (tt 27 C, ss -40 and 125 C, ff -40 and 125 C).
- Bias (`python3 benches/vco/run_vco.py C --bias --header H --temp T`, schematic, not in CI): ib_v2i 10.064 uA and
  ib_cp 10.068 uA at cptrim 8 (tt, 27 C), +5.6 % over -40..125 C at tt; ib_cp at cptrim 8 8.45..12.97 uA over the
  corners and both temperature ends, so the trim reaches 10 uA everywhere.
- Model parameters at tt (benches/model/measure.py in the model bench of the run above; schematic, phase_sel
  extracted in the delay deck): R1 7.866 kOhm, C1 142.21 pF, C2 1.855 pF on cp (the drawn C2 with the idle pumps' load), R3 8.387 kOhm, C3 1.890 pF on vctrl; a pump slice at cptrim 8 and cp 0.9 V 10.04 uA UP and 10.04 uA DN; PFD reset delay 188.0 ps; preset taps 0.745 / 0.894 / 1.044 V held through 39.75 / 41.88 / 43.50 ohm.
- V2I filter's bypass (`python3 benches/vco/run_bypass.py C [--temp T]`, schematic, not in CI; analog/vco_v2i.sp):
  corner 0.95 to 1.44 kHz (tau 110 to 168 us) over tt, ss and ff at both temperature ends; with the bypass closed
  the ring current is within 0.1 % 1.19 to 2.11 us after en (the BIAS phase is 2.56 us); opening it steps the VCO
  by +475.8 ppm at ss, 125 C and +1326.2 ppm at ff, -40 C with the present loads and output stage, and by +887.5
  ppm at tt in a run on the earlier loads (the tt step was not rerun); the step decays with the filter's time
  constant; leakage through the filter's resistor moves the lock point by at most 0.13 % (ss, 125 C).
- After the run above (not in it): the pump trim's span, its design point and the loop filter were changed with
  the scaled oscillator of branch quietvco (the trim DAC 10 uA (4 + c)/12 with 4 always-on units, the sequencer's
  TrimBase 4 and TrimNum 340, the filter R1 10.19 kOhm, C1 122.1 pF, C2 1.577 pF on cp (1.082 pF drawn), R3 10.74
  kOhm, C3 1.577 pF with 58 fF on vctrl, 64.0 deg and 1.81 MHz at the new design point). The model bench alone at
  tt, ss and ff on that design (schematic) gave 1.7583..2.2614 MHz and peaking at most 0.904 dB, codes 1..14
  within the counts; the bandwidth at 9.3 is 1.851 / 2.174 / 1.764 MHz, not within 5 % of 2 MHz (the design
  failure note "pump trim: the gain between the taps is not the gain at lock" has the runs). The figures of this
  README that the filter, the trim or the bias move (the filter and bias items here, the model bench's table, the
  budget's loop and codes) are those of the run above, of the earlier design, and were not rerun in CI.
- Loop filter in the run above (analog/lpf.sp's header then; design arithmetic of budget/loop_filter.py on the one
  linear loop): sized with the loads measured on its nodes, 495 fF on cp besides the drawn C2 (the four idle pump slices, the cp wire,
  the released preset switches) and 36 fF on vctrl besides the drawn C3 (the V2I's gate and wire): R1 7.877 kOhm,
  C1 142.2 pF, C2 1.855 pF on cp (1.360 pF drawn), R3 8.400 kOhm, C3 1.855 pF; 64.0 deg of phase margin and
  2.00 MHz at the trim's design point (docs/failures/lpf-cp-load.md). The check is the model bench's
  measured C2 (above): cp carries the design's C2.

### Calibration and temperature

The logic bench (`signoff sim signoff/ustapll.toml logic` in the run above; the logic's RTL around the real-number
model, whose parameters are the committed tt file of benches/logic/, measured from the schematic before the loop
filter was sized with its measured loads; model): band 5 / 7 / 9 and cptrim 5 / 9 / 12 at N + alpha = 8 / 9 + 1/3 / 10 + 2/3, vctrl at lock 0.8278 / 0.7985 / 0.8112 V, cal_done 2121 / 2125 / 2128 reference cycles after the restart and lock 193 / 193 / 193 cycles later; the case that cannot succeed ended in cal_fail as it must (band 15); failures 0 over the four cases, and 0 outputs unknown after reset in Icarus.

The model bench (`signoff sim signoff/ustapll.toml model --corner C` alone; the model around the logic, its
parameters measured at each corner from the schematic, phase_sel extracted in the delay deck): from a cold start
at each speed bin and at the jitter's bin (9.3, the registers' reset values), band search, pump trim and lock, then the closed loop measured by tones after the calibration
(the bandwidth and peaking rows), beside the model's own linear loop (python/ustapll/linloop.py, at the run's trim
code, its end's cp and Kvco):

| corner | N + alpha | band | cptrim | bandwidth (MHz) | peaking (dB) | its linear loop (MHz), measured against it | vctrl at lock (V) | lock after reset (us) | Kvco at the end (MHz/V) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 8 | 5 | 5 | 2.0388 | 0.739 | 1.9493, +4.59 % | 0.8341 | 23.130 | 238.50 |
| tt | 9 + 1/3 | 7 | 9 | 1.8618 | 0.799 | 1.9123, -2.64 % | 0.8098 | 24.360 | 209.81 |
| tt | 9.3 | 7 | 9 | 1.8264 | 0.808 | 1.8851, -3.11 % | 0.7938 | 25.040 | 206.37 |
| tt | 10 + 2/3 | 9 | 12 | 1.8775 | 0.813 | 1.9065, -1.52 % | 0.8354 | 23.550 | 203.72 |
| ss | 8 | 7 | 12 | 2.1378 | 0.704 | 2.0810, +2.73 % | 0.7280 | 25.590 | 153.73 |
| ss | 9 + 1/3 | 9 | 15 | 2.1923 | 0.691 | 2.2455, -2.37 % | 0.8888 | 24.990 | 168.85 |
| ss | 9.3 | 9 | 15 | 2.1698 | 0.685 | 2.2377, -3.03 % | 0.8690 | 24.550 | 167.66 |
| ss | 10 + 2/3 | 12 | 15 | 1.6074 | 0.800 | 1.6408, -2.04 % | 0.8128 | 22.300 | 141.95 |
| ff | 8 | 3 | 1 | 2.0610 | 0.876 | 1.9540, +5.48 % | 1.0528 | 24.920 | 367.48 |
| ff | 9 + 1/3 | 5 | 3 | 1.7249 | 0.978 | 1.7437, -1.08 % | 0.9144 | 23.040 | 317.17 |
| ff | 9.3 | 5 | 3 | 1.7036 | 0.982 | 1.7260, -1.30 % | 0.9039 | 23.750 | 313.10 |
| ff | 10 + 2/3 | 6 | 6 | 2.0047 | 0.952 | 2.0075, -0.14 % | 1.0652 | 24.630 | 325.11 |

A loop calibrated at 27 C keeps vctrl within 0.6..1.2 V from -40 to 125 C at 0.800, 0.933 and
1.067 GHz at tt, ss and ff (`build/venv/bin/python benches/vco/lock_range.py --header H --netlist N --dir D --vdd
V`, band set at 27 C; schematic, not in CI; at ff, 1.89 V, with H from benches/pump/corner_header.py and N the files
bias, vco_v2i, vco_ring and clk_buf of analog/, 1077 s: bands 3 / 4 / 6, vctrl 0.670..1.171 V, highest at 0.933 GHz
and -40 C), though the recorded sweeps (`make sweeps`) found codes calibrated at 27 C that do not hold at the
supply ends (failure note "Sweeps: codes calibrated at 27 C do not hold at every point of temperature and
supply").

### Planted faults

Each a patch that signoff applies to a copy of the project; its row must fail there (the faults check of the run
above: PASS, 3 of 3 caught; the filter fault's peaking 2.433..2.854 / 2.997..4.489 / 1.389..1.930 dB at tt / ss /
ff over the four bins of its model bench): the logic's band-search
compare with the wrong sign (tests/faults/logic_band_sign.patch, row
logic_bench); the filter's R1 drawn with the 0.69 um poly cell (circuit_lpf_r1_width, row peaking of the model); the
V2I's band-3 group with band 2's unit count (circuit_v2i_band3_units, row band_overlap of the vco bench, whose
overlap is the intersection of two bands' ranges so that a band below its lower neighbour reads negative); in the
layout, channel 1's lag track run on into sel1's (layout_lag_sel_short, LVS of phase_sel).

### The logic through the OpenROAD flow

`make flow` (flow/run.sh, flow/config.mk, flow/constraint.sdc) takes ustapll_logic through the stock flow of
`$FLOW_HOME` on sky130hd: synthesis, floorplan, placement, clock tree, routing and the final report, timed at the
kit's slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C) Liberty in one session with a 5 % derate, a hold
margin of 0.10 ns and a setup margin of 0.05 ns. The constraints name both clocks, clk_ref (10 ns, the whole
reference domain on its falling edge) and clk_div (2.25 ns: the divider at ratio 4 in calibration at the fastest
band), and give the ports their budgets (register port, ratio and sel against the divider's and phase selector's
window at 0.800 GHz, the analog codes, the status outputs, the reset's release). flow/power.tcl then reports the
routed logic's power at the top speed bin, locked (clk_div at its mean 10 ns) and calibrating (clk_div at
1.0667 GHz / 4). python/ustapll/flowreport.py reads the flow's own reports (tests/test_flowreport.py); the bench
`flow` of the sign-off prints setup_slack_ns, hold_slack_ns and route_violations.

Figures (routed and extracted logic; the flow bench of the run above, the RTL in rtl/): worst setup slack -12.38 ns (missed; the sequencer's pump-trim step, signoff/pending), worst hold slack +0.121 ns, 0 violations after detailed routing; 6203 cells, cell area 45652.5 um^2 in a core of 98131.6 um^2; report_power at the constraints' clocks 7.63 mW (slow) and 11 mW (fast); at the top speed bin (flow/power.tcl) locked 4.67 / 6.81 mW and calibrating 4.79 / 6.98 mW at slow / fast. The logic's
power is an estimate with the tool's default activity on the inputs, not a simulation of the logic; it is not in
the analog core's power row. What misses setup, and the attempts made: signoff/pending and
docs/failures/flow-logic-slow-corner.md.

### Jitter budget (an estimate)

`make budget CORNER=C` (the bench `budget`, benches/budget/budget.py, python/ustapll/noisebudget.py with its
known-answer tests) estimates the integrated jitter from 10 kHz to 50 MHz at N + alpha = 9.3, step 1/4: the loop's
parameters measured at the corner as the model's measurement takes them, the lock's control voltage and Kvco on
the model's own interpolant through the lock band's curve at 0.1 V steps, the ring's impulse sensitivity from
charge kicks spread over one period in one transient, the device noise of the ring, the V2I and the bias from
`.noise` at frozen states of the cycle, of the pump, the filter and the reference's kit inverter from `.noise` of
those blocks, the modulator's quantization noise after the four channels' averaging and the slices' mismatch
shaped by the averaging generator from the model's equations, all through the one linear loop of the project
(python/ustapll/linloop.py, which the model bench, the filter's sizing and the phase-step estimate use too; its
phase margin by python-control). It is an estimate: ngspice has no periodic noise analysis, and no noisy loop is
simulated.

Figures (the bench budget in the run above, schematic, phase_sel extracted in the PFD deck): the loop at tt / ss / ff: the lock on band 7 / 9 / 5 at vctrl 0.7938 / 0.8690 / 0.9039 V with Kvco 206.3 / 167.7 / 313.5 MHz/V; the PFD gain at the slices' offsets 1.0469 / 1.0701 / 1.0321 (the +-0.5 ns slope's 1.0703 / 1.0963 / 1.0407). The pump trim: the gain taps as calibration holds them 0.7434 / 1.0418 and 0.7054 / 0.9889 and 0.7810 / 1.0944 V, 43.1 / 29.3 / 63.6 edges expected between the two gain windows, the rule's code 9 / 15 / 4, and within 2 edges of that count the codes 8..10 / 15 / 3..4. The jitter at each code reached: tt: 11.4143 / 11.0393 / 10.7039 ps at codes 8 / 9 / 10 (loop 1.7214 / 1.8393 / 1.9570 MHz); ss: 10.7063 ps at codes 15 (loop 2.1865 MHz); ff: 12.6947 / 12.0791 ps at codes 3 / 4 (loop 1.7132 / 1.8811 MHz); the row's figure is the largest, at code 8 / 15 / 3: integrated jitter 11.41 / 10.71 / 12.69 ps against the 10 ps maximum. At the rule's code the loop has 0.851 / 0.687 / 1.008 dB of peaking and a phase margin of 64.8 / 59.1 / 66.5 deg at a crossover of 1.170 / 1.300 / 1.248 MHz. The VCO's open-loop phase noise -89.66 / -89.71 / -88.27 dBc/Hz at 1 MHz and -112.10 / -112.20 / -111.16 dBc/Hz at 10 MHz. By source at the row's code (rms, ps, and its share of the band's variance, tt / ss / ff): the ring 8.25 / 7.95 / 9.51 (52.2 / 55.1 / 56.1 %); the V2I 7.81 / 7.10 / 8.28 (46.8 / 44.0 / 42.5 %); the bias 0.26 / 0.23 / 0.22 (0.05 / 0.05 / 0.03 %); the loop filter 0.70 / 0.66 / 0.85 (0.38 / 0.38 / 0.45 %); the quantization noise after averaging 0.80 / 0.69 / 1.19 (0.50 / 0.42 / 0.88 %); the pump 0.28 / 0.28 / 0.30 (0.06 / 0.07 / 0.06 %); the reference's buffer 0.01 / 0.02 / 0.01 (0.00 / 0.00 / 0.00 %); the slices' mismatch 0.01 / 0.01 / 0.02 (0.00 / 0.00 / 0.00 %). The resistors' thermal noise alone 2.36 / 2.36 / 2.14 ps (of it the V2I's 2.26 / 2.26 / 1.97 ps: the filter's body and the Vctrl path's degeneration); every resistor of the .noise decks is counted (26 / 26 / 26 instances; res_xhigh_po's body, which ngspice makes a noiseless behavioural source, through a noise-only copy: python/ustapll/resnoise.py), and the bench stops when one has no noise. The ring's output stage and clk_buf are the VCO deck's loads, not read (their noise does not accumulate; at ff, -40 C the kit gives their NMOS in deep triode a negative channel noise: failure note "jitter budget at ff: ngspice's .noise gives a non-finite channel noise for the resized output stage").
Phase noise by source at tt: docs/plots/phase-noise-tt.png (the same run).

Period and cycle-to-cycle jitter (the same budget, rms, at the row's code): 0.83 / 0.82 / 0.91 ps and 1.14 / 1.14 / 1.23 ps at tt / ss / ff. The DDR3 SDRAM standard (its table of clock timing) bounds a DDR3-2133 clock (1.067 GHz) to tJIT(per) within +-50 ps and tJIT(cc) at most 100 ps, DDR3-1600 (0.800 GHz) to +-70 ps and 140 ps: peak figures, so an rms figure must be multiplied by its crest factor; at 14 times its rms (+-7 sigma of a Gaussian) the period jitter is 11.6 ps (tt) and the cycle-to-cycle jitter 16.0 ps (tt), inside both bounds. These are estimates of random device noise, not a simulation of a noisy loop.

### Sweeps (not in CI)

`make sweeps` (benches/sweeps/run.py; benches/sweeps/record.py writes docs/sweeps.md, generated, with its
command and dates): the model around the logic at every speed bin over tt / ss / ff, 1.71 / 1.80 / 1.89 V and
-40 / 27 / 125 C, each point's blocks measured as transistors first; the codes calibrated at 27 C held at -40 and
125 C; the transistor loop at tt from the other sign of the start error. The record lists every point with its
result, failures and runs not made included.

The committed record (docs/sweeps.md) is of an earlier tree, not of this commit: `make sweeps` on commit dc6d5d9,
run 2026-12-19 23:28 to 2026-12-20 03:35 UTC (held for a sign-off run in between), the model around that commit's
logic (before the sequencer's fbyp output and its present trim constant) and each point's blocks measured from that
commit's schematic (before the V2I's band-gate filter, the loop filter's two resizes and the VCO's present clock
loads) with phase_sel extracted. Of the 27 points, 26 were measured; ss 1.71 V -40 C failed its measurement (the
filter deck read the idle pumps' load on cp as not a capacitance). Of their 78 cold starts, every one calibrated
(cal_done, no cal_fail); 76 locked within 4000 reference cycles, and ff 1.89 V 125 C and ff 1.71 V 27 C at N + alpha =
9 + 1/3 did not. Model assertions fired in 7 of the 78: the pump's compliance bracket, cp below 0.6 V in acquisition
(docs/failures/model-acquisition-cp-below-compliance.md). The codes calibrated at 27 C and held at -40 and 125 C:
51 runs, 21 ok (locked, vctrl within 0.6..1.2 V, no assertion); vctrl left the window at -40 C with 1.89 V at tt and
ss (up to 1.241 V), ff 1.71 V held at 125 C lost lock at 9 + 1/3, and most of the others fired the same compliance
bracket in their re-acquisition. The transistor loop at tt from -1.25 ns did not lock within 110 cycles (hold mean
+277 ps, still settling; the model from the same start settles in 32 cycles against the transistors' 33). The
transistor loop at the other two speed bins was not run: the logic's K, f and MOD reset values are not parameters.
These are findings of that record, not rows of the sign-off; the sweeps were not run on this commit.

### Datasheet

`make datasheet RUN="..."` (docs/datasheet.py, tests/test_datasheet.py) writes docs/datasheet.md from the last
full sign-off run of both configurations (spec/table.md, spec/values.csv and report.json under build/signoff/, or
under DATASHEET_BUILD): every row with its limit, figure, corner, source and run, the pins, modes, register map and
start-up sequence quoted from the sources' headers, the drawn block's area, and the plots. The committed
docs/datasheet.md is from the run above (the clean-clone CI of commit a0cc70e), its open items from the
signoff/pending of this commit.

### The drawn block: phase_sel

phase_sel (the lead and lag flops, the four multiplexing retiming flops and the ckb dummy load) is drawn by one
Magic script, layout/phase_sel.tcl, from the kit's device generators and hand-written wiring (`make layout-cell`;
its floorplan, matched paths, shielding, wells and taps are in the script's header). Its configuration
signoff/phase_sel.toml (kind analog) holds DRC in the kit's KLayout deck and in Magic's full rules, LVS against
analog/phase_sel.sp, C-only extraction, the bench step (benches/phase_sel/step.sp) and the layout fault. In
signoff/ustapll.toml the cell carries its layout, so that every bench that holds phase_sel (the loop bench, the
model bench's delay deck, the jitter budget's PFD deck) simulates the extracted netlist at every corner.

Figures of `signoff run signoff/phase_sel.toml` in the run above (extracted layout): DRC no violation (antenna rules not run, density rules only on cells marked for them), LVS 100 devices and 14 ports match, the planted layout fault caught by LVS; area 1458.1 um^2, wiring capacitance 242.9 fF (by net, every capacitor on it: ck 28.1 fF, ckb 4.6 fF, lead 26.5 fF, lag 22.4 fF, each channel output 1.68 fF); lag step error at 1.25 GHz, at -40 / 125 C: tt 2.65 / 2.07, ss 3.49 / 2.77, ff 1.93 / 1.57 ps (limit 5 ps; mismatch not simulated); ck -> channel rising tt 104.6 / 102.8, ss 140.4 / 132.0, ff 83.4 / 85.2 ps. The
failure notes of its drawing: docs/failures/phase_sel-lead-late.md, phase_sel-clock-load-pattern.md and
layout-ckb-via-enclosure.md. Layout: docs/plots/layout-phase_sel.png (`make layout-png`, rendered from the GDS
that Magic writes, which is not committed).

## Tools

- `signoff`, the machine's tested sign-off command, which the project needs and never edits (`signoff help`). Its
  last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is
  on `signoff/pending`.
- ngspice 45 with XSPICE and d_cosim, and its `vlnggen` script; Verilator 5; Icarus Verilog; GNU make.
- Magic 8.3 with the kit's sky130A technology (the layout; signoff runs Magic, Netgen and KLayout for DRC, LVS
  and extraction), and `$PYTHON_EXE`'s klayout module for the layout's PNG.
- OpenROAD, Yosys and the stock OpenROAD flow scripts at `$FLOW_HOME` with their sky130hd platform (the logic's
  flow).
- The SKY130 kit at `$PDK_ROOT/sky130A` (devices sky130_fd_pr, standard cells sky130_fd_sc_hd).
- Python 3 with the packages of `requirements.txt` (numpy, scipy, matplotlib, control, pytest), installed by
  `make setup` into `build/venv`.

## Layout of the project

| path | what |
|---|---|
| analog/ | one SPICE subcircuit a block; the levels mmd, vco and pll_core instantiate the leaves |
| layout/ | the drawn block: phase_sel.tcl (Magic) and render.py (its PNG) |
| rtl/ | the logic, one SystemVerilog module a file; rtl/cosim/ the d_cosim wrapper |
| model/ | the real-number model, one SystemVerilog module a block (NAME_rnm), pll_rnm around the logic, tb_rnm's scenarios |
| benches/ | ngspice benches and their drivers: loop/ (the loop bench), vco/, pump/, div/, bias/, model/ (the model's parameter measurement and the model bench), logic/ (the logic bench), phase_sel/ (the drawn block's step deck), budget/ (the jitter budget), sweeps/ (the long sweeps and their record) |
| python/ustapll/ | measurements (loopmeas: edges, phase error, lock, spur, power, step response, settling, the gain fit; blockmeas; wave), the one linear loop of every bench (linloop: open and closed loop, bandwidth, peaking, phase margin, step response), the model's runner (rnm), its figures (modelfig) and its parameter file (paramfile), the flow's report reader (flowreport), the noise budget's combination (noisebudget) and the resistors' noise (resnoise) |
| budget/ | the loop filter's sizing (loop_filter.py) and the phase-step estimate (phase_step.py), both on python/ustapll/linloop.py |
| flow/ | the logic's OpenROAD flow: run.sh, config.mk, constraint.sdc, power.tcl |
| tests/ | tests of the measurements, the logic's known answers and the Makefile's guards; tests/faults/ the planted faults |
| signoff/ | the locked limits (copies of the shared lock), the configurations ustapll.toml (with its fragments in signoff/parts/) and phase_sel.toml, and the pending list |
| docs/failures/ | one short note for each design failure met: what failed, its cause, the fix |
| docs/plots/ | the few committed plots, each with the command that made it |
| docs/ | datasheet.py and the datasheet it writes (datasheet.md), the sweeps' record (sweeps.md) |
