# Waveform-file cases for ustapll.wave and ustapll.loopmeas

Small files in the format that ngspice's `wrdata` writes after `set wr_singlescale` and `set wr_vecnames`
(header `time v(a) v(b) i(vmeas)`), the inputs of tests/test_wave.py and tests/test_loopmeas.py.

| file | content | expected |
|---|---|---|
| good.txt | four valid rows | reads |
| empty.txt | nothing | WaveFileEmpty |
| header_only.txt | header, no rows | WaveFileEmpty |
| truncated.txt | last row cut short | WaveFormatError |
| nonnumeric.txt | token `9.0000x000e-01` | WaveFormatError |
| garbled_word.txt | token `ERROR` | WaveFormatError |
| time_backwards.txt | time goes 0, 0.2, 0.1, 0.3 ns | WaveTimeError |
| time_repeated.txt | a time repeated | WaveTimeError |
| nan_value.txt | a `nan` value | WaveValueError |
| no_header.txt | rows with no header line | WaveFormatError |
| no_singlescale.txt | `time` repeated (no `wr_singlescale`) | WaveFormatError |
| missing_column.txt | no `i(vmeas)` column | WaveColumnMissing when it is asked for |
