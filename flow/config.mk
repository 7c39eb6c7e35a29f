# =============================================================================
# config.mk  -  wurl_ramp_seq on the kit's OpenROAD flow
# =============================================================================

export DESIGN_NAME        = wurl_ramp_seq
export DESIGN_NICKNAME    = wurl_ramp_seq
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/wurl_ramp_seq.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export NUM_CORES          = 2

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------

export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------
# The power ring needs a core of 100 um or more, 20 um inside the die. The
# core's corners lie on the site grid (0.48 by 3.78 um), where the floorplan
# would otherwise move them inwards.

export DIE_AREA    = 0 0 140.64 147.42
export CORE_AREA   = 20.16 22.68 120.48 124.74
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/make_tracks.tcl

# -----------------------------------------------------------------------------
# Place, clock tree and route
# -----------------------------------------------------------------------------

export PLACE_DENSITY          = 0.45
export GPL_TIMING_DRIVEN      = 0
export GPL_ROUTABILITY_DRIVEN = 0

# Liberty's fanout limit of 8 holds for the clock tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export FASTROUTE_TCL    = $(PROJECT_ROOT)/flow/fastroute.tcl

# Decap cells break M1.b, so the filler list holds fill cells alone.
export FILL_CELLS       = sg13g2_fill_1 sg13g2_fill_2

# -----------------------------------------------------------------------------
# Reports
# -----------------------------------------------------------------------------

export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/final_report.tcl
