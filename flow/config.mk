# ------------------------------------------------------------------------------
# config.mk   ORFS design configuration of sar_ctrl
# ------------------------------------------------------------------------------

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

# ==============================================================================
# Design
# ==============================================================================

export DESIGN_NAME        = sar_ctrl
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/sar_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# SDC_FILE is erased before clock tree synthesis, and post_cts.tcl sources the
# constraints again from this name.
export SAR_CTRL_SDC       = $(SDC_FILE)

# ==============================================================================
# Corners and timing repair
# ==============================================================================
# The platform's SLOW_LIB_FILES and FAST_LIB_FILES serve both corners.

export CORNERS                = slow fast
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export POST_FINAL_REPORT_TCL  = $(FLOW_DIR)/corner_slack.tcl

# ==============================================================================
# Floorplan and placement
# ==============================================================================

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(FLOW_DIR)/make_tracks.tcl

# ==============================================================================
# Clock tree
# ==============================================================================
# Liberty allows a fanout of 8, on the clock nets too.

export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ==============================================================================
# Routing and fill
# ==============================================================================
# Fillers without decaps are placed ahead of detailed routing, where they
# route clean.

export FASTROUTE_TCL        = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/pre_route.tcl
export OR_SEED              = 17
