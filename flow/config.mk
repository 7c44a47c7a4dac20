# ----------------------------------------------------------------------
# config.mk   Controller through the stock sky130hd flow
# ----------------------------------------------------------------------

FLOW_SOURCE := $(abspath $(dir $(DESIGN_CONFIG)))
CELL_LIB    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design
export DESIGN_NAME        = controller
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(FLOW_SOURCE)/../rtl/controller.sv
export SDC_FILE           = $(FLOW_SOURCE)/controller.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
# The slow corner is the kit's 1.6 V view at -40 C, slower on this logic
# than its 1.6 V view at 100 C, and below the stage's 1.7 V supply.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(CELL_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(CELL_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.3

# Floorplan
export DIE_AREA           = 0 0 60 60
export CORE_AREA          = 5 5 55 55
export PLACE_DENSITY      = 0.4
