# ------------------------------------------------------------------------------
# config.mk  stock ORFS settings for the sequencer
# ------------------------------------------------------------------------------
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

# Design
export DESIGN_NAME        = ppp_seq
export DESIGN_NICKNAME    = ppp_seq
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/ppp_seq.sv
export SDC_FILE           = $(FLOW_DIR)/ppp_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# The flow reads the period out of the SDC as picoseconds, and this SDC is in ns.
export ABC_CLOCK_PERIOD_IN_PS = 625000

# Corners
SKY130HD_LIB_DIR          = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export TNS_END_PERCENT    = 100

# Floorplan
export DIE_AREA           = 0 0 150 150
export CORE_AREA          = 10 10 140 140

# Tie cells
# conb_1 beside some cells breaks npc.2 in the GDS, so it is padded before every
# legalisation.
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/tie_padding.tcl
export PRE_CTS_TCL          = $(FLOW_DIR)/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/tie_padding.tcl
