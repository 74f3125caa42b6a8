# =============================================================================
# config.mk: calibration logic through the stock asap7 flow
# =============================================================================

export PLATFORM    = asap7
export DESIGN_NAME = rxpll_logic

export FLOW_DIR          := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES      = $(sort $(wildcard $(FLOW_DIR)../rtl/*.sv))
export SDC_FILE           = $(FLOW_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast corners
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# repair margins
export HOLD_SLACK_MARGIN  = 40
export SETUP_SLACK_MARGIN = 20

# each corner's worst slack beside the stock report
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)corner_slack.tcl
