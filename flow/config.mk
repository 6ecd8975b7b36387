# =============================================================================
#  config.mk                    ORFS design settings of trim_sar
# =============================================================================
# PROJECT_ROOT is set by flow/run.sh.

export DESIGN_NAME        = trim_sar
export DESIGN_NICKNAME    = trim_sar
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/trim_sar.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/trim_sar.sdc
export SYNTH_HDL_FRONTEND = slang

# timing corners
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.2

# floorplan and placement
export CORE_UTILIZATION   = 30
export PLACE_DENSITY      = 0.60

# The Liberty fanout limit of 8 binds the clock tree too, so leaf clusters
# stay at 8 sinks and the root gets buffers every 100 um.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100
