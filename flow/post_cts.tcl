# Timing repair after clock tree synthesis

# Read the constraints again with the tree in place. The flow unsets SDC_FILE
# before this step, so the path comes in RODLIN_SDC.
set ::clock_tree_built 1
read_sdc $::env(RODLIN_SDC)
set_propagated_clock [all_clocks]

# Repair setup and hold, then legalise
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
