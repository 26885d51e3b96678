# Routed timing at one corner
read_db $::env(TIMING_ODB)
read_liberty $::env(TIMING_LIBERTY)

# Extract the routed wires
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TIMING_RC_RULES)
write_spef $::env(TIMING_SPEF)
read_spef $::env(TIMING_SPEF)

# Constrain the built tree
# The SPEF is read again after the SDC because a set_load read later is timed without it.
set ::clock_tree_built 1
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TIMING_SPEF)

# Refuse unconstrained paths
if {![check_setup -verbose]} {
    puts "check_setup found unconstrained or inconsistent timing"
    exit 1
}

# Report
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap} -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
