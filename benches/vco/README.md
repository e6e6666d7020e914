# vco bench

`python3 benches/vco/run_vco.py CORNER [--temp T] [--header FILE]` simulates bias + vco + clk_buf
(analog/bias.sp, vco_v2i.sp, vco_ring.sp, vco.sp, clk_buf.sp) at one corner, in build/vco/:

- bias en = 1, cptrim = 8, default kvco code 2; every code pin driven by sky130_fd_sc_hd__buf_2
  from a DC source through 1 kOhm; the pump slices' ib pins loaded by diode-connected PMOS on
  their own supply;
- Vctrl from a source through 5 kOhm (the filter's R3 estimate) with a 2 pF bypass;
- ck loaded by 40 fF, ckb by clk_buf plus 25 fF, clk_buf by 100 fF;
- trap integration, max step 1/(130 f_guess), i.e. T/50 up to 2.6 times the band's guessed lowest frequency (2.3 GHz at band 15);
- one deck per band with Vctrl = 0.6, 0.9, 1.2 V; frequency counted over 20 ck cycles after 8
  start-up cycles (a band too slow for the window is counted again in a 3x longer one);
- then Vctrl = v930 - 50 mV, v930, v930 + 50 mV on the band that puts 930 MHz nearest 0.9 V:
  Kvco, supply currents of bias+vco (vdd) and of clk_buf (its own supply), ck/ckb/clk_out edges.

It prints `name = number` lines (GHz, MHz/V, percent, uA, mW, ps) and exits non-zero when a
measurement is missing or garbled or when no band reaches 930 MHz between 0.6 and 1.2 V. Kvco is
the least-squares slope of f against Vctrl over the three points; the parsing and the figures are
functions in python/ustapll/blockmeas.py, tested by `make test` (tests/test_block_benches.py).
`--bias` runs the bias DC bench instead (bias_dc.tpl: slice current at cptrim 0, 8, 15,
linearity, compliance 0.6..1.3 V, power-down). The corner header is FILE, else
$SIGNOFF_HEADER, else /tmp/ustapll_headers/CORNER.spice; `--temp` writes a copy with .temp changed.
One band (three Vctrl points) takes about 40 s of one core; a whole corner about 10.5 min.
