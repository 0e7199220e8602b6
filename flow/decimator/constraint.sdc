current_design sinc3_decimator

set clk_period 195.3125
create_clock -name CLK -period $clk_period [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# tree latency
# data and valid are read by registers on a tree of their own, taken to match this one, so once the
# tree is built the output budgets are moved by its insertion delay. the latest early arrival at a
# register clock pin is used, which keeps the hold check at the outputs on the strict side.
set tree_latency 0.0
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
  foreach pin [all_registers -clock_pins] {
    set tree_latency [expr {max($tree_latency, [get_property $pin arrival_min_rise])}]
  }
}

# comparator decisions
# the comparator latches run from clk ahead of this tree, so up and dn keep budgets on the ideal
# falling edge, 3 to 10 ns after it.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {up dn}]
set_input_delay -clock CLK -clock_fall -max 10.0 [get_ports {up dn}]
set_input_delay -clock CLK -clock_fall -min 3.0 [get_ports {up dn}]

# enable
# en is asynchronous to clk and synchronised inside, so neither its path into the synchroniser nor
# its release of the register clears is timed.
set_input_delay -clock CLK 0.0 [get_ports en]
set_false_path -from [get_ports en]

# decimated word
set output_budget [expr {$clk_period / 2.0}]
set_load 0.02 [all_outputs]
set_output_delay -clock CLK -max [expr {$output_budget - $tree_latency}] [all_outputs]
set_output_delay -clock CLK -min [expr {-$tree_latency}] [all_outputs]
