# trim_sar on IHP SG13G2 (sg13g2_stdcell) with OpenROAD-flow-scripts.
# Run by benches/flow.sh (make flow); build output under build/flow.
export DESIGN_NAME     = trim_sar
export DESIGN_NICKNAME = trim_sar
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(DESIGN_DIR)/../rtl/trim_sar.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(DESIGN_DIR)/constraint.sdc
# the same SDC, read again after the clock tree (ORFS unsets SDC_FILE by then)
export WIGTRIM_SDC        = $(DESIGN_DIR)/constraint.sdc

# Repair and judge both Liberty corners: slow 1.08 V 125 C, fast 1.32 V -40 C.
export CORNERS = slow fast

# A tiny block (about 30 flip-flops, 3,000 um2 of cells): a core of 24 rows
# of 193 sites (39% used after timing repair, room for the hold buffers) and a
# margin of 17.76 um by 18.90 um that holds the TopMetal power ring. Die and
# core edges lie on the cells' grid (0.48 um by 0.42 um).
export DIE_AREA      = 0 0 128.16 128.52
export CORE_AREA     = 17.76 18.90 110.40 109.62
export PLACE_DENSITY = 0.60

# Tracks on the cells' grid (site 0.48 um, row 3.78 um = 9 x 0.42 um) and a
# global-route layer adjustment of 0.3 (MAKE_TRACKS sets both; no FASTROUTE_TCL).
export MAKE_TRACKS              = $(DESIGN_DIR)/tracks.tcl
export FASTROUTE_TCL            =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# Clock tree: the Liberty fanout limit of 8 binds the tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair after the tree is done in POST_CTS_TCL with the SDC read
# again on the built tree; hold is repaired with 100 ps to spare at both corners.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(DESIGN_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1
export TNS_END_PERCENT        = 100

# Filler without decaps, placed before detailed routing so that the router
# sees them (PRE_DETAIL_ROUTE_TCL); the flow's own fill step then finds no gap.
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(DESIGN_DIR)/fill.tcl

# Two cores at most.
export NUM_CORES = 2
