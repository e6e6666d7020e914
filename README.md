# ustapll

ustapll is a fractional-N clock synthesizer, delivered as hard IP for the DRAM interface of a SKY130 1.8 V system
chip: from a 100 MHz reference it makes the 0.800 to 1.067 GHz clock of a DDR3-class PHY. It reduces the modulator's
quantization noise by space-time averaging with four channels ("A Fractional-N PLL With Space–Time Averaging for
Quantization Noise Reduction", Sections III and IV): a MASH 1-1-1 modulator quantizes N + α in steps of 1/4, one
multi-modulus divider makes the lead edge and one VCO-clocked flop the lag edge a VCO cycle later, a
data-weighted-averaging generator picks which channels take the lag edge, and a vector tri-state PFD and a vector
current-steering pump (a quarter of the current a slice) average the four channel edges in the charge domain. The
oscillator is a three-stage cross-coupled ring, current-starved through a V2I, with 16 coarse bands and a gain code.

## Block diagram

```
            +------------------------------ logic (rtl/, SystemVerilog, co-simulated through d_cosim) ------------------+
            | MASH 1-1-1 (step 1 or 1/4) -> integer part + k/4 -> DWA + XOR flags | start-up sequencer | lock | registers   |
            +--ratio[3:0]----------sel[3:0]----------band[3:0] kvco[1:0]------cptrim[3:0]---preset[2:0]--en---------------+
                  |                  |                       |                       |             |           ^ clk_ref, clk_div
 ref --+          v                  v                       v                       v             v           |
 100MHz|   +-------------+  lead  +-----------+ ch0..3 +----------+ up/dn x4 +------------+   +-----------------+
       |   |   mmd 4..15 |------->| phase_sel |------->| pfd  x4  |--------->| cp_slice x4|-->| lpf (3rd order) |--+ vctrl
       |   | 3 x div23   |        | lead/lag  |        +----------+          +------------+   | + vctrl_preset  |  |
       |   +-------------+        | 4 mux+ret |             ^ ref                  ^ ib_cp     +-----------------+  |
       |          ^ ck            +-----------+             |                      |                              |
       +----------|-----------------------^-----------------+               +------+                              |
                  |                       | ck, ckb                         | bias |--ib_v2i                      |
                  +-----------+-----------+-------------+                   +------+   |                          |
                              |  vco: vco_v2i -> vco_ring (3-stage, cross-coupled)  <--+------- vctrl -------------+
                              +-----------------------------+--> clk_buf --> clk_out (100 fF)
```

## Results

Every row of the locked limits (signoff/ustapll.limits.toml), as the `signoff run signoff/ustapll.toml` of `.ci/run`
judged it (its build/signoff/ustapll/spec/table.md). Every figure is from the schematic: no layout is drawn yet.
The loop figures come from the loop bench (benches/loop/loop.py, every block as transistors with the logic
co-simulated), run by signoff at each corner; `make loop CORNER=tt` runs the same bench. Pending rows are listed,
with their reasons, in signoff/pending.

| row | limit | worst figure (corner) | status | run |
|---|---|---|---|---|
| lock_tt: the loop reaches and holds lock at tt | at least 1 | 1 (tt) | met | loop bench, tt |
| lock: the same at every corner | at least 1 | 0 (ss); ff still running when this table was written | pending | loop bench, tt / ss / ff |
| static_phase_error at lock, before trim | at most 150 ps | 19.3 ps (tt); no figure at ss (not locked); ff not yet in | pending | loop bench, tt / ss / ff |
| ref_spur at lock | at most -32 dBc | -79.6 dBc (tt); no figure at ss (not locked); ff not yet in | pending | loop bench, tt / ss / ff |
| power of the whole loop at lock, buffer into 100 fF | at most 20 mW | 2.32 mW (tt) | met | loop bench, tt |
| band_low, band_high, band_overlap | 0.800 GHz at 0.6 V, 1.067 GHz at 1.2 V, 10 % | not judged | pending (no vco bench in the configuration) | - |
| pump_mismatch (3 sigma, 30 samples) | -5..+5 % | not judged | pending (no pump bench in the configuration) | - |
| bandwidth, peaking, cal_window, model_assertions, cold_start | 1.5..2.5 MHz, 1.5 dB, 0.6..1.2 V, 0, 1 | not judged | pending (model not built) | - |
| jitter (estimate) | at most 10 ps | not judged | pending (budget not built) | - |
| model_settling, model_overshoot | at most 20 % | not judged | pending (model not built) | - |
| logic_bench, logic_reset | 0, 0 | not judged | pending (benches not in the configuration) | - |
| flow_setup, flow_hold, flow_routing | 0 ns, 0 ns, 0 | not judged | pending (flow not built) | - |
| qn_step_gain, frac_spur, lock_time (stretch) | 10 dB, -40 dBc, no limit | not judged | stretch, gates nothing | - |

Block figures (schematic, from the block benches named in each block's header): VCO 930 MHz at band 5,
Kvco 285.2 / 222.1 / 325.8 MHz/V (tt / ss / ff, `python3 benches/vco/run_vco.py CORNER`); pump slice UP-DN
mismatch, worst mean +- 3 sigma over 0.6 / 0.9 / 1.2 V, 1.99 / 1.76 / 2.32 % (tt / ss / ff, 30 kit mismatch samples,
`python3 benches/pump/run_pump.py mm --corner C --seeds 30`, not yet a signoff bench). The lock transient at tt:
docs/plots/lock-transient-tt.png.

## Set-up and run

On a fresh machine with the tools below, two commands set up and run everything:

```
make loop CORNER=tt     # the main job: the whole transistor loop at the typical corner (ss and ff too)
make test               # the project's tests
```

`make help` lists every target; those not built yet say so and exit non-zero. CI (`bash .ci/run`) installs what it
uses, builds the logic's co-simulation library from source, runs `make test`, then `signoff run
signoff/ustapll.toml`, and prints `signoff/pending`.

## Tools

- `signoff`, the machine's tested sign-off command (`signoff help`). Its last line is the verdict, and only
  SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on `signoff/pending`.
- ngspice 45 with XSPICE and d_cosim, and its `vlnggen` script; Verilator 5; Icarus Verilog; GNU make.
- The SKY130 kit at `$PDK_ROOT/sky130A` (devices sky130_fd_pr, standard cells sky130_fd_sc_hd).
- Python 3 with the packages of `requirements.txt` (numpy, scipy, matplotlib, control, pytest), installed by
  `make setup` into `build/venv`.

## Layout of the project

| path | what |
|---|---|
| analog/ | one SPICE subcircuit a block; the levels mmd, vco and pll_core instantiate the leaves |
| rtl/ | the logic, one SystemVerilog module a file; rtl/cosim/ the d_cosim wrapper |
| benches/ | ngspice benches; benches/loop/loop.py is the loop bench that signoff runs |
| python/ustapll/ | the loop's measurements (edges, phase error, lock, spur, power) |
| tests/ | tests of the measurements, the logic's known answers and the Makefile's guards |
| signoff/ | the locked limits (a copy of the shared lock), the configuration, and the pending list |
| docs/failures/ | one short note for each design failure met: what failed, its cause, the fix |
| docs/plots/ | the few committed plots, each with the command that made it |
