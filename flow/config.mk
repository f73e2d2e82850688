# ------------------------------------------------------------------------------
# config.mk : OpenROAD flow settings of pa_ctrl on sky130hd
# ------------------------------------------------------------------------------

PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
LIB_DIR     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = pa_ctrl
export DESIGN_NICKNAME = pa_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/pa_ctrl.sv
export SDC_FILE      = $(PROJECT_DIR)/flow/pa_ctrl.sdc

# ==============================================================================
# Floorplan
# ==============================================================================

# A fixed 50 um core, because a utilisation target on a block this small
# leaves too little core for the met4 straps of the power grid.
export DIE_AREA  = 0 0 70 70
export CORE_AREA = 10.12 10.88 60.26 59.84

# ==============================================================================
# Corners
# ==============================================================================

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Hold is repaired to 0.2 ns, so that the 5 % derate of flow/slack.tcl still
# leaves it positive at the fast corner.
export HOLD_SLACK_MARGIN = 0.2
