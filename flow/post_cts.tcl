# After the clock tree (SKIP_CTS_REPAIR_TIMING = 1): the SDC again with the tree built, then the flow's own timing
# repair at both corners and a legal placement.
set ::clock_tree_built 1
source $::env(SEQ_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
