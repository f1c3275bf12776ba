# ============================================================================
# config.mk  rect_cal on the stock sky130hd flow
# ============================================================================

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design
export DESIGN_NAME        = rect_cal
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(FLOW_DIR)../rtl/rect_cal.sv
export SDC_FILE           = $(FLOW_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# Repair at both corners
# The slow view, 1.60 V at 100 C, lies beyond the logic supply's low end and
# the hottest corner. The fast view, 1.95 V at -40 C, holds the highest supply
# that the kit's views give, 30 mV under the top of the logic supply.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
