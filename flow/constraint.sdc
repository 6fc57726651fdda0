# sar_ctrl constraints

current_design sar_ctrl

set clk_period 1000.0

# Clock at 1 MHz
create_clock -name clk -period $clk_period [get_ports clk]

# Budget the comparator input
# CMP settles during the low half of the cycle, so it arrives between the
# falling edge and 800 ns.
set_input_delay -clock clk -max 800.0 [get_ports cmp]
set_input_delay -clock clk -min 500.0 [get_ports cmp]

# Budget the channel select
set_input_delay -clock clk -max 500.0 [get_ports sel]
set_input_delay -clock clk -min 2.0 [get_ports sel]

# Release of RST_N is synchronised inside
set_false_path -from [get_ports rst_n]

# Budget the DAC and switch controls
# The drivers and the array need the rest of the high half to settle, so the
# controls must be out within 50 ns of the rising edge.
set dac_outputs [get_ports {trk trk_top cmp_en msel dp[*] dn[*]}]
set_output_delay -clock clk -max [expr {$clk_period - 50.0}] $dac_outputs
set_output_delay -clock clk -min 0.0 $dac_outputs

# Budget the result for the next rising edge
set result_outputs [get_ports {dout[*] dch eoc}]
set_output_delay -clock clk -max 500.0 $result_outputs
set_output_delay -clock clk -min 0.0 $result_outputs

# Load the ports
set_load 0.02 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]

# Derate by 5 percent
set_timing_derate -early 0.95
set_timing_derate -late 1.05
