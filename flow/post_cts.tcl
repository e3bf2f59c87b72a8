# After clock tree synthesis (ORFS POST_CTS_TCL, with SKIP_CTS_REPAIR_TIMING = 1): read the
# SDC again with the tree built, so that its clocks are propagated and the port delays count
# from the tree, then repair setup and hold at both corners and legalise.
set ::clock_tree_built 1
source $::env(ASROTA_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
