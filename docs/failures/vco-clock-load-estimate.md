# vco: the clock-load estimate below the extracted load

**What failed.** The ring's output stages (analog/vco_ring.sp) and the vco bench (python/ustapll/curves.py:
CK_LOAD, CK_WIRE, CKB_LOAD, CKB_WIRE, which the jitter budget's kick deck reuses) took ck's load as 50 fF (30 fF of
divider and phase-selector clock pins, measured in those blocks' own benches before phase_sel was drawn, plus
20 fF of wire) and ckb's as clk_buf's input plus 25 fF (10 fF of phase selector plus 15 fF of wire). Once
phase_sel was drawn, its extracted ck wiring alone came to 28.1 fF, nearly the whole 30 fF that stood for the
pins. The ck/ckb load bench (`build/venv/bin/python benches/vco/ck_load.py --corner tt`: each clock pin of the
loop driven by its own ideal 1.0667 GHz source with 60 ps ramps, the charge per edge over vdd, the divider at
ratios 9 and 10, phase_sel's extracted netlist with its devices and C-only wiring, the loads of pll_core on its
outputs; schematic except phase_sel) measured:

| pin | measured | of which wiring | the estimate |
|---|---|---|---|
| ck: mmd (first div23 cell) | 9.6 fF (largest edge 10.1) | | |
| ck: phase_sel, extracted | 66.6 fF (largest edge 68.6) | 28.1 fF | |
| ck: pins and extracted wiring | 76.2 fF | | 30 fF |
| ck: with pll_core's 20 fF wire | 96.2 fF | | 50 fF |
| ckb: phase_sel, extracted | 42.3 fF | 4.6 fF | 10 fF |
| ckb: with pll_core's 15 fF wire | 57.3 fF + clk_buf (3.0 fF) | | 25 fF + clk_buf |

The same bench at the other corners (`--corner ss`, 125 C, 1.71 V; `--corner ff`, -40 C, 1.89 V): ck's pins and
wiring 75.8 / 77.2 fF, ckb's 42.6 / 42.5 fF.

The loop (analog/pll_core.sp) carries these loads: the ring drove about twice what it was designed for. With the
old output stage (6/14 um) ck's 10..90 % rise took 124.8 ps at ss, -40 C, band 15, vctrl 1.2 V (135.2 ps at band
0, vctrl 0.6 V), against the header's design of edges below 80 ps (`build/venv/bin/python benches/vco/ck_edges.py
--corner ss --temp -40 --ring COPY` with COPY the old vco_ring, schematic; analog/vco_ring.sp gives the table).

**Cause.** The loads were set from an estimate made before the phase selector was drawn, and the estimate was
not replaced when the extraction came: the phase selector's ck pin carries six TSPC flops' clocked devices
(about 38 fF of gate with their overlap and Miller charge) plus its own wiring, and its ckb pin a dummy gate load
made equal to the ck gates of phase_sel and the first divider cell (about 38 fF), neither of which the 30 fF and
10 fF figures held.

**Fix.** The vco bench's loads are the measured ones rounded up: CK_LOAD 80 fF (76.2 fF measured) plus CK_WIRE 20
fF, CKB_LOAD 45 fF (42.3 fF) plus CKB_WIRE 15 fF, with clk_buf in the deck; the templates of run_vco.py,
run_band_step.py and run_bypass.py take the same 100 fF on ck and 60 fF on ckb. The ring's output inverters are
doubled to 12/28 um and the middle inverters go from 2.0/4.5 to 3.0/6.8 um: ck's rise at ss, -40 C is 76.5 ps at
band 15 and 94.9 ps at band 0 (whose edge is set by the slow ring before the output stage), its fall 57.0 and 68.1
ps (same bench on the netlist as committed). The band rows do not depend on the load (the output stages are outside
the ring): the vco bench with the new loads and stages (`signoff sim -j 1 signoff/ustapll.toml vco --corner C`)
gives the figures in the analog/vco.sp header, band 15 at 1.2 V being 1.2361 GHz at ss, -40 C (15.8 % over 1.067
GHz) against 1.2357 GHz in the clean-clone CI of commit 4acac2d. The ck/ckb load bench stays in benches/vco/ as the
check of these constants when phase_sel's layout or the divider changes; pll_core's 20 fF / 15 fF inter-block wires
are still estimates until the top level is drawn.