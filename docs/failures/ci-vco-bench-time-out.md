# CI: the vco bench past its time-out

**What failed.** Two clean-clone CI runs ended with an error on band_low, band_high and band_overlap: the vco bench
at ff, -40 C (commit 3364760, 10-minute time-out) and at tt, -40 C (commit b1a8ad4, 20 minutes with patience 2)
had not finished. Every other row was as the runs before (the loop locked at tt, ss and ff with phase_sel
extracted; phase_sel's own sign-off passed).

**Cause.** The vco bench takes 5 to 8 minutes of one core. In the first run development simulations shared the
machine with CI; in the second, phase_sel's sign-off (six step runs of about 10 minutes each) ran beside the whole
IP's, so the vco bench's six runs shared 8 cores with some twenty other simulations (load 14 to 20) and got about
15 % of a core each at times. Beside the vco bench in that run ran the project's own CI: the whole IP's other
benches and phase_sel's six step runs, the two sign-off runs started side by side.

**Fix.** The two sign-off runs go one after the other again, every time-out is tripled (patience 3), and nothing
else runs during CI. Not yet confirmed by a clean-clone run.
