# The project: targets, CI and layout

How to run each part of ustapll, what CI runs, and where everything lives. The README says what the IP is, gives the
verdicts and the results table of one run, the two set-up commands, the environment and the tools.

## Targets

`make help` lists every target. Each bench's time in the README's run (the clean-clone CI of commit c2f9f86) runs from
the first to the last file of its folder build/signoff/ustapll/spec/<bench>/<corner>/ (phase_sel's sign-off: of
build/signoff/phase_sel/; the vco bench's: the longer of its two temperatures' folders; the pump bench's: all of its
runs at the corner); the benches ran side by side at `signoff run -j 24`, every bench but the loop and the flow at
nice 10, and phase_sel's sign-off beside them at nice 10: these are times on a machine that all of them shared (it ran
nothing else but a few short development jobs).

| target | what it runs | time in the CI |
|---|---|---|
| `make loop CORNER=C` | the loop bench: the model's parameters measured at the corner and its cold start at the corner's hardest speed bin (tt 9.3, ss 10 + 2/3, ff 8) for the start codes, the whole transistor loop at that bin from them, the logic co-simulated (d_cosim), then the model from the same start | 35.5 min / 41.2 min / 42.3 min at tt / ss / ff |
| `make blocks CORNER=C` | the vco bench (every band at -40 and 125 C, side by side), the pump bench (90 runs: 30 mismatch samples at three control voltages) and the pairing bench (the four PFD and pump slices started with one slice a reference edge behind or ahead of the other three: 36 runs) | vco 22.6 min / 21.7 min / 22.5 min, pump 4.7 min / 4.3 min / 3.2 min, pairing 23.1 min / 23.1 min / 23.1 min at tt / ss / ff |
| `make model CORNER=C` | the blocks measured at the corner, then the real-number model around the logic in Verilator at the three speed bins and the jitter's bin, 9.3, at the tie of two bands nearest each bin with each of the two bands (mode 2), and at each bin the cold start from eight release phases (the ring's start delayed) | 34.2 min / 31.9 min / 34.1 min at tt / ss / ff |
| `make budget CORNER=C` | the jitter budget, an estimate from `.noise` and impulse sensitivities (at tt it renews docs/plots/phase-noise-tt.png) | 35.7 min / 35.6 min / 36.4 min at tt / ss / ff |
| `signoff sim signoff/ustapll.toml logic` | the logic bench: the RTL around the real-number model, and the reset test in Icarus | 10.6 min |
| `make flow` | the logic through the stock OpenROAD flow (four threads), timed at three of the kit's views, and its power | 8.5 min |
| `make layout CORNER=C` | phase_sel drawn by Magic, its PNG, `signoff run signoff/phase_sel.toml` (DRC, LVS, extraction, the step bench at six corner points, the layout fault), then the loop bench with the extracted block | phase_sel's sign-off 33.1 min (its spec check, the step bench, 1972 s; DRC 107 s) |
| `make layout-cell`, `make layout-png` | only draws phase_sel (build/layout/); draws it and renders docs/plots/layout-phase_sel.png | CI draws phase_sel in its build step and renders no PNG |
| `make sweeps` | the long recorded sweeps (hours; SWEEPS_ARGS passes --jobs, --deadline, --points, --loop-only, --no-loop, --corners, --bins, --signs), written to docs/sweeps.md (the model) and docs/sweeps-loop.md with docs/sweeps-loop-minus.md (the transistor loop, the two runs of this tree): the model over process, supply and temperature, and the transistor loop at tt, ss and ff at N + alpha = 8, 9 + 1/3, 9.3 and 10 + 2/3 with a step of +0.5 and of -0.5 ns after the logic's reset periods, less sign-off's own run at each corner | not in CI |
| `make datasheet RUN="..."` | docs/datasheet.md from the last full sign-off run of both configurations (DATASHEET_BUILD names another build folder) | seconds |
| `make cosim`, `make setup` | the logic's d_cosim library; the Python environment | |

