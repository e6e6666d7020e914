# phase_sel: a channel's edge moved by the other channels' sel

**What failed.** After the lead path was sped up (docs/failures/phase_sel-lead-late.md), the step bench
(`signoff run signoff/phase_sel.toml`, extracted layout, 1.25 GHz) still gave a lag step error of 3.1 to 6.4 ps
over the corners and temperature ends: 6.43 ps at ss, -40 C, 5.49 ps at ss, 125 C and 5.15 ps at tt, -40 C against
the 5 ps limit.

**Cause.** Per-edge delays from ck (one transient each of ratios 9 and 10 at tt, -40 C, the deck's stimulus with
the waveforms written out) showed each channel's ck -> ch delay growing by 1.1 ps for every other channel whose
input was low at that edge, and by 0.5 ps for every other channel firing with it, against one whose input stayed
high: 142.9 ps for a lag-selected edge among three channels that had fired, 147.8 ps for a lead-selected edge
among three channels waiting for lag. A channel whose input is low discharges its precharged stage-2 node (a
1.26 um clocked nMOS) and dips its stage-3 node; one that fires discharges only its stage-3 node (0.64 um), and
one whose input stays high discharges nothing. These draw different charges from ck during its rising edge, and
through the clock's source impedance they move ck's waveform at the pin. Driven by an ideal source, the same
netlist kept every channel within 0.4 ps.

**Fix.** The channels' stage-3 stack widened from 0.64 to 1.26 um, as wide as stage 2, so that a firing channel
and a waiting one draw nearly the same charge (0.7 ps a waiting channel) and ck -> ch fell from 145 to 108 ps:
3.3 ps at tt, -40 C and 4.5 ps at ss, -40 C in the same transients. The bench's clock source was an inv_12,
whose 12 um of high-threshold pMOS is weaker than the VCO's output stage (14 um of standard-threshold pMOS when this was found; 28 um since it was sized for the extracted clock loads, analog/vco_ring.sp) that
drives ck in the loop; it is now an inv_16, the kit inverter nearest the VCO's stage and still the weaker: 3.4 ps
at ss, -40 C.
