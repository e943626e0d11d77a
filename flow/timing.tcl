# Final timing of the routed block with one corner's Liberty loaded
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

report_worst_slack -max -digits 4 > $::env(FLOW_REPORT)
report_worst_slack -min -digits 4 >> $::env(FLOW_REPORT)

report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 3
report_check_types -violators
