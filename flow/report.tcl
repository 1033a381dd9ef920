# sylrosc trim logic: slack and violations of the routed layout

# the routed design at the slow and fast corners
read_db $::env(FLOW_RESULTS)/6_final.odb
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_sdc $::env(FLOW_SDC)

# Extract the routed wires with the platform's own rules, as the flow's final report does.
source $::env(FLOW_HOME)/platforms/sky130hd/setRC.tcl
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_HOME)/platforms/sky130hd/rcx_patterns.rules
set_propagated_clock [all_clocks]

# slack, each check at its own corner
puts "setup_slack_ns = [format %.4f [sta::worst_slack -max -corner slow]]"
puts "hold_slack_ns = [format %.4f [sta::worst_slack -min -corner fast]]"
puts "setup_slack_fast_ns = [format %.4f [sta::worst_slack -max -corner fast]]"
puts "hold_slack_slow_ns = [format %.4f [sta::worst_slack -min -corner slow]]"
report_checks -path_delay max -corner slow -format full_clock_expanded -digits 3
report_checks -path_delay min -corner fast -format full_clock_expanded -digits 3

# electrical rules and antennas
puts "slew_violations = [sta::max_slew_violation_count]"
puts "cap_violations = [sta::max_capacitance_violation_count]"
puts "antenna_violations = [check_antennas]"
puts "report complete"
