# ----------------------------------------------------------------------------
# config.mk    ORFS design settings of the search logic
# ----------------------------------------------------------------------------
# Paths count from the project's root, where run_flow.py starts make.

export DESIGN_NAME        = osc_sar
export DESIGN_NICKNAME    = osc_sar
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = logic/osc_count.sv logic/osc_sar.sv
export SDC_FILE           = flow/osc_sar/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# Repair against both kit corners at once; the platform's SLOW_LIB_FILES and
# FAST_LIB_FILES supply the Liberty of each.
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
export CORE_UTILIZATION   = 30
export CORE_ASPECT_RATIO  = 1
export PLACE_DENSITY      = 0.55

export MAKE_TRACKS        = flow/osc_sar/make_tracks.tcl
export FASTROUTE_TCL      = flow/osc_sar/fastroute.tcl

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------
# Liberty's fanout limit of 8 holds on the clock nets too: keep leaf clusters
# at 8 sinks and buffer the trunk every 100 um.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# ----------------------------------------------------------------------------
# Fill
# ----------------------------------------------------------------------------
# Fillers only; the platform's list would add its decap cells.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
