# Loop: the behavioural loop had not settled after 60 reference cycles

**What failed.** The loop on behavioural blocks (and each of the first swaps to transistors) started 1.54 ns late
with the VCO at 942 MHz. After 60 cycles the mean phase error was still -0.8 ns and the VCO at 929.0 MHz, creeping
by about 1 MHz in 400 ns: locked = 0.

**Cause.** The filter's zero sits at 0.158 MHz (phase margin 60 degrees, peaking 1.0 dB, for 2 MHz bandwidth),
so the part of the response that the integrating capacitor carries decays with about 1 us. The bench chose the
start error's sign against the frequency error (channels late for a fast VCO), which makes the loop first drive
vctrl the wrong way and leaves the most charge for that slow part. The linear loop
(`build/venv/bin/python -m ustapll.phase_step --kvco-mhz-per-v 284.3 --icp-ua 40.33 --n 9.3 --df-mhz 0.9 --step-ns S`) meets the
lock criterion 1093 ns after the release for S = +1.6 and 489 ns for S = -1.3.

**Fix.** The bench starts the VCO nearer 930 MHz (it picks the band and the preset tap together), starts with the
sign that settles fastest when the PFDs' pairing allows it, and takes its settling count from the linear loop
(55 cycles after the release, then 20 held). The filter was not changed: its zero is what holds the peaking.
