# ============================================================================
# post_cts.tcl    timing repair on the built clock tree
# ============================================================================

# The flow has dropped SDC_FILE by this step, so config.mk passes it as AFC_SDC.
set ::clock_tree_built 1
source $::env(AFC_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
