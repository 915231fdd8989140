# Timing repair after the clock tree

# Budget the ports against the built tree
set ::clock_tree_built 1
source $::env(COMLA_SDC)

# Repair and legalise
repair_timing_helper
detailed_placement
