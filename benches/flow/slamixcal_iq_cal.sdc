# ============================================================================
# slamixcal_iq_cal.sdc: timing constraints of the I/Q calibration
# ============================================================================

set clk_period 50.0

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

create_clock -name clk -period $clk_period [get_ports clk]

# Read again after the tree is built, when the clock must stay propagated.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set outputs [all_outputs]

# Drive, and 10 fF of gate load on the outputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 $outputs

# Each comparator's SR latch changes q only on the falling clk edge. A further
# 3 ns is allowed for the latch and its wire to the logic.
set_input_delay -clock clk -max [expr {0.5 * $clk_period + 3.0}] [get_ports {cmp_i cmp_q}]
set_input_delay -clock clk -min [expr {0.5 * $clk_period}]       [get_ports {cmp_i cmp_q}]

# DAC switches and comparator enable
set_output_delay -clock clk -max 5.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs

# rst_n is asserted at any time and released only through the two
# synchroniser flip-flops, so it has no timing relation to clk. The path from
# the synchroniser to the search registers is timed as usual.
set_false_path -from [get_ports rst_n]
