* ustapll loop deck: the whole loop as transistors (pll_core) with the logic co-simulated (d_cosim, Verilator),
* at N + alpha = 9.3, step 1/4, from preset codes and voltages, with the reference source that the bench writes
* (aligned to the channels, then stepped).
*
* The bench (benches/loop/loop.py) copies this deck into its run folder and writes start.inc beside it: the
* corner's models and cells, the start's .ic, the reference source and the .tran line. Nothing else changes
* between corners or between the bench's two runs of this deck (the pre-run, with vctrl held, and the
* main run).
*
* ---------------------------------------------------------------------------------------------------------------
* Include
* ---------------------------------------------------------------------------------------------------------------
.include start.inc

* ---------------------------------------------------------------------------------------------------------------
* Options
* ---------------------------------------------------------------------------------------------------------------
* trap at least 50 steps a VCO cycle (the .tran line's maximum step, start.inc, is a fiftieth of a cycle); KLU for the transient
.option method=trap klu

* ---------------------------------------------------------------------------------------------------------------
* Sources
* ---------------------------------------------------------------------------------------------------------------
* the core's supply (its current is the power figure) and the bench's own supply (the reference's kit inverter
* and the logic's kit buffers, not counted)
vcore vdd 0 {vdd_v}
vbench vddb 0 {vdd_v}
* reference: the source vrefsrc (start.inc) through 50 Ohm into a kit inverter, 100 ps edges
rrefsrc refsrc refin 50
xrefinv refin 0 0 vddb vddb ref sky130_fd_sc_hd__inv_2
* the logic's clock inputs through kit buffers (its input pins), then adc_bridge
xbclkref ref 0 0 vddb vddb l_clk_ref sky130_fd_sc_hd__buf_1
xbclkdiv lead 0 0 vddb vddb l_clk_div sky130_fd_sc_hd__buf_1
* reset: rst_n low from 0.1 ps to 1 ns (Verilator is two-state: an asynchronous reset needs an edge), released
* before the first falling clk_ref edge; the register port is idle (the start codes are the logic's reset values).
* The logic's outputs are 0 until that edge (d_cosim gives no output before its first input event); the .ic holds
* the bridges' outputs and the core's code pins at the start codes, and the reset edge comes at once, so the code
* pins dip for a few ps only (start.inc: the d_cosim delay of 1 ps and the bridges' 5 ps edges below)
vrstn l_rst_n 0 pwl(0 {vdd_v} 0.1p 0 1n 0 1.08n {vdd_v})
vwe l_reg_we 0 0
vaddr0 l_reg_addr0 0 0
vaddr1 l_reg_addr1 0 0
vaddr2 l_reg_addr2 0 0
vaddr3 l_reg_addr3 0 0
vdata0 l_reg_wdata0 0 0
vdata1 l_reg_wdata1 0 0
vdata2 l_reg_wdata2 0 0
vdata3 l_reg_wdata3 0 0
vdata4 l_reg_wdata4 0 0
vdata5 l_reg_wdata5 0 0
vdata6 l_reg_wdata6 0 0
vdata7 l_reg_wdata7 0 0

* ---------------------------------------------------------------------------------------------------------------
* DUT: the logic (d_cosim; bit order in rtl/cosim/ustapll_cosim.v: first node = most significant bit) and pll_core
* ---------------------------------------------------------------------------------------------------------------
.model adc_logic adc_bridge(in_low={0.4*vdd_v} in_high={0.6*vdd_v} rise_delay=1e-12 fall_delay=1e-12)
.model dac_logic dac_bridge(out_low=0 out_high={vdd_v} out_undef={0.5*vdd_v} input_load=1e-15 t_rise=5e-12
+ t_fall=5e-12)
aadc [l_clk_ref l_clk_div l_rst_n l_reg_we l_reg_addr0 l_reg_addr1 l_reg_addr2 l_reg_addr3 l_reg_wdata0
+ l_reg_wdata1 l_reg_wdata2 l_reg_wdata3 l_reg_wdata4 l_reg_wdata5 l_reg_wdata6 l_reg_wdata7]
+ [d_clk_ref d_clk_div d_rst_n d_reg_we d_reg_addr0 d_reg_addr1 d_reg_addr2 d_reg_addr3 d_reg_wdata0
+ d_reg_wdata1 d_reg_wdata2 d_reg_wdata3 d_reg_wdata4 d_reg_wdata5 d_reg_wdata6 d_reg_wdata7] adc_logic
alogic [d_reg_wdata7 d_reg_wdata6 d_reg_wdata5 d_reg_wdata4 d_reg_wdata3 d_reg_wdata2 d_reg_wdata1 d_reg_wdata0
+ d_reg_addr3 d_reg_addr2 d_reg_addr1 d_reg_addr0 d_reg_we d_rst_n d_clk_div d_clk_ref]
+ [d_fbyp d_cal_fail d_cal_done d_lol d_lock d_en d_preset2 d_preset1 d_preset0 d_cptrim3 d_cptrim2 d_cptrim1
+ d_cptrim0 d_kvco1 d_kvco0 d_band3 d_band2 d_band1 d_band0 d_sel3 d_sel2 d_sel1 d_sel0 d_ratio3 d_ratio2
+ d_ratio1 d_ratio0] ulogic
adac [d_ratio0 d_ratio1 d_ratio2 d_ratio3 d_sel0 d_sel1 d_sel2 d_sel3 d_band0 d_band1 d_band2 d_band3 d_kvco0
+ d_kvco1 d_cptrim0 d_cptrim1 d_cptrim2 d_cptrim3 d_preset0 d_preset1 d_preset2 d_en d_fbyp]
+ [l_ratio0 l_ratio1 l_ratio2 l_ratio3 l_sel0 l_sel1 l_sel2 l_sel3 l_band0 l_band1 l_band2 l_band3 l_kvco0
+ l_kvco1 l_cptrim0 l_cptrim1 l_cptrim2 l_cptrim3 l_preset0 l_preset1 l_preset2 l_en l_fbyp] dac_logic
* each logic output that reaches the core goes through a kit buffer (lock, lol, cal_done, cal_fail stay digital);
* fbyp (the V2I filter's bypass): the logic's output (1 at the reset, 0 from its update 1 on in manual mode with no
* preset code) goes through its kit buffer to fbyp_logic and no further; the core's pin is held at 0 (filter in)
* from the start, the state of the product after calibration (the sequencer opens the bypass at FINAL, 2.56 us
* before the loop's release). Closed at the start, the bypass would let gb move with the charge that the ring's
* start from its .ic state couples in (it decays with about 0.12 us through the closed bypass) and then freeze
* the rest at update 1, with the opening's own step: a frequency that moves through the pre-run's and the main
* run's first cycles (the pre-run's start-transient fit failed on it: 164 GHz over 0.2 ns, a development run
* at tt). Held open, the bypass does not freeze that charge during the runs; the charge itself is kept small by
* starting the ring's rail and the V2I's group drains at their running values (benches/loop/loop.py, step 3:
* started from the stopped ring's operating point, the rail's fall of about 0.48 V coupled into gb, which then
* drifted for microseconds, 0.55 MHz over a development run at tt).
xb_ratio0 l_ratio0 0 0 vddb vddb ratio0 sky130_fd_sc_hd__buf_2
xb_ratio1 l_ratio1 0 0 vddb vddb ratio1 sky130_fd_sc_hd__buf_2
xb_ratio2 l_ratio2 0 0 vddb vddb ratio2 sky130_fd_sc_hd__buf_2
xb_ratio3 l_ratio3 0 0 vddb vddb ratio3 sky130_fd_sc_hd__buf_2
xb_sel0 l_sel0 0 0 vddb vddb sel0 sky130_fd_sc_hd__buf_2
xb_sel1 l_sel1 0 0 vddb vddb sel1 sky130_fd_sc_hd__buf_2
xb_sel2 l_sel2 0 0 vddb vddb sel2 sky130_fd_sc_hd__buf_2
xb_sel3 l_sel3 0 0 vddb vddb sel3 sky130_fd_sc_hd__buf_2
xb_band0 l_band0 0 0 vddb vddb band0 sky130_fd_sc_hd__buf_2
xb_band1 l_band1 0 0 vddb vddb band1 sky130_fd_sc_hd__buf_2
xb_band2 l_band2 0 0 vddb vddb band2 sky130_fd_sc_hd__buf_2
xb_band3 l_band3 0 0 vddb vddb band3 sky130_fd_sc_hd__buf_2
xb_kvco0 l_kvco0 0 0 vddb vddb kvco0 sky130_fd_sc_hd__buf_2
xb_kvco1 l_kvco1 0 0 vddb vddb kvco1 sky130_fd_sc_hd__buf_2
xb_cptrim0 l_cptrim0 0 0 vddb vddb cptrim0 sky130_fd_sc_hd__buf_2
xb_cptrim1 l_cptrim1 0 0 vddb vddb cptrim1 sky130_fd_sc_hd__buf_2
xb_cptrim2 l_cptrim2 0 0 vddb vddb cptrim2 sky130_fd_sc_hd__buf_2
xb_cptrim3 l_cptrim3 0 0 vddb vddb cptrim3 sky130_fd_sc_hd__buf_2
xb_preset0 l_preset0 0 0 vddb vddb preset0 sky130_fd_sc_hd__buf_2
xb_preset1 l_preset1 0 0 vddb vddb preset1 sky130_fd_sc_hd__buf_2
xb_preset2 l_preset2 0 0 vddb vddb preset2 sky130_fd_sc_hd__buf_2
xb_en l_en 0 0 vddb vddb en sky130_fd_sc_hd__buf_2
xb_fbyp l_fbyp 0 0 vddb vddb fbyp_logic sky130_fd_sc_hd__buf_2
vfbyp fbyp 0 0
xcore vdd 0 ref ratio0 ratio1 ratio2 ratio3 sel0 sel1 sel2 sel3 band0 band1 band2 band3 kvco0 kvco1
+ cptrim0 cptrim1 cptrim2 cptrim3 preset0 preset1 preset2 en fbyp lead clk_out vctrl pll_core
* the PHY's clock load
cload clk_out 0 100f

* ---------------------------------------------------------------------------------------------------------------
* Measures: the waveforms that benches/loop/loop.py measures (ustapll.loopmeas), written by wrdata
* ---------------------------------------------------------------------------------------------------------------
.save v(ref) v(xcore.ch0) v(xcore.ch1) v(xcore.ch2) v(xcore.ch3) v(clk_out) v(vctrl) v(xcore.cp) v(lead)
+ v(xcore.up0) v(xcore.dn0) v(xcore.up1) v(xcore.dn1) v(xcore.up2) v(xcore.dn2) v(xcore.up3) v(xcore.dn3)
+ v(ratio0) v(ratio1) v(ratio2) v(ratio3) v(xcore.xvco.vring) i(vcore)

* ---------------------------------------------------------------------------------------------------------------
* Control
* ---------------------------------------------------------------------------------------------------------------
.control
* The runs are steered by benches/loop/loop.py through ngspice's pipe mode (SteeredRun): it sends the run, the
* checks of the main run (stop, wrdata of the lock criterion's edges, resume), the wrdata of every vector above
* and rusage; this section only sets the options.
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
.endc
.end
