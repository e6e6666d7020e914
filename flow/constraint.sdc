# Constraints of the logic (top ustapll_logic) for the stock OpenROAD flow on sky130hd (flow/config.mk).
# Units are the Liberty's: ns and pF. The speed bins are N + alpha = 8, 9.33 and 10.67 of the 100 MHz reference
# (0.800, 0.933 and 1.0667 GHz). The analog windows of ratio and sel are worked out below from the measured
# delays of the extracted phase_sel and of the divider at each corner.
#
# Budgets count from the logic's own clock pins: the clock tree that the flow builds is part of the logic's
# delay d from clk_ref to its outputs, for which the analog window below leaves room. The reference is taken to
# reach the logic's clk_ref and clk_ref_b pins and the PFDs at the same time (the chip's distribution).
#
# One mode: clk_div is set by the Tcl variable ::ustapll_clk_div_ns where the caller sets it (flow/corners.tcl
# times each corner at its own oscillator's fastest lead), else 2.25 ns, below the fastest lead at any corner
# (below).

# ---- Clocks -------------------------------------------------------------------------------------------------
# clk_ref: the 100 MHz reference. The clk_ref domain (modulator, DWA, register block, sequencer, lock detector,
# the samples of the divider count, the sel flops) runs on its FALLING edge; only the ratio pins' flops
# (ustapll_dwa.sv) and the status pins' flops (ustapll_logic.sv) take its RISING edge. The ports below are timed
# against the rising edge t_ref, the edge at which the loop aligns the mean channel edge.
# The reference comes in at three pins: clk_ref for the whole domain, clk_ref_b for the four sel flops alone
# (ustapll_dwa.sv) and clk_ref_p for the lock detector's phase sample alone (ustapll_lock.sv, the D of ph_meta_q),
# which the clock tree synthesis leaves out (flow/cts_pre.tcl), so that each pin drives its loads straight, apart
# from the domain's tree. The chip brings the reference to the three pins and to the PFDs at the same time (one
# clock, three source pins, no latency between them), so the paths between them are timed as one clock's, each
# side's delay counted.
create_clock -name clk_ref -period 10.0 -waveform {0.0 5.0} [get_ports {clk_ref clk_ref_b clk_ref_p}]

# clk_div: the divider's lead edge. It clocks only the Johnson counter of the divided-edge count
# (ustapll_divcnt.sv, john_div_q), the lock detector's phase sample (ustapll_lock.sv, below) and the domain's
# reset synchroniser (rising edge). In operation its period is (N + alpha) VCO cycles, 7.5 ns at the top speed bin;
# but every calibration (band search, gain measurement; ustapll_seq.sv, CountRatio = 4) runs the divider at
# ratio 4, 3.75 ns at 1.0667 GHz, and the band search tries bands above the target (at vctrl 0.9 V). The lead's
# shortest period is 4 VCO cycles of band 15 at vctrl 1.2 V, the oscillator's fastest (`signoff sim
# signoff/ustapll.toml vco --corner C`, band_fmax_ghz, schematic, the oscillator of commit 9c356aa): at ff
# 1.749 GHz (125 C; 1.7278 GHz at -40 C), 2.287 ns; at ss 1.2499 GHz (125 C; 1.2316 GHz at -40 C), 3.200 ns.
# The schematic ring is faster than the drawn one will be, so both bound the lead from below. The flow repairs
# at one figure, 2.25 ns, below the fastest lead at every corner; flow/corners.tcl also times the slow corners
# at their own 3.20 ns. The lead comes in at two pins, as the reference does: clk_div for the domain and clk_div_b
# for the lock detector's phase sample alone (its flop's clock, left without a tree: flow/cts_pre.tcl); the chip
# drives both from the divider's lead at the same time, so one clock is defined on both.
if {[info exists ::ustapll_clk_div_ns]} {
  set clk_div_ns $::ustapll_clk_div_ns
} else {
  set clk_div_ns 2.25
}
create_clock -name clk_div -period $clk_div_ns -waveform [list 0.0 [expr {$clk_div_ns / 2.0}]] [get_ports {clk_div clk_div_b}]

