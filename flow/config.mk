# ============================================================================
# config.mk  ORFS design configuration of rct_ctrl
# ============================================================================

RCT_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
RCT_ROOT     := $(patsubst %/,%,$(dir $(RCT_FLOW_DIR)))
PLATFORM_LIB := $(FLOW_HOME)/platforms/ihp-sg13g2/lib

# ---------------------------------------------------------------- design
export DESIGN_NAME        = rct_ctrl
export DESIGN_NICKNAME    = rct_ctrl
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(RCT_ROOT)/rtl/rct_ctrl.sv
export SDC_FILE           = $(RCT_FLOW_DIR)/rct_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA           = 1

# The SDC is sourced again after the clock tree, when SDC_FILE is unset.
export RCT_SDC_FILE       = $(SDC_FILE)

# ---------------------------------------------------------------- corners
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ---------------------------------------------------------------- floorplan
export CORE_UTILIZATION   = 30
export PLACE_DENSITY      = 0.60
export MAKE_TRACKS        = $(RCT_FLOW_DIR)/make_tracks.tcl

# ---------------------------------------------------------------- clock tree
# Liberty's fanout limit of 8 holds on the clock nets as well.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(RCT_FLOW_DIR)/post_cts.tcl

# ---------------------------------------------------------------- route
export FASTROUTE_TCL      = $(RCT_FLOW_DIR)/fastroute.tcl
export OR_SEED            = 7

# The decap cells short the routing when they are placed after it, so only
# plain fillers are used, and they go in ahead of the detailed router.
export FILL_CELLS              = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL    = $(RCT_FLOW_DIR)/pre_route.tcl
