# qseq through the kit's stock OpenROAD-flow-scripts (platform ihp-sg13g2), from flow/run.sh, which sets
# QMOD_ROOT (the project's root) and runs the flow in a build folder outside the sources.
export DESIGN_NAME     = qseq
export DESIGN_NICKNAME = qseq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(QMOD_ROOT)/rtl/qseq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(QMOD_ROOT)/flow/qseq.sdc

# Timing at the standard-cell library's two corners, slow (1.08 V, 125 C) and fast (1.32 V, -40 C): the
# Liberty corners of sg13g2_stdcell, not the modulator's analog corners (the qmod.limits.toml corners).
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# About 20 cells, but the platform's grid needs a core more than 54 um across for its TopMetal2 straps:
# 59.5 x 56.7 um (124 sites, 15 rows), with the platform's 17.5 um margin for its rings.
export DIE_AREA  = 0 0 95.04 95.76
export CORE_AREA = 17.76 18.90 77.28 75.60
export PLACE_DENSITY    = 0.6

# The platform's tracks miss the cells' grid: 0.48 in x and 0.42 in y on Metal1 to Metal5.
export MAKE_TRACKS   = $(QMOD_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(QMOD_ROOT)/flow/fastroute.tcl

# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# No decap cells in the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
