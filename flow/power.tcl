# sar_ctrl power at 1 MHz

set results $::env(POWER_RESULTS)

# Load the typical corner and the routed netlist
read_liberty $::env(POWER_LIBERTY)
read_verilog $results/6_final.v
link_design sar_ctrl
read_sdc $::env(POWER_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# Annotate activity from the gate-level testbench
read_vcd -scope tb_sar_ctrl/dut $::env(POWER_VCD)
report_activity_annotation

report_power -digits 4

set total [lindex [sta::design_power [sta::cmd_scene]] 3]
puts "ctrl_power_uw = [format %.4f [expr {$total * 1e6}]]"
