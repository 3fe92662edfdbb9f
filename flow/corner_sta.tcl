# Routed timing at one corner
# Run by run_flow.py with FLOW_LIBERTY, FLOW_ODB, FLOW_SPEF and FLOW_SDC set.

# Load one corner's Liberty and the routed block
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

# Apply the sign-off derates again
# Set here too, so the figures carry them whatever the SDC holds.
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# Report
report_parasitic_annotation -report_unannotated
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout}
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# Report the clock-to-output delay of strobe
puts "strobe clock to output"
report_checks -to [get_ports strobe] -path_delay max -format full_clock_expanded -digits 4
