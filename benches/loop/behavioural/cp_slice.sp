* Behavioural view of cp_slice (development only): 10 uA steered by up and dn.
.subckt cp_slice vdd vss ib up upb dn dnb out
bi out vss I = 10u * (v(dn) - v(up)) / 1.8
.ends cp_slice
