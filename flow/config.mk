# Sequencer on sky130hd

SEQ_FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PDK_ROOT ?= /opt/pdk
HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = dg_seq
export DESIGN_NICKNAME = dg_seq
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(abspath $(SEQ_FLOW_DIR)../rtl/dg_seq.sv)
export SDC_FILE           = $(SEQ_FLOW_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export DIE_AREA  = 0 0 80 80
export CORE_AREA = 5.52 5.44 74.52 74.8
export PLACE_DENSITY = 0.5

# repair and routing
export HOLD_SLACK_MARGIN  = 0.2
export SETUP_SLACK_MARGIN = 0.2
export OR_SEED = 7

# worst slack of each corner
export POST_FINAL_REPORT_TCL = $(SEQ_FLOW_DIR)corner_slack.tcl
