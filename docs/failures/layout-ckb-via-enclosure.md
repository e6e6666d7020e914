# layout: met2 enclosure of the ckb dummy gates' vias

What failed: the first drawing of phase_sel gave 16 errors in Magic's full DRC, all "Metal2 overlap of
Via1 < 6 in one direction (met2.5 - met2.4)" (6 internal units, 0.03 um), at the four via1 that land the met2
H of ckb on the dummy transistors' gate contacts.

Cause: each met2 leg of the H, 0.26 um wide like the via, stopped at the via's centre, so the via had no met2
beyond it on any side; the rule wants 0.03 um more than the via's own 0.26 on two opposite sides.

Fix: each leg runs 0.16 um past its via's centre, away from the H's bar. Magic's full rules and the kit's
KLayout deck then find nothing.
