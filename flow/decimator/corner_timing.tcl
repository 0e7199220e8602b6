read_liberty $::env(CORNER_LIB)
read_verilog $::env(FINAL_NETLIST)
link_design sinc3_decimator
read_spef $::env(FINAL_SPEF)
set ::clock_tree_built 1
read_sdc $::env(DECIMATOR_SDC)
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
report_check_types -max_slew -max_capacitance -violators
puts "slack [worst_slack -max] [worst_slack -min]"
