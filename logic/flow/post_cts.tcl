# Timing repair on the built tree

# Read the constraints again with propagated clocks
set ::clock_tree_built 1
source $::env(BAND_SEARCH_SDC)
estimate_parasitics -placement

# Repair and legalise
repair_timing_helper
source $::env(BAND_SEARCH_PADDING)
detailed_placement
check_placement -verbose
estimate_parasitics -placement
