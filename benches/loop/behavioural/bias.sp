* Behavioural view of bias (development only): no currents.
.subckt bias vdd vss en cptrim0 cptrim1 cptrim2 cptrim3 ib_v2i ib_cp0 ib_cp1 ib_cp2 ib_cp3
r0 ib_v2i vss 1meg
r1 ib_cp0 vss 1meg
r2 ib_cp1 vss 1meg
r3 ib_cp2 vss 1meg
r4 ib_cp3 vss 1meg
.ends bias
