# ------------------------------------------------------------------------------
# config.mk    OpenROAD flow settings for the test sequencer
# ------------------------------------------------------------------------------

FLOW_DIR    := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)..)
CELL_LIBS   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---- Design ------------------------------------------------------------------

export DESIGN_NAME        = sustz_sequencer
export DESIGN_NICKNAME    = sustz_sequencer
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(PROJECT_DIR)/rtl/sustz_sequencer.sv
export SDC_FILE           = $(FLOW_DIR)sustz_sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# ---- Floorplan ---------------------------------------------------------------

export DIE_AREA      = 0 0 60 60
export CORE_AREA     = 5 5 55 55
export PLACE_DENSITY = 0.5

# ---- Corners -----------------------------------------------------------------
# Repair sees both corners, so hold is fixed against the fast Liberty as well.

export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(CELL_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(CELL_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05
