# ==============================================================================
# config.mk : ORFS design configuration of nelba_ctrl
# ==============================================================================

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
KIT_LIBS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME        = nelba_ctrl
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(FLOW_DIR)/../nelba_ctrl.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# The kit's own Liberty replaces the platform's older copy, so that the flow
# times the same views as the rest of the project. Both corners are repaired.

export TYP_LIB_FILES  = $(KIT_LIBS)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(KIT_LIBS)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIBS)/sg13g2_stdcell_fast_1p32V_m40C.lib
export CORNERS        = slow fast

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# The margin holds the platform's power ring. The core is close to the least
# that the platform's grid accepts, because its TopMetal1 stripe pair needs
# 53.6 um of core width, offset included. The corners sit on the site grid.

export DIE_AREA    = 0 0 100 100
export CORE_AREA   = 20.16 22.68 79.68 79.38
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# ------------------------------------------------------------------------------
# Place, clock tree and route
# ------------------------------------------------------------------------------
# Liberty's fanout limit of 8 binds the clock tree's leaves too.

export PLACE_DENSITY     = 0.65
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
export FASTROUTE_TCL     = $(FLOW_DIR)/fastroute.tcl

# Hold is repaired to 0.1 ns, so that the slack stays positive after the
# final extraction and the 5 % derate.
export HOLD_SLACK_MARGIN = 0.1

# Fill is placed after detailed routing, and the decap cells carry Metal1
# shapes across the row where signal wires may run, so they are left out.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
