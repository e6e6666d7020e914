# loop bench: the step-response fit over-reads the loop's bandwidth on both sides

What failed: the loop bench's bandwidth figure (benches/loop/loop.py, step 8: the linear loop of
python/ustapll/linloop.py with the model's parameters at the corner, its gain scaled by k to fit the 10-cycle
means of the error after the reference phase step) was meant to say which bandwidth the transistors have. On the
development run of 280 cycles at tt (the command in loop.py's header; schematic, phase_sel extracted) it gave
bw_transistors_mhz 2.408 MHz with k = 1.290 at the bench's own stop (cycle 56) and 2.445 MHz with k = 1.309 over
the whole run, against 1.829 MHz for the same linear loop at k = 1; the same fit to the model's own run over the
same cycles gave k = 1.301 and 1.318. The model bench's tones put the model's small-signal bandwidth within about
3 % of that linear loop (docs/failures/budget-model-two-bandwidths.md), so a k of 1.3 on the model is the fit's
own error, not the model's loop.

Cause (the likely one; no run has separated its parts): the step is large (550 ps after the reset periods, against the PFD table's steeper middle, 12.9 fC/ns within
30 ps of zero and about 10 fC/ns beyond 0.5 ns, and the averaging's lag-edge offsets of up to half a VCO period),
and the fit weighs the first cycles, where the error is largest, most; the settled error and the step are free
parameters, and the filter's slow tail (about 13 % of the step over some 100 cycles) trades against k. The fit is
therefore a figure of the large-signal response, not of the small-signal bandwidth.

Fix: the figure that stands is the ratio of the two fits on the same cycles, bw_fit_k_transistors /
bw_fit_k_model: 0.991 at cycle 56 and 0.993 at cycle 280, that is the transistors' loop gain within 1 % of the
model's, and the model's small-signal bandwidth is its bench's tones figure. The bench's header says so; the
printed bw_transistors_mhz and bw_model_fit_mhz stay as the fit's raw figures. A small-signal fit (a step of a few
tens of ps after the loop has settled) would give the absolute figure; it is not built.
