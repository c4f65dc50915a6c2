# constraints again, with the built tree propagated
set ::clock_tree_built 1
source $::env(ROM_TRIM_SDC)
estimate_parasitics -placement

# repair at both corners
repair_timing_helper
detailed_placement
check_placement -verbose
