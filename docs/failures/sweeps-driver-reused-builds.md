# Sweeps driver: a later run reused the held runs' model builds of an earlier one

**What failed.** The sweeps driver (benches/sweeps/run.py) builds the model once for each set of held codes
(manual_exe, into build/sweeps/rnm_manual/, one folder a band, gain code and trim) and took a build whose executable
was already there. The folder outlived the driver's run, so a second `make sweeps` ran its held runs on the first
run's executables, built from the RTL and model sources of that time, wherever the two runs' calibration gave the
same codes. Its loop run's folder (build/sweeps/loop_tt_m1p25ns/) was likewise written over, not emptied, so files of
an earlier loop run could stand beside the new one's.

**Cause.** The build was shared inside one driver run (the held runs at -40 and 125 C of a point share their codes),
and nothing told an earlier run's build from one of this run.

**Fix.** The driver empties the folders that its runs write (runs/, loop/, headers/, rnm/, rnm_manual/) and the
results file at its start (clear_outputs), and each loop run's folder again before the run; an input given by an
option (--netlist) inside those folders stops the driver rather than being deleted. The builds are still shared
inside one run. The end-to-end test of the driver (tests/test_sweeps.py) leaves a stale file in a loop run's folder
and one in the folder of a run that it does not make, and checks that both are gone.
