# Wake sequencer on sky130hd

export DESIGN_NAME = wake_sequencer
export PLATFORM    = sky130hd

FLOW_DIR    := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

# Sources
export VERILOG_FILES      = $(PROJECT_DIR)/rtl/wake_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# Slow and fast corners
CELL_LIBS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(CELL_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(CELL_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export DIE_AREA      = 0 0 60 60
export CORE_AREA     = 5.06 5.44 54.74 54.4
export PLACE_DENSITY = 0.5

# Timing repair after the tree
# The stock repair is skipped and redone in the hook once the constraints are read again
# on the built tree. SDC_FILE is unset in that stage, so the hook takes SEQUENCER_SDC.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export SEQUENCER_SDC          = $(SDC_FILE)
