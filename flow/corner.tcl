# one corner a session, as sign-off times it: the routed block, the flow's extraction and the
# same constraints
read_liberty $::env(CORNER_LIBERTY)
read_db $::env(RESULTS)/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(CONTROLLER_SDC)
read_spef $::env(RESULTS)/6_final.spef

report_units
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
check_setup -verbose
report_check_types -max_slew -max_capacitance -max_fanout -violators
