# Sequencer sign-off timing

# Read the routed design at one corner
read_liberty $::env(FLOW_LIBERTY)
read_verilog $::env(FLOW_NETLIST)
link_design seq
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]

# Time recovery and removal with setup and hold
set sta_recovery_removal_checks_enabled 1

# Report the constraints that could hide a path
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks

# Report the worst paths
report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Print the worst slack of each kind
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
