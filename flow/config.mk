# ---------------------------------------------------------------------------
# config.mk: stock OpenROAD flow settings for patiq_ctrl
# ---------------------------------------------------------------------------
export DESIGN_NAME        = patiq_ctrl
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(DESIGN_DIR)/../rtl/patiq_ctrl.sv
export SDC_FILE           = $(DESIGN_DIR)/patiq_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at both ends of the library rather than at typical
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.1

# floorplan and placement
export CORE_UTILIZATION   = 40
export PLACE_DENSITY      = 0.6

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# The platform's tracks miss the cells' grid, which slows detailed routing.
export MAKE_TRACKS        = $(DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL      = $(DESIGN_DIR)/fastroute.tcl

# no decap cells in the fill
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
