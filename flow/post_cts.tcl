# Rapdual logic flow, after clock tree synthesis (ORFS POST_CTS_TCL, with
# SKIP_CTS_REPAIR_TIMING = 1): the constraints again with the tree built, so the port
# budgets count from the registers' mean clock arrival, then timing repair at both corners.
set ::clock_tree_built 1
source $::env(RAPDUAL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
