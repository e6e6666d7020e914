# loop: the VCO ran 2.6 MHz slow at the start, and the phase error took 1 us to settle

**What failed.** With the filter started at the control voltage that gives 930 MHz on the start band's scanned
curve (0.9019 V at band 5, tt, schematic) and a +1.12 ns reference phase error, the loop had not locked after 69
reference cycles (development run of benches/loop/loop.py at tt): the phase error, averaged over 10 cycles, fell
from 570 ps to 190 ps and was still falling; vctrl ended 10 mV above its start, with the VCO at 930.27 MHz. The
linear loop (python/ustapll/phase_step.py) gives the same slow tail for a start 2.6 MHz below 930 MHz.

**Cause.** Two things made the VCO slower at the start than the scan said.
1. The start itself: d_cosim gives no output before its first input event, so the logic's outputs, and through
   their kit buffers the core's codes and en, were 0 for the first 100 to 300 ps. The bias saw en low and the V2I
   band 0, and the VCO's period settled over about 15 ns (first cycle 904 MHz).
2. In the running loop (vctrl held at 0.9018 V by a source, the reference and the PFDs and pumps at work) the VCO
   settles at 927.5 MHz; with the reference held (PFDs idle) it runs 930.45 MHz, and the scan (curves.py, the
   divider's and phase selector's clock load as capacitors) gave 930.0 MHz. The pumps' and PFDs' switching slows
   the VCO by about 0.3 %; the path (through the shared bias lines or the supply of the ring's V2I) was not traced.

**Fix.** The bench (python/ustapll/startpoint.py, loop.py) holds the bridges' outputs and the core's code pins at
the start codes by .ic, brings the reset edge at 0.1 ps with a 1 ps d_cosim delay and 5 ps bridge edges (the
codes dip for a few ps only), starts the ring's rail at its running value, and measures the VCO in a short start
run of the running loop with vctrl held (run A), moving the start's control voltage along the band's slope to
930 MHz. Left open: the 0.3 % shift itself, which a block bench of the pump and the VCO on one bias would show.
