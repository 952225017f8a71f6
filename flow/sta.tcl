# One corner of the routed band search in OpenSTA, with a 5 % derate
read_liberty $::env(BAND_SEARCH_LIBERTY)
read_verilog $::env(BAND_SEARCH_NETLIST)
link_design band_search

set ::clock_tree_built 1
read_sdc $::env(BAND_SEARCH_SDC)
read_spef $::env(BAND_SEARCH_SPEF)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators

check_setup -verbose -no_input_delay -no_output_delay -multiple_clock -no_clock -unconstrained_endpoints -loops -generated_clocks

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "setup_slack_ns = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack_ns = [sta::format_time [sta::worst_slack_cmd min] 4]"
