# A VCO point halted and resumed by time gave other figures

What failed: the first form of the VCO points' early stop (python/ustapll/curves.py, a scratch version run on two
points of a model bench deck of the clean-clone CI of commit e8b5982, band 4 at vctrl 0.3 and 0.6 V, tt) halted
each point's transient with `stop when time > T` in ngspice's pipe mode, read the waveform so far, and resumed
by half a nanosecond until the edges that the measurement reads were there. Its frequencies came out 15.6 and
19.4 ppm away from the same deck's batch run (735.462 against 735.474 MHz), the duty cycles 0.008 percentage points away.

Why: ngspice makes the stop time of `stop when time > T` a breakpoint of the transient: the time step is cut to
land on it, and every later step differs (the first differing row of the waveform was the one at T). A halt by
count (`stop after N`, N accepted time points) sets no breakpoint (the rows up to the halt were those of the
batch run, bit for bit), but a `resume` after it still moved the next time point by about 1e-16 s, and every
point after that (0.02 ppm in frequency on the same point).

Fix: each point's run halts once, by count (`stop after N`, N predicted from the deck's points before it with a
margin: curves.stop_rows), and is never resumed. When the halted waveform holds what the measurement reads
(curves.needed_rows: the edges are found causally, so a prefix that holds them gives the whole run's figures to
the last digit), the point is done; when it does not, the point is run again from its start to its full stop
time with no halt, which is the batch run itself. On the same two points, and on ten points of bands 3 and 4 at
five control voltages (tt, the loop bench's header and cells), every frequency and duty cycle then equalled the
batch run's in every digit.
