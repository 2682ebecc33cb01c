# =============================================================================
# config.mk  ORFS settings of the mode sequencer
# =============================================================================

export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM        = sky130hd

# -----------------------------------------------------------------------------
# Sources
# -----------------------------------------------------------------------------

DESIGN_FOLDER := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export VERILOG_FILES      = $(abspath $(DESIGN_FOLDER)/../rtl/sequencer.sv)
export SDC_FILE           = $(DESIGN_FOLDER)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------

# Repair runs against both corners at once. These are the slow and fast
# Liberty views that sign-off times the kit's standard cells with.
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# -----------------------------------------------------------------------------
# Floorplan and placement
# -----------------------------------------------------------------------------

export CORE_UTILIZATION  = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60

# -----------------------------------------------------------------------------
# Timing repair
# -----------------------------------------------------------------------------

export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN  = 0.1
export TNS_END_PERCENT    = 100
