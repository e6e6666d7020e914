# Constraints of the logic (top ustapll_logic) for the stock OpenROAD flow on sky130hd (flow/config.mk).
# Units are the Liberty's: ns and pF. Every figure of the analog side is from the header of rtl/ustapll_logic.sv
# (the timing of ratio and sel) and of the analog blocks' netlists; the speed bins are N + alpha = 8, 9.33 and
# 10.67 of the 100 MHz reference (0.800, 0.933 and 1.0667 GHz).
#
# Budgets count from the logic's own clock pins: the clock tree that the flow builds is part of the logic's
# delay d from clk_ref to its outputs, for which the analog window below leaves room. The reference is taken to
# reach the logic's clk_ref pin and the PFDs at the same time (the chip's distribution).

# ---- Clocks -------------------------------------------------------------------------------------------------
# clk_ref: the 100 MHz reference. The whole clk_ref domain (modulator, DWA, register block, sequencer, lock
# detector, the samples of the divider count) runs on its FALLING edge; the ports below are timed against its
# rising edge t_ref, the edge at which the loop aligns the mean channel edge.
create_clock -name clk_ref -period 10.0 -waveform {0.0 5.0} [get_ports clk_ref]

# clk_div: the divider's lead edge. It clocks only the Gray counter of the divided-edge count and its reset
# synchroniser (rising edge). In operation its period is (N + alpha) VCO cycles, 7.5 ns at the top speed bin;
# but every calibration (band search, gain measurement; ustapll_seq.sv, CountRatio = 4) runs the divider at
# ratio 4, 3.75 ns at 1.0667 GHz, and the band search tries bands above the target (at vctrl 0.9 V). No band
# runs faster than 1.773 GHz (band 15 at 1.2 V, ff, -40 C; the vco bench, schematic), so the lead's period is
# never below 4 / 1.773 GHz = 2.256 ns. The clock is set at 2.25 ns, which covers ratio 4 at every band.
create_clock -name clk_div -period 2.25 -waveform {0.0 1.125} [get_ports clk_div]

# Jitter and the uncertainty of the tree's estimate before routing.
set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# ---- Derates: 5 %, early and late, on cells and nets -----------------------------------------------------------
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# ---- Drivers and loads ----------------------------------------------------------------------------------------
# The clock inputs come through kit buffers (buf_1, as in the loop deck); the register port and the reset come
# from the chip's logic (buf_2).
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports {clk_ref clk_div}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {rst_n reg_we reg_addr[*] reg_wdata[*]}]
# Every output: a top-level wire of up to 150 um at 0.15 fF/um to the core's gates (pll_core's estimate) plus
# the gates themselves (a kit flop's D, a phase_sel sel inverter, a switch).
set_load 0.025 [all_outputs]

# ---- Register port --------------------------------------------------------------------------------------------
# The chip's logic launches reg_we, reg_addr and reg_wdata at the rising edge of clk_ref; the register block
# samples them at the falling edge (ustapll_regs.sv). 2 ns of the 5 ns are the launching side's.
set reg_in [get_ports {reg_we reg_addr[*] reg_wdata[*]}]
set_input_delay -clock clk_ref -max 2.0 $reg_in
set_input_delay -clock clk_ref -min 0.0 $reg_in

# ---- ratio and sel: the analog divider's and phase selector's window --------------------------------------------
# Launched at the falling edge (t_ref + 5 ns). At 0.800 GHz, the bin with the least room: the divider registers
# the next ratio at its div edge by t_ref + 6.5 ns, so ratio must settle 3.5 ns before the next rising edge; sel
# may change only after lag has fallen (by t_ref + 3.95 ns) and before the window closes at t_ref + 7.4 ns, so it
# must settle 2.6 ns before the next rising edge and not move before t_ref + 3.95 ns (-min -3.95). The divider
# took the running period's ratio before t_ref, so ratio may move from t_ref on (-min 0).
set_output_delay -clock clk_ref -max 3.5 [get_ports {ratio[*]}]
set_output_delay -clock clk_ref -min 0.0 [get_ports {ratio[*]}]
set_output_delay -clock clk_ref -max 2.6 [get_ports {sel[*]}]
set_output_delay -clock clk_ref -min -3.95 [get_ports {sel[*]}]

# ---- The other outputs ----------------------------------------------------------------------------------------
# band, kvco, cptrim, preset, en and fbyp set the analog blocks, which the logic measures only after settling
# times of many reference cycles (ustapll_seq.sv; fbyp falls 256 cycles before the release): each must settle
# within the reference cycle of its launch, 2 ns before the next falling edge (the next update).
set analog_out [get_ports {band[*] kvco[*] cptrim[*] preset[*] en fbyp}]
set_output_delay -clock clk_ref -clock_fall -max 2.0 $analog_out
set_output_delay -clock clk_ref -clock_fall -min 0.0 $analog_out
# lock, lol, cal_done, cal_fail and ratio_sat go to the chip's logic, which samples them at the rising edge of
# clk_ref (the counterpart of the register port): each must settle 2 ns before the rising edge after its launch.
set status_out [get_ports {lock lol cal_done cal_fail ratio_sat}]
set_output_delay -clock clk_ref -max 2.0 $status_out
set_output_delay -clock clk_ref -min 0.0 $status_out

# ---- Asynchronous reset ---------------------------------------------------------------------------------------
# rst_n is asynchronous to both clocks. It sets every register at once; its release is synchronised in each
# domain (ustapll_rst_sync.sv), and until run rises at the second active edge every register is held at its
# reset value by its synchronous clear, so a release near an edge changes no state and the release needs no
# recovery or removal check at an edge. What it does need: the release must reach every register of a domain
# before the first edge at which that domain runs, more than one period of the domain after the release reached
# its synchroniser. A 2.0 ns bound from the pin to every reset pin, below the shortest clock period (clk_div,
# 2.25 ns), keeps that.
set_input_delay -clock clk_ref 0.0 [get_ports rst_n]
# The bound on the release: recovery of every register's reset pin replaced by 2.0 ns from the pin, clock
# latency left out.
set_max_delay 2.0 -ignore_clock_latency -from [get_ports rst_n]
# No removal (hold) check on the reset: the synchronisers and the synchronous clears make it safe (above).
set_false_path -hold -from [get_ports rst_n]

# ---- Crossing clk_div -> clk_ref ------------------------------------------------------------------------------
# The Gray count (ustapll_divcnt.sv, gray_div_q) is sampled by a two-flop synchroniser on clk_ref's falling
# edge; the clocks are asynchronous. The count changes one bit an edge, so a sample reads the old or the new
# value as long as the data crosses within one clk_div period: a 2.25 ns bound, clock latency left out.
set_max_delay 2.25 -ignore_clock_latency -from [get_clocks clk_div] -to [get_clocks clk_ref]
# No hold check across the asynchronous crossing: the synchroniser's first flop may go metastable by design.
set_false_path -hold -from [get_clocks clk_div] -to [get_clocks clk_ref]
