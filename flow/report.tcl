# Routed sequencer figures

set results $::env(FLOW_RESULTS)

# Load the routed block at one corner
read_liberty $::env(FLOW_LIBERTY)
read_db $results/6_final.odb
read_spef $results/6_final.spef
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# Report the worst slack and the clock
puts "figure setup_slack [format %.3f [sta::worst_slack -max]]"
puts "figure hold_slack [format %.3f [sta::worst_slack -min]]"
puts "figure period [format %.3f [get_property [get_clocks clk] period]]"

# Show the worst paths for the log
report_checks -path_delay max -group_path_count 2 -format full_clock_expanded
report_checks -path_delay min -group_path_count 2 -format full_clock_expanded

# Count antenna violations
puts "figure antenna_nets [check_antennas]"
