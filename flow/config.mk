# Ledam controller on sky130hd

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = ledam_ctrl
export PLATFORM    = sky130hd

# RTL through read_slang
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(FLOW_DIR)/../rtl/*.sv))
export SDC_FILE      = $(FLOW_DIR)/ledam_ctrl.sdc

# Keep yosys's Kogge-Stone carry chains
# The platform's full-adder map turns every adder into a ripple chain, which made the
# gain search 5.4 ns longer at the slow corner and failed the 8-bit div counters.
export ADDER_MAP_FILE :=

# Repair and timing at both Liberty corners
PDK_ROOT ?= /opt/pdk
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Repair setup to a margin, not just to zero slack
# Without it the repair stops at the first positive slack and leaves the slow corner within
# 0.2 ns on the output gates and the div counters.
export SETUP_SLACK_MARGIN = 0.5

# Timing repair after the tree, with port delays at the tree's mean arrival
# SDC_FILE is no longer set at that step, so the SDC goes under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export LEDAM_SDC    = $(SDC_FILE)

# Slack of each corner and the constraint check in the final report
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_timing.tcl

# Floorplan and placement
# One site of padding beside each cell eases the router's pin access, which took 87 s in
# place of 179 s with one core.
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
