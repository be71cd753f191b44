# ph_trim in the stock flow

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
KIT_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = ph_trim
export DESIGN_NICKNAME = ph_trim
export PLATFORM = sky130hd

# Sources
export VERILOG_FILES = $(PROJECT_DIR)/rtl/ph_trim.sv
export SYNTH_HDL_FRONTEND = slang
export VERILOG_TOP_PARAMS = WAIT_SAMPLES 64
export SDC_FILE = $(FLOW_DIR)/ph_trim.sdc

# Corners at the 1.2 V supply
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v56.lib
export HOLD_SLACK_MARGIN = 0.1
export PWR_NETS_VOLTAGES = VDD 1.2

# Floorplan
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10.12 10.88 69.92 68.0
export PLACE_DENSITY = 0.5

# Routing
export OR_SEED = 7

# Metrics the stock scripts leave out
export POST_DETAIL_ROUTE_TCL = $(FLOW_DIR)/unrouted.tcl
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
