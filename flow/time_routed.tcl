# Routed sequencer timing at one corner

# Load the routed design with one corner's library
read_liberty $::env(CORNER_LIB)
read_db $::env(ROUTED_ODB)

# Extract the routed wires before the constraints, so that the port budgets
# count from the clock arrival with wire delay included
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(CORNER_RCX)

# Read the constraints against the built tree
set ::clock_tree_built 1
read_sdc $::env(MARTA_SDC)
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1

# Set the 5% derate here as well, so that the figures never rest on the SDC
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Report the worst paths
report_checks -path_delay max -group_path_count 3 -fields {fanout cap slew} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {fanout cap slew} -digits 3

# Stop on any unconstrained or unclocked path
set checks {-no_input_delay -no_output_delay -multiple_clock -no_clock -unconstrained_endpoints -loops -generated_clocks}
if {![check_setup -verbose {*}$checks]} {
  error "check_setup found paths that are not timed"
}

# Print the figures
puts "corner_setup_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "corner_hold_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
