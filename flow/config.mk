# ---------------------------------------------------------------------------
# config.mk            ORFS configuration of the sequencer
# ---------------------------------------------------------------------------

# SEQ_ROOT is the project's root, set by scripts/seq_flow.py
export DESIGN_NAME        = tresa_seq
export DESIGN_NICKNAME    = tresa_seq
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(SEQ_ROOT)/rtl/tresa_seq.sv
export SDC_FILE           = $(SEQ_ROOT)/flow/tresa_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES          = $(SLOW_LIB_FILES)

# Floorplan and placement
export CORE_UTILIZATION   = 40
export PLACE_DENSITY      = 0.65

# Tracks on the cells' grid, and less of each routing layer for global routing
export MAKE_TRACKS        = $(SEQ_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL      = $(SEQ_ROOT)/flow/fastroute.tcl

# Clock tree; the Liberty fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100
export HOLD_SLACK_MARGIN  = 0.25

# Decap cells are left out of the fill
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
