# port budgets against the built tree, then the repair that cts.tcl skipped
set ::clock_tree_built 1
source $::env(GRIVA_SDC_FILE)

repair_timing_helper
detailed_placement
check_placement -verbose
