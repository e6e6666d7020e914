# Plots

| file | what | made by |
|---|---|---|
| lock-transient-tt.png | the loop at tt, every block as transistors (schematic): vctrl, and the phase error (mean channel edge minus reference edge) of each reference cycle from the first reference edge, with the 10-cycle means of the transistors and of the real-number model from the same start | the loop bench (benches/loop/plot_lock.py) at corner tt; `make loop CORNER=tt` runs it and copies the file here (the committed copy is from the signoff run of `.ci/run` at tt, commit 3b0eeac) |
| tuning-tt-m40c.png, tuning-tt-125c.png | the VCO's tuning curves: every band at vctrl 0.6, 0.9 and 1.2 V, gain code 2, tt at -40 and 125 C (schematic) | the vco bench (benches/vco/vco_bench.py), `signoff sim signoff/ustapll.toml vco --corner tt`; `make blocks CORNER=tt` runs it and copies both files here |
