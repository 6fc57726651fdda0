# sar_ctrl sign-off timing

set corner $::env(STA_CORNER)
set results $::env(STA_RESULTS)

# Load one corner
read_liberty $::env(STA_LIBERTY)
read_verilog $results/6_final.v
link_design sar_ctrl
read_sdc $::env(STA_SDC)
read_spef $results/6_final.spef

# Time the routed clock tree with a 5 percent derate
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set sta_recovery_removal_checks_enabled 1

# Report the worst paths
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -violators

# Report the clock gate enables
# The kit's gates carry their own setup and hold arcs on GATE, so OpenSTA
# times them as ordinary checks and its inferred gating checks stay empty.
# Every gate must show one path of each kind, or the run fails.
set gates [get_cells -quiet -filter "ref_name =~ sg13g2_*lgcp_1"]
if {[llength $gates] == 0} {
  error "no clock gate in the netlist"
}
set enables [get_pins -of_objects $gates -filter "direction == input && is_clock == 0"]
report_checks -to $enables -path_delay max -format full_clock_expanded -digits 3
report_checks -to $enables -path_delay min -format full_clock_expanded -digits 3
foreach {delay name} {max gate_setup min gate_hold} {
  set ends [find_timing_paths -to $enables -path_delay $delay -group_path_count 1000 \
    -endpoint_path_count 1]
  if {[llength $ends] < [llength $enables]} {
    error "$name: [llength $ends] checks for [llength $enables] gate inputs"
  }
  set worst [get_property [lindex $ends 0] slack]
  foreach end $ends {
    set worst [expr {min($worst, [get_property $end slack])}]
  }
  set gate_slack($name) $worst
}
puts "clock_gates_${corner} = [llength $gates]"
puts "gate_setup_${corner}_ns = [format %.3f $gate_slack(gate_setup)]"
puts "gate_hold_${corner}_ns = [format %.3f $gate_slack(gate_hold)]"

set setup [worst_slack -max]
set hold [worst_slack -min]
puts "setup_${corner}_ns = [format %.3f $setup]"
puts "hold_${corner}_ns = [format %.3f $hold]"
puts "slack_${corner}_ns = [format %.3f [expr {min($setup, $hold)}]]"
