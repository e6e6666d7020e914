# rtl: a d_cosim deck ran "successfully" without its library

**What failed.** After a failed `make -f mk/rtl.mk cosim` (no build/cosim/ustapll_cosim.so), the
ngspice check deck under build/rtl/ still exited 0 and every measured output read 0.

**Cause.** ngspice 45 reports "Cannot open shared library" and "d_cosim failed to load simulation
binary" but carries on with the instance's outputs at 0; `ngspice -b` returns 0. The library was
missing because Verilator read a header comment line of rtl/ustapll_lock.sv that began with the
word "Verilator" as a pragma (BADVLTPRAGMA, an error), so vlnggen built nothing.

**Fix.** The comment was reworded; the `cosim` target deletes the old library first and fails
when none is built; rtl/cosim/ustapll_cosim.v tells decks to check their log for the load message.
