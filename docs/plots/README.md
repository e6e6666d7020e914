# Plots

Every plot names its run in the picture, under its axes (python/ustapll/runlabel.py): what made it (the bench under
signoff, or the make target), the corner, whether it is model, schematic or extracted (phase_sel is drawn, and every
bench that holds it simulates its extracted netlist) and the commit of the tree that made it (`git rev-parse --short
HEAD`, with "+ local changes" when a tracked file was changed, "commit unknown" outside a git tree).

The committed copies of lock-transient-tt.png, lock-transient-ss.png, lock-transient-ff.png, tuning-tt-m40c.png,
tuning-tt-125c.png and phase-noise-tt.png are from the README's run, the clean-clone CI of commit c2f9f86 (their labels
say commit c2f9f86), copied from its build folder build/signoff/ustapll/spec/: loop/tt/, loop/ss/ and
loop/ff/lock-transient.png, vco/tt_temp_-40/ and vco/tt_temp_125/tuning.png, budget/tt/phase-noise.png. The loop
bench runs each corner at its own speed bin from the codes that the model's cold start calibrates there (tt at
N + alpha = 9.3, band 7, kvco 2, cptrim 5; ss at 10 + 2/3, band 12, kvco 2, cptrim 13; ff at 8, band 3, kvco 2,
cptrim 1), and each lock transient's title names its bin and start codes; hence one plot a corner. The layout picture
is not from that run (CI draws the layout but renders no PNG).

| file | what | made by |
|---|---|---|
| lock-transient-tt.png | the loop at tt (N + alpha = 9.3), every block as transistors (schematic, phase_sel from its extracted layout; the plot's title says "transistors (schematic, phase_sel extracted)"): vctrl, and the phase error (mean channel edge minus reference edge) of each reference cycle from the first reference edge, with the 10-cycle means of the transistors (wide, light) and of the real-number model from the same start (narrow, dashed, on top); the title names the speed bin and the start codes | the loop bench (benches/loop/plot_lock.py) at corner tt, `signoff sim signoff/ustapll.toml loop --corner tt`; `make loop CORNER=tt` runs it and copies the file here (from spec/loop/tt/lock-transient.png) |
| lock-transient-ss.png, lock-transient-ff.png | the same at ss (N + alpha = 10 + 2/3) and at ff (8) | the loop bench at corner ss and ff (`signoff sim signoff/ustapll.toml loop --corner ss`, likewise ff); copied with cp from spec/loop/ss/ and spec/loop/ff/lock-transient.png (`make loop` copies tt's only) |
| tuning-tt-m40c.png, tuning-tt-125c.png | the VCO's tuning curves: every band at vctrl 0.6, 0.75, 0.9, 1.05 and 1.2 V (the rows read 0.6, 0.9 and 1.2 V; 0.75 and 1.05 V are the plot's own), each band in its own colour with its number at the line's end, gain code 2, tt at -40 and 125 C (schematic) | the vco bench (benches/vco/vco_bench.py), `signoff sim signoff/ustapll.toml vco --corner tt`; `make blocks CORNER=tt` runs it and copies both files here (from spec/vco/tt_temp_-40/ and tt_temp_125/tuning.png) |
| phase-noise-tt.png | the jitter budget's phase noise by source at tt, N + alpha = 9.3, an estimate from .noise and impulse sensitivities (schematic, phase_sel extracted in the PFD deck); not a simulation of a noisy loop. The sampled sources (quant and mismatch from the model's equations, refbuf) are drawn as their power in bins of a twentieth of a decade over each bin's width, over the band where the budget counts them (10 kHz to 50 MHz, labelled); a line of the periodic sequence at alpha = 0.3 shows as its bin's power; the total is the sum of the curves drawn | the budget bench (benches/budget/budget.py) at corner tt, `signoff sim signoff/ustapll.toml budget --corner tt`; `make budget CORNER=tt` copies it here (from spec/budget/tt/phase-noise.png) |
| layout-phase_sel.png | the drawn phase_sel, every layer from nwell to met3; in the picture: the title with the commit of the tree that drew and rendered it, a scale bar in um, the cell's width x height and area from the GDS's bounding box (44.40 um x 32.84 um = 1458.1 um^2) and the run label | layout/render.py from build/layout/phase_sel.gds; `make layout-cell` (drawn anew), then `make layout-png`; not from that run (CI draws the layout but does not render it): the committed copy is of commit a47b93e, whose layout/ (phase_sel.tcl and render.py) is that of commit c2f9f86 |
