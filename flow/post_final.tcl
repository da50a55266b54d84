# Jinpeak controller final checks

# Stop when anything sits between the CLK pin and the clock gate, because its
# toggling in power-down would count against the power-down current
set block [ord::get_db_block]
set gate [$block findInst clock_gate]
if { $gate == "NULL" } {
  error "no clock_gate instance in the routed design"
}
set clock_net [[$gate findITerm CLK] getNet]
set pins [lmap bterm [$clock_net getBTerms] { $bterm getName }]
set loads [llength [$clock_net getITerms]]
if { $pins != "clk" || $loads != 1 } {
  error "clock_gate/CLK is on net [$clock_net getName] with ports {$pins} and $loads cell pins, not on clk alone"
}
puts "clock_gate/CLK is driven straight from the clk pin"

# Slack at each corner
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $report "setup $corner [sta::worst_slack -corner $corner -max]"
  puts $report "hold $corner [sta::worst_slack -corner $corner -min]"
}
close $report

# Netlist with power pins and physical cells
write_verilog -include_pwr_gnd $::env(RESULTS_DIR)/6_final_power.v
