# Loop: the VCO ran away to 962 MHz after the release

**What failed.** The first run of the loop bench with every block as transistors (tt) started 1.08 ns early (mean
channel edge before the reference edge), with the VCO at 931 MHz. Instead of lowering vctrl, the loop raised it:
the VCO went to 962 MHz within 90 ns, the channels slipped a whole reference period, and the bench's measurement
stopped at a reference edge with two channel edges near it.

**Cause.** A tri-state PFD pairs edges by their order, not by their distance. Before the release the phase error
was near half a period (-4.4 ns), where the fractional pattern moves the channel edges across the half-period
point; in that state a PFD slice paired each reference edge with the channel edge that followed it, almost a
period later. The bench's reference step then moved the nearest-edge error to -1.6 ns, but the slices kept their
pairing: each reported +8.4 ns (UP high for 8.4 ns of every 10), and the loop acted on that. Saved PFD outputs
(a 130 ns copy of the loop deck) showed it: UP rising 0.2 ns after each reference edge and falling at the next
channel edge.

**Fix.** The bench measures the error that the PFDs report (UP width minus DN width, averaged over the four
slices: ustapll.loopmeas.pfd_error) in the probe run, and chooses the reference step to move that error, keeping
its sign unless it is within 3 ns of zero (benches/loop/loop.py, start_target). The main run checks the start
error from both the PFDs and the channels. The circuits were not changed: the PFD behaves as a tri-state PFD
should.
