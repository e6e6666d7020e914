# Inputs of the loop bench's tests

Waveform files in ngspice's wrdata format (wr_singlescale, wr_vecnames), written by make_cases.py in this folder
(the format holds no comment line, so the generator and this page say what they are). Read by
tests/test_loop_bench.py.

| file | content | expected |
|---|---|---|
| pfd_four_slices.txt | the four PFD slices' up and dn around a reference edge at 20 ns: UP 20.2..21.4 ns in each; DN 21.2..21.4 ns in slices 0..2 and 20.8..21.4 ns in slice 3 | PFD error +0.9 ns (1.0, 1.0, 1.0 and 0.6 ns) |
| pfd_no_dn3.txt | the same without the dn3 column | fails: column missing |
| pfd_garbled.txt | the same with `1.8O000000e+00` (a letter O) in row 5 | fails: not a number |

Cuts of a sequencer's parameter list, read by tests/test_startpoint.py (startpoint.read_trim_num):

| file | content | expected |
|---|---|---|
| seq_trimnum_good.sv | TrimNum = 512 on its parameter line, 729 in a comment above | 512 |
| seq_trimnum_missing.sv | no TrimNum parameter | fails |
| seq_trimnum_garbled.sv | TrimNum = 6x0 | fails: not a decimal integer |
| seq_trimnum_twice.sv | two TrimNum lines (630, 729) | fails: one expected |
