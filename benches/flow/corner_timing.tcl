# ============================================================================
# corner_timing.tcl: routed SAR timed at one Liberty corner
# ============================================================================

read_db      $::env(FLOW_ODB)
read_liberty $::env(CORNER_LIB)

set ::clock_tree_built 1
read_sdc  $::env(SAR_SDC)
read_spef $::env(FLOW_SPEF)

# Set the 5% derate here as well, so that an edit of the SDC can't relax it.
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

report_parasitic_annotation
check_setup -verbose
report_checks -path_delay max -fields {slew cap fanout} -digits 3
report_checks -path_delay min -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"
