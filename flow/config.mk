# VILKA controller on the stock ASAP7 flow
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export PLATFORM    = asap7
export DESIGN_NAME = vilka_ctrl

export VERILOG_FILES        = $(sort $(wildcard $(FLOW_DIR)/../rtl/*.sv))
export VERILOG_INCLUDE_DIRS = $(FLOW_DIR)/../rtl
export SYNTH_HDL_FRONTEND   = slang
export SDC_FILE             = $(FLOW_DIR)/vilka_ctrl.sdc

# synthesis maps to the slow Liberty, and the flow repairs at both ends
export CORNER                 = WC
export CORNERS                = slow fast
export SLOW_LIB_FILES         = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES         = $(BC_NLDM_LIB_FILES)
export ABC_CLOCK_PERIOD_IN_PS = 1000
export HOLD_SLACK_MARGIN      = 20

# floorplan
export CORE_UTILIZATION  = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60
