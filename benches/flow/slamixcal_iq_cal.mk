# ============================================================================
# slamixcal_iq_cal.mk: OpenROAD flow settings of the I/Q calibration
# ============================================================================

# Corners, floorplan, tracks, clock tree and fill as for the single SAR. Its
# core of 100.80 by 102.06 um is the power ring's least and holds both SARs.
include $(dir $(DESIGN_CONFIG))config.mk

export DESIGN_NAME        = slamixcal_iq_cal
export VERILOG_FILES      = $(DESIGN_DIR)/../../rtl/slamixcal_cal.sv \
                            $(DESIGN_DIR)/../../rtl/slamixcal_iq_cal.sv
export SDC_FILE           = $(DESIGN_DIR)/slamixcal_iq_cal.sdc

# CTS balanced the two SARs' clock branches with dummy loads, whose open
# outputs get no routed parasitics and leave the corner timing incomplete.
# The arguments are the flow's own with the dummy loads left out.
export CTS_ARGS           = -sink_clustering_enable -repair_clock_nets \
                            -distance_between_buffers $(CTS_BUF_DISTANCE) \
                            -sink_clustering_size $(CTS_CLUSTER_SIZE) \
                            -dont_use_dummy_load
