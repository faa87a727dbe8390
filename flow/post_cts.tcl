# Timing repair on the built tree

# Read the SDC again, so that port delays count from the tree's mean arrival
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)

# Estimate again, or the SDC's loads are not seen
estimate_parasitics -placement

# Repair setup and hold, then legalise
repair_timing_helper
detailed_placement
check_placement -verbose
