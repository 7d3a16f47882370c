# Repair timing once the clock tree is built (POST_CTS_TCL): source the SDC again with the tree
# marked built, repair setup and hold at both corners, then legalise the placement.
set ::clock_tree_built 1
source $::env(VELT_SDC_FILE)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
