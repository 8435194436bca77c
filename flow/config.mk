# ----------------------------------------------------------------------------
# config.mk    Decoder design settings for the stock flow
# ----------------------------------------------------------------------------

FLOW_DIR      := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR   := $(abspath $(FLOW_DIR)/..)
KIT_LIB_DIR   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME        = decoder
export DESIGN_NICKNAME    = decoder
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(PROJECT_DIR)/logic/decoder.sv
export SDC_FILE           = $(FLOW_DIR)/decoder.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
# The slow corner is the lowest supply and the cold end of the range that the
# kit ships (1.60 V for the specification's 1.62 V). The fast one is the top
# supply at the hot end.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1

# floorplan
export DIE_AREA           = 0 0 60 60
export CORE_AREA          = 7.36 8.16 52.44 51.68
export PLACE_DENSITY      = 0.50

# routing
export MIN_ROUTING_LAYER  = met1
export MAX_ROUTING_LAYER  = met4
