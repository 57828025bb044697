# ==============================================================================
# config.mk : stock OpenROAD flow of the test-mode controller
# ==============================================================================

PROJECT_DIR := $(realpath $(dir $(lastword $(MAKEFILE_LIST)))/..)
LIB_DIR      = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME   = testmode
export PLATFORM      = sky130hd
export VERILOG_FILES = $(PROJECT_DIR)/rtl/testmode.sv
export SDC_FILE      = $(PROJECT_DIR)/flow/constraint.sdc

# Nothing of the run lands in the source tree or in the flow's own tree.
export WORK_HOME    = $(PROJECT_DIR)/build/flow
export FLOW_VARIANT = base
export NUM_CORES    = 2

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v56.lib

export HOLD_SLACK_MARGIN  = 0.2
export SETUP_SLACK_MARGIN = 0
export TNS_END_PERCENT    = 100

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

export DIE_AREA      = 0 0 80 80
export CORE_AREA     = 10.12 10.88 70.38 70.72
export PLACE_DENSITY = 0.50
