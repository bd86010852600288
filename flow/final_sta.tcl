# Final timing of ilmota_ctrl at one library corner, from the routed netlist and its SPEF
read_liberty $::env(STA_LIB)
read_verilog $::env(STA_NETLIST)
link_design ilmota_ctrl
read_spef $::env(STA_SPEF)
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]

report_checks -path_delay max -fields {slew cap} -digits 3
report_checks -path_delay min -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "period [get_property [get_clocks clk] period]"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "slew_violations [sta::max_slew_violation_count]"
puts "cap_violations [sta::max_capacitance_violation_count]"
puts "fanout_violations [sta::max_fanout_violation_count]"