# Jitter and the uncertainty of the tree's estimate before routing.
set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# ---- Derates: 5 %, early and late, on cells and nets -----------------------------------------------------------
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# ---- Drivers and loads ----------------------------------------------------------------------------------------
# The clock inputs (clk_ref, clk_ref_b, clk_ref_p, clk_div, clk_div_b) come through kit buffers (buf_1, as in the loop deck); the register port and the reset come
# from the chip's logic (buf_2).
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports {clk_ref clk_ref_b clk_ref_p clk_div clk_div_b}]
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
# Times from t_ref, the rising edge of clk_ref (design arithmetic on the measured delays named here):
#   d_ch   ck -> ch_i rising of the drawn phase_sel, extracted: 101.0 .. 104.6 ps tt, 125.7 .. 140.4 ps ss,
#          83.4 .. 86.2 ps ff over -40 and 125 C (the phase_sel step bench, `signoff run signoff/phase_sel.toml`,
#          and `build/venv/bin/python benches/div/run_div.py phase_sel --corner C [--temp T]` with the extracted block);
#   d_div  ck -> div rising of the divider, 404 / 525 / 322 ps tt / ss / ff (`run_div.py ratios`, schematic: the
#          divider is not drawn);
#   sel may change from 0.15 ns after the ck edge at which lag falls to 0.20 ns before the ck edge at which the
#          next lead rises, and ratio until 0.30 ns before the next div rise (the bounds that `run_div.py
#          phase_sel` and `run_div.py sequence` changed them at without an error at tt, ss and ff; the ratio's
#          bound holds the divider's ratio flops' setup);
#   the phase error at lock, inside the window: +-0.15 ns (the loop bench's lock criterion on the mean error)
#          and +-T/2 (the MASH 1-1-1's quantization of the mean channel edge: (1 - z^-1)^2 of its third stage's
#          error, within +-2 steps of T/4), T the VCO period; s = the lag channels' share, 0 .. 3/4.
# Lead's ck edge is c0 = t_ref + phi - (1 + s) T - d_ch. The window's bounds, taken apart for the worst of each:
#   sel open    = t_ref + 0.15 + T/2 - T - d_ch,min + 4 T + 0.15       (lag falls 4 T after c0 at an odd ratio)
#   next lead   c0' = t_ref + 10 - 0.15 - T/2 - 1.75 T - d_ch,max
#   sel close   = c0' - 0.20;   ratio deadline = c0' - T + d_div - 0.30
# At 0.800 GHz, the bin with the least room for both: sel open t_ref + 4.549 / 4.574 / 4.592 ns (ss / tt / ff),
# sel close t_ref + 6.697 / 6.733 / 6.751 ns, ratio deadline t_ref + 5.872 / 5.787 / 5.723 ns. The corners differ
# by at most 0.15 ns, so one figure each (the tightest corner's) serves all:
#   ratio: settles by t_ref + 5.723 ns (ff), 4.28 ns before the next rising edge; it may move from t_ref on
#          (the running period's ratio was taken by t_ref - 0.8 ns at every corner and bin): -min 0.
#   sel:   settles by t_ref + 6.697 ns (ss), 3.31 ns before the next rising edge, and moves no earlier than
#          t_ref + 4.592 ns (ff): -min -4.60 (OpenSTA's hold check of an output asks arrival >= 0 - min).
# A launch at the falling edge (t_ref + 5 ns) leaves the logic's delay d from its clock pin at most 0.72 ns for
# ratio and 1.70 ns for sel (from clk_ref_b, the sel flops' own pin); a launch of ratio at the rising edge leaves
# 5.72 ns.
set_output_delay -clock clk_ref -max 4.28 [get_ports {ratio[*]}]
set_output_delay -clock clk_ref -min 0.0 [get_ports {ratio[*]}]
set_output_delay -clock clk_ref -max 3.31 [get_ports {sel[*]}]
set_output_delay -clock clk_ref -min -4.60 [get_ports {sel[*]}]

