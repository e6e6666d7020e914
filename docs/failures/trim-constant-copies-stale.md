# trim: the constant's copies and the R1 fault's hunk left behind a filter change

What failed: after the filter and TrimNum were resized for the rebuilt oscillator (TrimNum 340 -> 323, R1 drawn
42.96 -> 47.53 um), a clean-clone CI of commit c76f9af was started while the planted fault
tests/faults/circuit_lpf_r1_width.patch still held its hunk for the earlier analog/lpf.sp (`git apply --check`:
"patch failed: analog/lpf.sp:51"), so sign-off's faults check could not have applied it; that CI was stopped after
25 minutes, before its sign-off ended. The same review found three copies of the trim's design constants that the
resize had not followed: benches/logic/tb_logic.sv and tests/rtl/tb_ustapll_logic.sv computed the expected trim
code with TrimNum 340 (both passed, the first only because it allows one code), and python/ustapll/measure.py's
design gain for its `--linear` figures was still 172.4 MHz/V, its test pinning the earlier filter.

Why: the sequencer's TrimNum, the filter's values and the fault's hunk live in four files besides their own, and
the resize changed the sources (rtl/ustapll_seq.sv, analog/lpf.sp) and the patch's text in one branch, while the
regenerated hunk was committed after the merge that the CI was started from.

Fix: the hunk regenerated for the present lpf.sp (it applies; caught at ff on a patched copy, development run),
the three copies set to TrimNum 323 and 163.7 MHz/V with the test's filter from lpf.sp's header (commits f8b4aad,
806580f; make test-logic, make test and the logic bench met on them), and every patch checked with `git apply
--check` before the CI of commit dbc3804. Not done: the benches' and tests' copies still restate TrimNum rather
than read it from the RTL's parameter; a change of TrimNum must still `git grep` them.
