# ------------------------------------------------------------------------------
# config.mk   ORFS design configuration of the control logic
# ------------------------------------------------------------------------------

PROJECT := $(abspath $(dir $(DESIGN_CONFIG))/..)

# ==============================================================================
# Design
# ==============================================================================

export DESIGN_NAME        = mundcc_control
export DESIGN_NICKNAME    = mundcc_control
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT)/rtl/mundcc_control.sv $(PROJECT)/rtl/mundcc_control_answer.sv
export SDC_FILE           = $(PROJECT)/flow/constraint.sdc

# The enum-typed state needs the slang frontend.
export SYNTH_HDL_FRONTEND = slang

# ==============================================================================
# Corners
# ==============================================================================
# Repair runs against both sign-off corners, with some hold margin because the
# flow times them in one session and sign-off reads them one at a time.

export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# ==============================================================================
# Floorplan and placement
# ==============================================================================

export CORE_UTILIZATION   = 30
export PLACE_DENSITY      = 0.60

# ==============================================================================
# Clock tree
# ==============================================================================
# Liberty limits every net of the kit to a fanout of 8, the clock tree too.

export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# ==============================================================================
# Routing
# ==============================================================================
# The platform's tracks miss the cells' grid, so the flow gets its own.

export MAKE_TRACKS        = $(PROJECT)/flow/make_tracks.tcl
export FASTROUTE_TCL      = $(PROJECT)/flow/fastroute.tcl

# Decap cells are left out of the fill to keep detailed routing clean.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
