# Repair after the clock tree, with the propagated clock of the project's SDC
set ::clock_tree_built 1
read_sdc $::env(BAND_SEARCH_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
