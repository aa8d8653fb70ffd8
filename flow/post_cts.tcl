# Timing repair once the clock tree is built

# The port delays count from the built tree's mean arrival, so the SDC is read again here.
set ::clock_tree_built 1
source $::env(CTRL_SDC)

repair_timing_helper
detailed_placement