# ---- The other outputs ----------------------------------------------------------------------------------------
# band, kvco, cptrim, preset, en and fbyp set the analog blocks, which the logic measures only after settling
# times of many reference cycles (ustapll_seq.sv; fbyp falls 256 cycles before the release): each must settle
# within the reference cycle of its launch, 2 ns before the next falling edge (the next update).
set analog_out [get_ports {band[*] kvco[*] cptrim[*] preset[*] en fbyp}]
set_output_delay -clock clk_ref -clock_fall -max 2.0 $analog_out
set_output_delay -clock clk_ref -clock_fall -min 0.0 $analog_out
# lock, lol, cal_done, cal_fail and ratio_sat go to the chip's logic, which samples them at the rising edge of
# clk_ref (the counterpart of the register port). Launched from rising-edge flops, each has the full cycle to the
# next rising edge, of which the chip's side (its wire and its flop's setup) takes 2 ns, as the register port
# gives the launching side 2 ns; launched at the falling edge, the half cycle less the same 2 ns.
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
# 2.25 ns at ff), keeps that.
set_input_delay -clock clk_ref 0.0 [get_ports rst_n]
# The bound on the release: recovery of every register's reset pin replaced by 2.0 ns from the pin, clock
# latency left out.
set_max_delay 2.0 -ignore_clock_latency -from [get_ports rst_n]
# No removal (hold) check on the reset: the synchronisers and the synchronous clears make it safe (above).
set_false_path -hold -from [get_ports rst_n]

# ---- Crossing clk_div -> clk_ref ------------------------------------------------------------------------------
# The Johnson count (ustapll_divcnt.sv, john_div_q) is sampled by a two-flop synchroniser on clk_ref's falling
# edge; the clocks are asynchronous. The count changes one bit an edge, so a sample reads the old or the new
# value as long as the data crosses within one clk_div period: a bound of clk_div's period (above), clock latency
# left out.
set_max_delay $clk_div_ns -ignore_clock_latency -from [get_clocks clk_div] -to [get_clocks clk_ref]
# No hold check across the asynchronous crossing: the synchroniser's first flop may go metastable by design.
set_false_path -hold -from [get_clocks clk_div] -to [get_clocks clk_ref]

# ---- The lock detector's phase sample (ustapll_lock.sv): the reference sampled by the lead ------------------------
# Where the RTL has it: u_lock.ph_meta_q, on clk_div_b's rising edge (the lead), takes the clk_ref_p pin's net itself
# as its D (a clock used as data; u_lock.ph_sync_q takes it against metastability), and the flag u_lock.ph_bad_q
# (clk_div) crosses to u_lock.ph_r1_q (clk_ref's falling edge, a two-flop synchroniser).
# - The sample: what matters is where it falls, so the reference's arrival at that D less the lead's arrival at
#   the flop's clock pin is held within -0.2 ns (reference earlier) and +0.5 ns (later), clock latency counted
#   (the flop's clock tree enters the required time); these replace the clk_ref -> clk_div setup and hold checks
#   of this path. The bounds are the lock detector's: its late side's margin at lock is at least 0.59 ns (the
#   lead's latest rise before t_ref over the model's cold runs at tt), its early side's about 2.7 ns; the checks
#   add the flop's own hold and setup time and the clock uncertainty to them. Both pins, clk_ref_p and clk_div_b,
#   are left without a clock tree (flow/cts_pre.tcl), so the two arrivals are the pins' own wires: with the D on
#   clk_ref's tree it came 2.23 ns after the reference's edge against the lead's 1.03 ns on clk_div's tree, and
#   with the D at clk_ref_b and the clock at clk_div without a tree (its 21 flops on one net) 0.09 against 0.54 ns
#   at ss_n40C_1v60 (the routed runs of the failure note on the logic's slow corner).
# - The flag is a level held for at least two lead periods, so a bound below a reference period keeps a bad lead
#   edge seen: one clk_div period, as the Johnson count's crossing (below), clock latency left out, no hold check
#   (the first flop may go metastable). The clock-level lines of that crossing cover this path too; these name it.
# Flops that the RTL does not have leave these lines out (the detector without the phase sample).
set ph_meta_d [get_pins -quiet {u_lock.ph_meta_q*/D}]
set ph_bad_ck [get_pins -quiet {u_lock.ph_bad_q*/CLK}]
set ph_r1_d [get_pins -quiet {u_lock.ph_r1_q*/D}]
if {[llength $ph_meta_d] > 0} {
  set_max_delay 0.5 -from [get_ports clk_ref_p] -to $ph_meta_d
  set_min_delay -0.2 -from [get_ports clk_ref_p] -to $ph_meta_d
}
if {[llength $ph_bad_ck] > 0 && [llength $ph_r1_d] > 0} {
  set_max_delay $clk_div_ns -ignore_clock_latency -from $ph_bad_ck -to $ph_r1_d
  set_false_path -hold -from $ph_bad_ck -to $ph_r1_d
}
