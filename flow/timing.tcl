# Routed timing at one library

read_liberty $env(HAZTRIP_LIBERTY)
read_verilog $env(HAZTRIP_NETLIST)
link_design haztrip_search

# Read the constraints, 5% derates included
read_sdc $env(HAZTRIP_SDC)
set_propagated_clock [all_clocks]
read_spef $env(HAZTRIP_PARASITICS)

# Constraints as read
check_setup -verbose

# Worst paths
report_checks -path_delay max -group_path_count 5 -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 5 -fields {slew cap} -digits 3

# Worst slacks, recovery and removal included
puts "setup_slack_ns [format %.4f [worst_slack -max]]"
puts "hold_slack_ns [format %.4f [worst_slack -min]]"
