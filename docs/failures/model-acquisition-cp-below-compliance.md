# model: cp below the pump's measured compliance during acquisition at tt, 125 C

What failed: in the sweeps (the model around the logic, parameters measured at tt, 1.8 V, 125 C from the
schematic; cold scenario at N + alpha = 9 + 1/3), the pump slice's bracket assertion fired 41 times: "out at
0.576 .. 0.597 V outside the measured compliance 0.60..1.20 V". The loop still calibrated (band 6, cptrim 13) and
locked (vctrl 0.985 V). The other two bins at that point and the three bins at tt, 27 C fired none.

Cause (read from the run's record; cp itself is not recorded): after the release at the end of calibration the
loop acquires from the middle preset tap, and vctrl dipped to 0.628 V between the release and lock (0.712 V at
N + alpha = 8). While DN pulses, cp sits below vctrl by about the pump current times R1 (40 uA x 6.8 kohm, 0.27 V
at 125 C), so cp crossed under 0.6 V, the lowest out voltage at which the pump is measured (benches/model/
measure.py PUMP_VOUT). The model's pump current there is extrapolated, so the acquisition transient is outside
what the parameters describe.

Fix: none yet. Either measure the pump slices down to the lowest cp that acquisition reaches (e.g. 0.45 V) so the
bracket covers it, or start the acquisition nearer its end point (the preset tap nearest the found band's
control voltage).
