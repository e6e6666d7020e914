# pump: dump-node follower could not carry a full slice current

**What failed.** In the first cut of `analog/cp_slice.sp` the dump node collapsed to 76 mV with UP
steered to out (DC operating point, tt, out = 0.9 V, schematic): the follower's 5 uA tail could
not source the 10 uA that the DN sink keeps drawing from the dump node while UP is on out.

**Cause.** A five-transistor follower can source or sink at most its tail current; both sources
dump into one node, so while one of them is on out the follower must supply the other's full
current.

**Fix.** The tail is a self-cascoded copy of the NMOS reference at 1.5 times the slice current
(15 uA), and a 230 fF MIM capacitor holds the dump node during short pulses. With UP on out the
dump node now sits 90 mV below out (DC); in the PFD bench it stays within 3 mV of out at lock and
within 20 mV at +-500 ps offsets (`build/venv/bin/python benches/pump/run_pump.py pfd --corner tt`, schematic).
