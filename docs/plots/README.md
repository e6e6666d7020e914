# Plots

| file | what | made by |
|---|---|---|
| lock-transient-tt.png | the loop at tt, every block as transistors (schematic): vctrl, and the phase error (mean channel edge minus reference edge) of each reference cycle, from the preset's release to the end of the hold | the loop bench (benches/loop/plot_lock.py) in `signoff run signoff/ustapll.toml`, corner tt, as `.ci/run` runs it; `make loop CORNER=tt` runs the same bench and copies the same file here |
