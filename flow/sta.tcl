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

set setup [worst_slack -max]
set hold [worst_slack -min]
puts "setup_${corner}_ns = [format %.3f $setup]"
puts "hold_${corner}_ns = [format %.3f $hold]"
puts "slack_${corner}_ns = [format %.3f [expr {min($setup, $hold)}]]"
