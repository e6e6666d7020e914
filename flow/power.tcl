# The routed logic's power in operation, at the top speed bin (N + alpha = 10 + 2/3, 1.0667 GHz), from the
# flow's final database. flow/run.sh runs it after the flow through the flow's own Makefile target 'run'
# (RUN_SCRIPT), so that the platform, the Liberty of both corners and the extraction's RC are the flow's.
#
# The flow's constraints (flow/constraint.sdc) time clk_div at 2.25 ns, the fastest the lead can run in any
# calibration at any band; power at those clocks is not the power in use. Two operating states are reported:
#   locked       clk_ref 100 MHz and clk_div at its mean period in lock, which is the reference's at every speed
#                bin (the loop holds (N + alpha) VCO cycles to one reference period): 10 ns.
#   calibrating  the band search and gain measurement at the top speed bin: the divider at CountRatio = 4
#                (rtl/ustapll_seq.sv), clk_div = 1.0667 GHz / 4, 3.75 ns.
# Activity: the tool's default for every input that is not a clock (OpenSTA's default input activity); the
# logic's registers toggle as the tool propagates it, not as a simulation of the logic would.
# Writes REPORTS_DIR/power_top_bin.rpt: per state a section '<state> report_power' in the form of the final
# report (6_finish.rpt), with 'Corner: <name>' before each corner's report_power, read by
# python/ustapll/flowreport.py.
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc

set filename $::env(REPORTS_DIR)/power_top_bin.rpt
set fileId [open $filename w]
close $fileId

proc power_section { state } {
  upvar 1 filename filename
  set f [open $filename a]
  puts $f "\n=========================================================================="
  puts $f "$state report_power"
  puts $f "--------------------------------------------------------------------------"
  close $f
  foreach corner $::env(CORNERS) {
    set f [open $filename a]
    puts $f "Corner: $corner"
    close $f
    report_power -corner $corner >> $filename
  }
}

# The reference is as the constraints give it (10 ns); only the lead's clock changes between the states.
create_clock -name clk_div -period 10.0 -waveform {0.0 5.0} [get_ports clk_div]
power_section locked
create_clock -name clk_div -period 3.75 -waveform {0.0 1.875} [get_ports clk_div]
power_section calibrating
puts "power: wrote $filename"
