# ustapll

ustapll is a fractional-N clock synthesizer, delivered as hard IP for the DRAM interface of a SKY130 1.8 V system
chip: from a 100 MHz reference it makes the 0.800 to 1.067 GHz clock of a DDR3-class PHY. It reduces the modulator's
quantization noise by space-time averaging with four channels ("A Fractional-N PLL With Space–Time Averaging for
Quantization Noise Reduction", Sections III and IV): a MASH 1-1-1 modulator quantizes N + α in steps of 1/4, one
multi-modulus divider makes the lead edge and one VCO-clocked flop the lag edge a VCO cycle later, a
data-weighted-averaging generator picks which channels take the lag edge, and a vector tri-state PFD (its four slices
share one reset, so that they take every reference edge together) and a vector current-steering pump (a quarter of
the current a slice) average the four channel edges in the charge domain. The
oscillator is a three-stage cross-coupled ring, current-starved through a V2I, with 16 coarse bands and a gain code; a
third-order passive filter, a resistor-referenced bias and an inverter-chain buffer into 100 fF complete the analog
core (SPICE, analog/). The logic (SystemVerilog, rtl/) holds the modulator, the averaging generator, a start-up
sequencer (band search by counting, then a pump-current trim against the VCO's gain), a lock and loss-of-lock detector
and a small register block; the sequencer's and the register block's flops take their clock through the kit's clock
gate (rtl/ustapll_cg.sv), which stops the sequencer's in its idle states and the register block's while no write
lands. The lead and lag flops, the phase-select multiplexers and the retiming flops (phase_sel)
are drawn in Magic and simulated from their extracted layout wherever they are used.

## Block diagram

```
            +------------------------------ logic (rtl/, SystemVerilog, co-simulated through d_cosim) ------------------+
            | MASH 1-1-1 (step 1 or 1/4) -> integer part + k/4 -> DWA + XOR flags | start-up sequencer | lock | registers   |
            +--ratio[3:0]----------sel[3:0]----------band[3:0] kvco[1:0] fbyp-cptrim[3:0]---preset[2:0]--en---------------+
                  |                  |                       |                       |             |           ^ clk_ref, clk_ref_b, clk_ref_p (ref)
 ref --+          v                  v                       v                       v             v           | clk_div, clk_div_b (lead)
 100MHz|   +-------------+  lead  +-----------+ ch0..3 +----------+ up/dn x4 +------------+   +-----------------+
       |   |   mmd 4..15 |------->| phase_sel |------->| pfd  x4  |--------->| cp_slice x4|-->| lpf (3rd order) |--+ vctrl
       |   | 3 x div23   |        | lead/lag  |        | 1 reset  |          +------------+   | + vctrl_preset  |  |
       |   +-------------+        | 4 mux+ret |        +----------+               ^ ib_cp     +-----------------+  |
       |          ^ ck            +-----------+             ^ ref                  |                              |
       +----------|-----------------------^-----------------+               +------+                              |
                  |                       | ck, ckb                         | bias |--ib_v2i                      |
                  +-----------+-----------+-------------+                   +------+   |                          |
                              |  vco: vco_v2i -> vco_ring (3-stage, cross-coupled)  <--+------- vctrl -------------+
                              +-----------------------------+--> clk_buf --> clk_out (100 fF)
```

The logic has three pins for the reference and two for the lead: clk_ref, clk_ref_b and clk_ref_p all take the
reference, clk_div and clk_div_b both the lead (every instance ties them so). clk_ref_b clocks only the four sel
flops, clk_ref_p is only the D of the lock detector's phase sample and clk_div_b only that flop's clock; the flow
builds no clock tree on any of the three (docs/results-by-bench.md, the flow).

## Results

Every measured figure of this README is from one run: the clean-clone CI of commit c2f9f86 (`git clone` of the project
to a folder with ../shared beside it, then `CI=true HOME=<an empty folder> bash .ci/run`, on an 8-core machine that ran
nothing else but a few short shell commands), which took 3177 s of wall time and 22516 s (user 22185 s, system 331 s)
of CPU time, as CI's last line printed them: 1377 s over the specification's aim of 30 minutes (docs/project.md says
where the time goes). The commits after c2f9f86 change docs (this README, docs/, signoff/pending's wording), comment
lines (rtl/ustapll_seq.sv's and analog/lpf.sp's figures, python/ustapll/startpoint.py's reset delay,
python/ustapll/paramfile.py), the datasheet's generator, which now names the project's own rows too (docs/datasheet.py,
with its test), the logic bench's two parameter files, made anew from this run's model bench at tt
(benches/logic/make_params.py; the logic bench on them: failures 0, its lock counts within 2 cycles of the run's,
docs/results-by-bench.md), and the pairing bench's time-out (signoff/parts/pump.toml: 25 minutes where it had 10,
after the clean-clone CI of commit 7e46a3f, on the same machine running every bench about 1.4 times as long, stopped
it at 30 with patience 3 and ended SIGNOFF FAIL: failure note "CI: the pairing bench past its time-out"), and the
phase-step estimate's exponential (python/ustapll/phase_step.py, which balances the state matrix first; no sign-off
bench runs it). The clean-clone CI of commit d70e546, the last commit before this README's, passed the same way on
another 8-core machine with the first python3 on PATH a Python 3.11, whose environment holds scipy 1.17.1 and numpy
2.4.6 (rc 0, both sign-offs SIGNOFF PASS, its table.md identical to this run's byte for byte, pytest 1254 tests;
3186 s of wall time, 23351 s of CPU time).

The verdicts, the last lines of the two sign-off logs as CI printed them:

```
SIGNOFF PASS phase_sel: 6 passed; not applicable: lef, rebuilt, goals
SIGNOFF PASS ustapll: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals
```

The first is `signoff run signoff/phase_sel.toml` (the drawn block), the second
`signoff run -j 24 signoff/ustapll.toml` (the whole IP). Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that
every item that failed is on signoff/pending, with its reasons and attempts. In that run ustapll's spec check passed
(26 of 26 items: the 22 locked rows and the project's own rows bandwidth_tie, pairing_static_error, release_locked
and release_lock_offset) and its faults check passed (3 of 3 planted faults caught); phase_sel's DRC, LVS,
extraction, spec check (its step bench) and layout fault passed. `make test` passed: the Makefile's guards 18 of 18,
the logic's Verilator lint and known-answer bench (28 of 28), its Icarus reset test (20 of 20), the comparison bench of
today's RTL against the former (67 of 67) and pytest (1252 tests passed). signoff/pending holds five of the project's own open items, which no row of the locked limits judges:
loop-design-point (the bandwidth at N + alpha = 9.3 is not within 5 % of 2 MHz at every corner;
docs/results-by-bench.md, the model bench), logic-timing-margin (the routed logic meets setup and hold, but not with
the design's +0.3 ns margin), logic-cells (2743 synthesised cells against the design's target of at most 2500),
loop-sweeps-comparison (in `make sweeps`' 21 transistor-loop runs at the
other speed bins and both signs of the step every run locks, but the model comparison's settling reads 50 % at tt 8
and 8 runs stop before the transistors' mean settles; docs/results-by-bench.md, Sweeps) and vco_ring-layout (the ring
oscillator is not drawn yet, so the locked row of the drawn ring, signoff/vco_ring.limits.toml's ring_speed, is not
run).

The table holds every row of the locked limits (signoff/ustapll.limits.toml) and the project's own rows as that run
judged them: bandwidth_tie (signoff/parts/model.toml: the bandwidth after trim at each of the two bands that tie at
the middle tap nearest each speed bin, the two that band search can take either of there), pairing_static_error
(signoff/parts/pump.toml: the pairing bench's four PFD and pump slices started with one slice a reference edge behind
or ahead of the other three, the specification's static phase error for the balance they would hold), release_locked
and release_lock_offset (signoff/parts/model.toml: the model's cold start at each speed bin from eight release
phases, each locked, and the logic's lock never flagged more than 150 ps from the reference). The table is its
build/signoff/ustapll/spec/table.md, copied unchanged. "On the schematic" means transistor figures from the schematic
and model figures from parameters measured from the schematic at the same corner; phase_sel is simulated from its
extracted layout (C only) in every bench that holds it (the loop bench, the model bench's delay deck, the jitter
budget's PFD deck). The loop rows (reference spur, static phase error, power, lock, settling and overshoot) are the
loop bench's: the transistor loop at each corner's hardest speed bin, N + alpha = 9.3 at tt, 10 + 2/3 at ss and 8 at
ff, from the codes that the real-number model's cold start at that bin calibrates on the parameters that the same
bench measures (band 7 / 12 / 3, kvco 2 / 2 / 2, cptrim 5 / 13 / 1 at tt / ss / ff). The routed logic's three rows
are its flow bench's (routed and extracted logic, the worst over the kit's ss_n40C_1v60, ss_100C_1v60 and
ff_n40C_1v95 views). The figures of each bench at each corner, from the same run, are in docs/results-by-bench.md;
the datasheet (docs/datasheet.md) is generated from the same run, and docs/plots/README.md lists its plots.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest band at Vctrl 0.6 V reaches 0.800 GHz (transistors) | at most 0.8 | 0.4561 | GHz | ff temp=125 | 0.2225 | 0.4561 | met on the schematic |
| Highest band at Vctrl 1.2 V reaches 1.067 GHz (transistors) | at least 1.067 | 1.2316 | GHz | ss temp=-40 | 1.2316 | 1.749 | met on the schematic |
| Overlap of each pair of adjacent bands over Vctrl 0.6 to 1.2 V, as a share of the lower band's span (transistors) | at least 10 | 37.092 | % | ff temp=125 | 37.092 | 48.248 | met on the schematic |
| Closed-loop -3 dB bandwidth after pump trim, 2 MHz within 25%, at each speed bin (model) | at least 1.5, at most 2.5 | 1.6931 | MHz | ff | 1.6931 | 2.1706 | met on the schematic |
| Jitter peaking of the closed-loop response after trim, at each speed bin (model) | at most 1.5 | 0.896 | dB | ff | 0.616 | 0.896 | met on the schematic |
| Control voltage at lock after band search by counting, at each speed bin (model) | at least 0.6, at most 1.2 | 1.0823 | V | ff | 0.7385 | 1.0823 | met on the schematic |
| Assertions that bracket each analog block in the model (control voltage window, divider ratio 4 to 15, ...) that fired (model) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| From reset: start-up, band search, pump trim and lock, at each speed bin (model around the logic) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Integrated jitter 10 kHz to 50 MHz at alpha = 0.3, an estimate from simulated sensitivities and device noise (model plus .noise) | at most 10 | 7.4159 | ps | ff | 6.4423 | 7.4159 | met on the schematic |
| Reference spur at lock (transistors) | at most -32 | -61.25 | dBc | tt | -67.52 | -61.25 | met on the schematic |
| Magnitude of the mean offset between the reference edge and the mean channel edge at lock, before trim (transistors) | at most 150 | 19.04 | ps | ff | 2.69 | 19.04 | met on the schematic |
| One pump slice's UP minus DN current over their mean, mean plus and minus 3 sigma of mismatch, at Vctrl 0.6, 0.9 and 1.2 V (transistors) | at least -5, at most 5 | -1.7641 | % | ff vctrl=1.2, 3sigma of 30 samples | -1.7641 | 1.665 | met on the schematic |
| Supply power of the whole loop at lock, buffer into 100 fF included (transistors) | at most 20 | 3.917 | mW | tt | 3.917 | 3.917 | met on the schematic |
| Closed loop reaches and holds lock from preset codes with a phase error, at the typical corner (transistors) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Closed loop reaches and holds lock from preset codes with a phase error, at every corner (transistors) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Settling time after the reference phase step, model against transistors, magnitude of the difference over the transistors' (model and transistors) | at most 20 | 7.576 | % | ff | 0 | 7.576 | met on the schematic |
| Overshoot after the reference phase step, model against transistors, magnitude of the difference over the transistors' (model and transistors) | at most 20 | 8.359 | % | ss | 1.034 | 8.359 | met on the schematic |
| Failed checks of the logic's self-checking bench, a calibration that cannot succeed among its cases (logic) | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs of the logic that are unknown after reset, in Icarus (logic) | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack of the routed logic at the slow and at the fast corner, 5% derate (routed logic) | at least 0 | 0.0532 | ns | tt | 0.0532 | 0.0532 | met |
| Worst hold slack of the routed logic at the slow and at the fast corner, 5% derate (routed logic) | at least 0 | 0.0539 | ns | tt | 0.0539 | 0.0539 | met |
| Violations left after detailed routing of the logic (routed logic) | at most 0 | 0 |  | tt | 0 | 0 | met |
| In-band quantization noise at step 1 over step 1/4 (model) | at least 10 | 12.36 | dB | ff | 12.36 | 15.31 | met on the schematic (stretch) |
| Largest fractional spur (model) | at most -40 | -46.02 | dBc | ff | -50.77 | -46.02 | met on the schematic (stretch) |
| From reset to lock, calibrations included, at each speed bin (model); recorded, no limit | no limit | 27.7 | us | tt | 24.58 | 28.98 | measured on the schematic (stretch) |
| Largest magnitude of the offset between the reference edge and the mean channel edge at which the net pump charge per cycle crosses zero with the restoring slope, from starts with one PFD slice a reference edge behind or ahead of the other three, before trim (transistors) | at most 150 | 4.473 | ps | tt | 0.6229 | 4.473 | met on the schematic |
| Closed-loop -3 dB bandwidth after pump trim at each of the two bands that tie at the middle tap nearest each speed bin, each calibrated in mode 2 (model) | at least 1.5, at most 2.5 | 1.5379 | MHz | tt | 1.5379 | 2.2881 | met on the schematic |
| Cold start locked at each speed bin from each of eight release phases of the oscillator against the reference, spread over one reference period (model) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Largest mean channel offset from the reference over any 60-cycle window in which the logic flags lock, at each speed bin and release phase (model) | at most 150 | 19.22 | ps | ss | 5.64 | 19.22 | met on the schematic |

## Set-up and run

On a machine with the tools below (Tools) and the three variables below set, two commands set up and run everything:

```
make loop CORNER=tt     # the main job: the whole transistor loop at the typical corner (ss and ff too)
make test               # the project's tests; they pass
```

In the CI above the loop bench at tt took 35.5 min (from the first to the last file of its folder) and `make test`'s
pytest 244 s (its own last line; the whole of `make test` was not timed in that run), both beside the rest of the
sign-off (alone they run faster). Every target builds what it needs first: `make loop`
draws phase_sel (Magic, into build/layout/), builds the logic's co-simulation library (Verilator through ngspice's
vlnggen) and the Python environment (build/venv, from requirements.txt, with the project's package python/ustapll
installed from the tree), then runs the loop bench through `signoff sim` (at tt it copies its lock transient to
docs/plots/); `make test` makes the Python environment first. Every other target, its time in the same CI, what CI
runs and the layout of the project: docs/project.md.

The environment must name three folders or programs of the machine; no default stands in for them, and the Makefile,
the benches, the flow script and CI stop with a message naming the variable when one is unset:

- `PDK_ROOT`: the folder that holds the SKY130 kit, sky130A (every bench, the layout);
- `FLOW_HOME`: the stock OpenROAD flow scripts (`make flow` and CI);
- `PYTHON_EXE`: a Python with the klayout module (the layout's PNG: `make layout-png`, `make layout`).

## Tools

- `signoff`, the machine's tested sign-off command, which the project needs and never edits (`signoff help`). Its last
  line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on
  `signoff/pending`.
- ngspice 45 with XSPICE and d_cosim, and its `vlnggen` script; Verilator 5; Icarus Verilog; GNU make.
- Magic 8.3 with the kit's sky130A technology (the layout; signoff runs Magic, Netgen and KLayout for DRC, LVS and
  extraction), and `$PYTHON_EXE`'s klayout module for the layout's PNG.
- OpenROAD, Yosys and the stock OpenROAD flow scripts at `$FLOW_HOME` with their sky130hd platform (the logic's flow).
- The SKY130 kit at `$PDK_ROOT/sky130A` (devices sky130_fd_pr, standard cells sky130_fd_sc_hd).
- Python 3 with the packages of `requirements.txt` (numpy, scipy, matplotlib, control, pytest), installed by
  `make setup` into `build/venv`, which also installs the project's own package (python/ustapll, python/pyproject.toml)
  from the tree in place, asking no registry for it.
