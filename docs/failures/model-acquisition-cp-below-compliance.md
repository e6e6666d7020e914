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

Met again at ss on the model's nine-point VCO curves (python/ustapll/measure.py VCTRL_POINTS, the fix of
docs/failures/budget-model-two-bandwidths.md; `signoff sim signoff/ustapll.toml model --corner ss`, commit
94e4953, schematic): the bracket assertion fired 1560 times over the runs ("out at 0.5898 V" at N + alpha =
9 + 1/3, "out at 0.5994 V" at 8; band 9 / 7, cptrim 15 / 12), the row model_assertions missed; calibration and lock
still held at every bin. When the firings came is not recorded (cp itself is not); each printed the same cp,
so cp was held, not moving, while the pump pulsed, and vctrl's record shows one dip at the release (cycle 2150 of
the cold run at 9 + 1/3: from the middle tap's 0.83 V to 0.521 V for one recorded cycle, then up to the lock at
0.889 V). On the five-point curves the model bench fired
none at ss (the clean-clone CI of commit 4acac2d, the datasheet's run).

Fix: the first of the two above: the pump slices are measured at cp 0.3 / 0.6 / 0.9 / 1.2 V (benches/model/
pump_dc.sp, measure.py PUMP_VOUT), so the model's pump current is measured, not extrapolated, down to 0.3 V; the
PFD tables stay at 0.6 / 0.9 / 1.2 V (PFD_CP_V). The acquisition's depth itself is left as it is (a start from the
preset tap nearest the found band's control voltage remains the way to shorten it).