The sign-off's own counts in the same run: ustapll's spec check 2542 s and its faults check 604 s (the three planted
faults side by side: the R1 fault's model bench at three corners, the V2I fault's vco bench at six points, the logic
fault). The CI's CPU time (README, Results), 22516 s, is 28.8 % below the goal of at most 31611 s (failure note "CI's
CPU time above its goal"); it is 7719 s above that of the clean-clone CI of commit 738f8e4 (14797 s), which had no
pairing bench (here 36 ngspice runs a corner, 660 to 692 s of ngspice CPU each) and no release sweep in the model
bench (32 cold runs of the model a corner and as many again in the R1 fault's runs), and whose loop bench's main runs
took 864.8 / 1075.1 / 887.5 s of ngspice time for 54 / 79 / 55 reference cycles at tt / ss / ff, against 1372.6 /
1784.5 / 1754.3 s for 56 / 80 / 73 here (ff runs on until the model's comparison can be made: failure note "Loop bench:
the main run stopped before its comparison could be made"); each cycle took about 1.5 times that run's ngspice time,
which this run does not separate between the shared reset's devices and the machine's load (the benches beside it
took longer too: the vco bench 22.6 min at tt, -40 C, where that run's took 18.2). Its wall time, 3177 s, is above
the specification's aim of 30 minutes for CI by 1377 s; the loop bench at ff (42.3 min) and the spec check (2542 s)
are its longest part.

CI (`bash .ci/run`) installs what it uses, builds the logic's co-simulation library from source and draws phase_sel,
starts `signoff run signoff/phase_sel.toml` in the background at nice 10, then
`signoff run -j 24 signoff/ustapll.toml` (whose benches include the flow and the jitter budget; every bench but the
loop and the flow at nice 10, so that the loop bench's three long runs keep their cores) beside `make test` (a failed
test ends CI at once, and both sign-offs with it), prints both sign-offs' logs, `signoff/pending` and its wall and CPU
time, and fails unless both sign-offs end SIGNOFF PASS or SIGNOFF OPEN.


## Layout of the project

| path | what |
|---|---|
| analog/ | one SPICE subcircuit a block; the levels mmd, vco and pll_core instantiate the leaves |
| layout/ | the drawn block: phase_sel.tcl (Magic) and render.py (its PNG) |
| rtl/ | the logic, one SystemVerilog module a file (ustapll_cg.sv the kit's clock gate of the sequencer and the register block); rtl/cosim/ the d_cosim wrapper |
| model/ | the real-number model, one SystemVerilog module a block (NAME_rnm), pll_rnm around the logic, tb_rnm's scenarios |
| benches/ | ngspice benches, their drivers and their decks: loop/ (the loop bench), vco/, pump/, div/, bias/, model/ (the model bench and the decks of the model's parameter measurement), logic/ (the logic bench), phase_sel/ (the drawn block's step deck), budget/ (the jitter budget), sweeps/ (the long sweeps and their record) |
| python/ustapll/ | the package that the benches share (`from ustapll import ...`, installed by `make setup`): the bench environment and its error (benchenv), the corner headers of block benches run by hand (corner_header), ngspice in pipe mode (ngpipe), the one wrdata reader (wave), measurements (loopmeas: edges, phase error, lock, spur, power, step response, settling, the gain fit; blockmeas; bypassmeas), the VCO's points (curves), the model's parameter measurement (measure), the one linear loop of every bench (linloop: open and closed loop, bandwidth, peaking, phase margin, step response), the loop filter's sizing (loop_filter) and the phase-step estimate (phase_step), the loop's start rules (startpoint), the model's runner (rnm), its figures (modelfig) and its parameter file (paramfile), the flow's report reader (flowreport), the noise budget's combination (noisebudget) and the resistors' noise (resnoise) |
| flow/ | the logic's OpenROAD flow: run.sh, config.mk, constraint.sdc, io.tcl (the untreed pins and sel's outputs on the top edge), cts_pre.tcl (the untreed pins), dp_pre.tcl (their loads moved under them before detailed placement), corners.tcl (each corner's timing), power.tcl, activity/ (the routed netlist's locked activity) |
| tests/ | tests of the measurements, the logic's known answers, its reset test and its comparison bench (tests/rtl/), and the Makefile's guards; benchload.py loads a bench script for its tests; tests/faults/ the planted faults |
| signoff/ | the locked limits (copies of the shared lock), the configurations ustapll.toml (with its fragments in signoff/parts/) and phase_sel.toml, and the pending list |
| docs/failures/ | one short note for each design failure met: what failed, its cause, the fix |
| docs/plots/ | the few committed plots, each naming its run in the picture and in docs/plots/README.md |
| docs/ | datasheet.py and the datasheet it writes (datasheet.md), the figures of every bench of the README's run (results-by-bench.md), this page (project.md), the sweeps' records (sweeps.md, sweeps-loop.md, sweeps-loop-minus.md) |
