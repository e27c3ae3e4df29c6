# Timing repair once the clock tree is built

# The SDC is read again with the tree in place, so the port delays count from
# the mean clock arrival at the registers before setup and hold are repaired.
set ::clock_tree_built 1
source $::env(GIMSLOPE_SDC)
estimate_parasitics -placement

repair_timing_helper

detailed_placement
check_placement -verbose
