# Benches shared their ngspice runs through a store

What failed: a store of ngspice runs (a module of python/ustapll/ keeping finished runs in a folder under build/, from commit
321a5f9 to a0cc70e) served one bench's runs to another and to later runs: a deck whose key (the deck, its includes, the
cells it instantiates, the kit's files by path, size and time) matched one run before was not simulated, and its
outputs were copied back. The model bench, the loop bench's model and the jitter budget shared their PFD, delay,
filter and tap decks at a corner, and the faults check's patched copies of the project got the unpatched copy's
outputs for every deck whose key did not change. That breaks the project's rule that benches share no results
and write no cache: a key never holds everything a simulator reads (nested kit includes, `.control` files,
d_cosim libraries), and a fault's copy must simulate its own design.

Cause: CPU time. Without the store every bench and every fault rerun simulates all its decks again: the R1 fault
reruns the whole model bench at three corners, the budget and the loop bench's model repeat the model bench's
block decks.

Fix: the store, its callers and tests are removed (and run_div.py's opt-in reuse of its earlier outputs, and the sweeps' make rule that read
an earlier model run's netlist: the sweeps driver now makes its own). The CPU time is taken back inside each bench:
the VCO decks' static code pins held at their levels without kit buffers (a third of their ngspice time, the
frequencies within 3 ppm), only the written vectors saved in the VCO, PFD, delay and step decks, KLU in the PFD and
step decks, one VCO scout a bench run, the PFD in one deck where its decks run one after another, and the loop
bench's model taking its own taps deck's pump values; each bench's header gives its measured CPU time.
