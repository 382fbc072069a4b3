# ============================================================================
# config.mk: OpenROAD flow settings of the SAR
# ============================================================================

export DESIGN_NAME        = slamixcal_cal
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(DESIGN_DIR)/../../rtl/slamixcal_cal.sv
export SDC_FILE           = $(DESIGN_DIR)/slamixcal_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# The platform's power ring needs a core of at least 100 um inside a 20 um
# margin, which leaves this small block mostly empty. Both boxes lie on the
# 0.48 x 3.78 um site grid, so that the core is not snapped below 100 um.
export DIE_AREA           = 0 0 141.12 147.42
export CORE_AREA          = 20.16 22.68 120.96 124.74
export PLACE_DENSITY      = 0.65

# Tracks on the 0.48 x 0.42 um cell grid
export MAKE_TRACKS        = $(DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL      = $(DESIGN_DIR)/fastroute.tcl

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------

# Liberty's fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# Timing repair after the tree runs in post_cts.tcl, with the SDC read again
# so that the clock is propagated.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(DESIGN_DIR)/post_cts.tcl
export SAR_SDC            = $(SDC_FILE)

# ----------------------------------------------------------------------------
# Fill
# ----------------------------------------------------------------------------

# Filler cells only, so no decap cell lands after routing
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
