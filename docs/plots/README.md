# Plots

| file | what | made by |
|---|---|---|
| lock-transient-tt.png | the loop at tt, every block as transistors (schematic, phase_sel from its extracted layout; the plot's title says schematic): vctrl, and the phase error (mean channel edge minus reference edge) of each reference cycle from the first reference edge, with the 10-cycle means of the transistors and of the real-number model from the same start | the loop bench (benches/loop/plot_lock.py) at corner tt; `make loop CORNER=tt` runs it and copies the file here (the committed copy is from the signoff run of the clean-clone CI of commit 4acac2d at tt, before the loop filter was sized with its measured loads (commit 8bfb70f)) |
| tuning-tt-m40c.png, tuning-tt-125c.png | the VCO's tuning curves: every band at vctrl 0.6, 0.9 and 1.2 V, gain code 2, tt at -40 and 125 C (schematic) | the vco bench (benches/vco/vco_bench.py), `signoff sim signoff/ustapll.toml vco --corner tt`; `make blocks CORNER=tt` runs it and copies both files here (the committed copies are from the signoff run of the clean-clone CI of commit 4acac2d) |
| phase-noise-tt.png | the jitter budget's phase noise by source at tt, N + alpha = 9.3, an estimate (schematic) | the budget bench (benches/budget/budget.py) at corner tt; `make budget CORNER=tt` copies it here (the committed copy is from the signoff run of the clean-clone CI of commit 4acac2d, before the loop filter was sized with its measured loads (commit 8bfb70f)) |
| layout-phase_sel.png | the drawn phase_sel, every layer | layout/render.py from build/layout/phase_sel.gds; `make layout-png` |
