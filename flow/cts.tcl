# sar_ctrl clock tree settings

# Leave the small gated clocks unbuffered
# A clock gate with no more sinks than the fanout limit drives its registers
# directly, because a tree behind it would only add buffers that toggle.
set gated_nets {}
foreach gate [get_cells -filter "ref_name == sg13g2_lgcp_1"] {
  set net [get_nets -of_objects [get_pins -of_objects $gate -filter "direction == output"]]
  set sinks [expr {[llength [get_pins -of_objects $net]] - 1}]
  if {$sinks <= 8} {
    lappend gated_nets [get_full_name $net]
  }
}
puts "cts: [llength $gated_nets] gated clocks drive their registers directly"
if {[llength $gated_nets] > 0} {
  set_cts_config -skip_nets $gated_nets
}
