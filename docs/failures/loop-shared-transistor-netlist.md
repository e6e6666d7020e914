# Loop bench: parallel development runs shared one edited netlist

**What failed.** Seven development runs of the loop bench, each with a different set of behavioural blocks
(USTAPLL_BEHAVIOURAL), were started at once from one copy of the cells netlist. Each wrote the netlist less its
behavioural blocks to the same file beside that copy, so a run could read a file that another run had just
written for a different set of blocks.

**Cause.** benches/loop/loop.py wrote `cells-transistor-part.spice` next to `$SIGNOFF_NETLIST` instead of into its
own run folder.

**Fix.** The file is written into the run's folder (`$SIGNOFF_DIR`). The seven runs were repeated after the fix;
their results are in benches/loop/behavioural/README.md.
