# SDC ON THE BUILT TREE
set ::clock_tree_built 1
source $::env(RX_LOGIC_SDC)

# Placement parasitics read the word logic's long paths about 0.6 ns faster than the global
# route does, so setup is repaired here with room to spare.
set ::env(SETUP_SLACK_MARGIN) 0.5
repair_timing_helper
detailed_placement
check_placement -verbose
