# ============================================================================
# post_cts.tcl: timing repair on the built clock tree
# ============================================================================

# SDC_FILE is no longer set at this stage, so the SDC comes in as SAR_SDC.
set ::clock_tree_built 1
source $::env(SAR_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
