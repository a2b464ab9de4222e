# ---------------------------------------------------------------------------------------------------
# config.mk : wake_seq through the stock OpenROAD flow
# ---------------------------------------------------------------------------------------------------
# BERTHQUAD is set by flow/run.sh: the project's root.

# design
export DESIGN_NAME        = wake_seq
export DESIGN_NICKNAME    = wake_seq
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(BERTHQUAD)/rtl/wake_seq.sv
export SDC_FILE           = $(BERTHQUAD)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
# The flow repairs one corner unless it is given both.
LIBRARY                   = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIBRARY)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(LIBRARY)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1

# floorplan
# A 100 um core, 20 um inside the die: the platform's power ring needs that much.
export DIE_AREA           = 0 0 140 140
export CORE_AREA          = 20 20 120 120
export PLACE_DENSITY      = 0.60

# clock tree
# The cells' fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# routing
# Tracks on the cells' grid (0.48 x 0.42 on Metal1 to Metal5) and a 0.3 layer adjustment.
export MAKE_TRACKS        = $(BERTHQUAD)/flow/make_tracks.tcl
export FASTROUTE_TCL      = $(BERTHQUAD)/flow/fastroute.tcl

# fill
# Decap cells break rule M1.b.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL           = 1

# reports
# Setup and hold slack each corner, after the flow's final report.
export POST_FINAL_REPORT_TCL = $(BERTHQUAD)/flow/corner_slack.tcl

export NUM_CORES          = 2
export OR_SEED            = 1
