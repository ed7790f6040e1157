# ============================================================================
#  config.mk    stock OpenROAD flow settings for the sequencer
# ============================================================================

export DESIGN_NAME     = tyrsleep_seq
export DESIGN_NICKNAME = tyrsleep_seq
export PLATFORM        = ihp-sg13g2

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export VERILOG_FILES = $(FLOW_DIR)../rtl/tyrsleep_seq.sv
export SDC_FILE      = $(FLOW_DIR)constraint.sdc

# The flow unsets SDC_FILE before CTS, so the repair after CTS and the corner
# report read the constraints under a name of their own.
export SEQ_SDC_FILE  = $(FLOW_DIR)constraint.sdc

# ----------------------------------------------------------------------------
#  Synthesis
# ----------------------------------------------------------------------------

# Yosys would recode the state one-hot, with one flop reset to 1. The RTL
# encoding is kept, so WAKE stays the all-zero reset code.
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS         = -nofsm

# ----------------------------------------------------------------------------
#  Corners
# ----------------------------------------------------------------------------

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.25
export SETUP_SLACK_MARGIN = 0.1

# ----------------------------------------------------------------------------
#  Floorplan
# ----------------------------------------------------------------------------

# The core follows the synthesised cell area at 40% utilisation, and the
# margin holds the power ring. The grid is the project's own, because the
# stock one needs a core over 54 um wide, far more than the logic takes.
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 10
export PLACE_DENSITY     = 0.6
export PDN_TCL           = $(FLOW_DIR)pdn.tcl

# tracks on the cells' grid
export MAKE_TRACKS   = $(FLOW_DIR)tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl

# ----------------------------------------------------------------------------
#  Clock tree
# ----------------------------------------------------------------------------

# The Liberty fanout limit of 8 binds the leaves of the tree too
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)post_cts.tcl

# ----------------------------------------------------------------------------
#  Fill and reports
# ----------------------------------------------------------------------------

# fill cells only, no decap
export FILL_CELLS            = sg13g2_fill_1 sg13g2_fill_2
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)corner_report.tcl
