# Port budgets follow the built tree, so the SDC is read again before the repair that the flow
# skipped (SKIP_CTS_REPAIR_TIMING). SDC_FILE is gone by this stage, hence GIRTA_SDC.
set ::clock_tree_built 1
source $::env(GIRTA_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
