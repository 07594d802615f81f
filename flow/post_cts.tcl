# timing repair after the clock tree, against the SDC read again
set ::clock_tree_built 1
read_sdc $::env(AM_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
