# ----------------------------------------------------------------------------
# post_cts.tcl  Timing repair of tiq_cal after the clock tree
# ----------------------------------------------------------------------------

# Constraints on the built tree
set ::clock_tree_built 1
source $::env(TIQ_CAL_SDC)

# Repair and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
