# ============================================================================
# config.mk  stock-flow design configuration of the sequencer
# ============================================================================

FLOW_DIR := $(dir $(lastword $(MAKEFILE_LIST)))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)
KIT_LIB  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# -- design ------------------------------------------------------------------
export DESIGN_NAME        = sequencer
export DESIGN_NICKNAME    = sequencer
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(ROOT_DIR)/rtl/sequencer.sv
export SDC_FILE           = $(ROOT_DIR)/flow/sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# -- corners -----------------------------------------------------------------
# The kit's own Liberty, which is newer than the copy in the platform folder
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# -- floorplan and placement -------------------------------------------------
# The platform's power grid needs a core over 54 um wide, so the registers
# sit at a low utilisation.
export CORE_UTILIZATION = 12
export PLACE_DENSITY    = 0.60

# -- clock tree --------------------------------------------------------------
# Liberty's fanout limit of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
export HOLD_SLACK_MARGIN = 0.1

# -- routing -----------------------------------------------------------------
# Tracks on the cells' own grid; the platform's miss it and slow the router.
export MAKE_TRACKS   = $(ROOT_DIR)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(ROOT_DIR)/flow/fastroute.tcl

# -- finishing ---------------------------------------------------------------
# Decap cells stay out of the fill, which comes after detailed routing. They
# are clean only when placed before it.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# -- reports -----------------------------------------------------------------
export POST_FINAL_REPORT_TCL = $(ROOT_DIR)/flow/corner_reports.tcl
