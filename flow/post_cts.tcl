# Timing repair once the tree is built
# The constraints are read again with the tree in place, so that the clocks are propagated
# before setup and hold are repaired.
set_dont_touch [get_cells clock_gate]
set ::clock_tree_built 1
source $::env(SAR_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
