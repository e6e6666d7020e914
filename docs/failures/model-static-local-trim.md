# model: the pump slices ran at trim code 0 whatever the logic set

**What failed.** The first model bench run (model/*.sv with the typed-in tt test parameter file,
`benches/model/model.py` figures at the three speed bins) gave closed-loop bandwidths of 1.34 / 0.87 /
0.68 MHz, and the linear loop of the same parameters agreed with them. The run's end figures showed one
slice's UP current 5.03 uA at cptrim 10, the current of code 0.

**Cause.** In bias_rnm the code was read by a declaration with an initialiser inside the `always` block
(`int c = int'(cptrim);`). Such a variable is static: its initialiser runs once, at time 0, when cptrim
was still 0, and every later change of the trim read that stale 0.

**Fix.** Declare, then assign (`int c; c = int'(cptrim);`). The bandwidths became 1.84 / 2.25 / 2.10 MHz
(model, typed-in tt test parameters), within 0.5 % of the linear loop.
