# loop filter: sized without the load that the idle pump slices put on cp

What failed: the loop filter of commit 3e2ceda (analog/lpf.sp) was sized by python/ustapll/loop_filter.py with
`--cp-load-ff 0`, its header stating that no measured figure of the idle pump slices' capacitance on cp
existed. The model bench measures it at every corner (benches/model/lpf_ac.sp, copy c, through
python/ustapll/measure.py): in the clean-clone CI of commit 4acac2d (tt, schematic) C2 read 2.352 pF against the
1.857 pF drawn, the four slices alone 0.453 pF, the cp wire (20 fF) and the released preset switches (16 to 17 fF)
the rest; C3 read 1.893 pF against 1.857 pF, the V2I's gate and 20 fF of vctrl wire. The loop that cp saw had a
second capacitance about a quarter above the design's, so the crossover, phase margin and peaking that the header
stated were not the loop's.

Cause: the sizing took the drawn C2 as the whole capacitance on cp, although the measurement that says otherwise
was already in the model bench's records.

Fix: the filter sized again with the measured loads (`build/venv/bin/python -m ustapll.loop_filter --kvco-mhz-per-v 245.7
--icp-ua 40.33 --n 9.3 --bw-mhz 2 --pm-deg 64 --p3 8 --c3-ratio 1 --cp-load-ff 495 --cload-ff 36`, design
arithmetic): R1 7.877 kOhm, C1 142.2 pF, C2 1.855 pF on cp of which 1.360 pF is drawn, R3 8.400 kOhm, C3 1.855 pF;
the same 64.0 deg and 2.00 MHz at the design point. The model bench's measured C2 at each corner is the check
that cp now carries the design's C2.
