# Repair against the built tree

# Read the constraints again, so output budgets count from the registers' clock
set ::clock_tree_built 1
source $::env(CTRL_SDC)
estimate_parasitics -placement

# Repair and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
