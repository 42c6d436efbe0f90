export DESIGN_NAME     = ds_ctrl
export DESIGN_NICKNAME = ds_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(abspath $(DESIGN_DIR)/../../rtl/ds_ctrl.sv)
export SDC_FILE           = $(DESIGN_DIR)/constraint.sdc
# the front end of `make ctrl`, which defines SYNTHESIS and so selects the kit cells of the
# clock paths (sg13g2_lgcp_1, sg13g2_dlhq_1, sg13g2_or2_1)
export SYNTH_HDL_FRONTEND = slang

# timing corners
# The controller runs from VIN, 1.08 to 1.32 V, so the kit's slow and fast views bound it.
export CORNERS           = slow fast
# Hold is repaired 0.1 ns past zero, so it survives the final extraction.
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# About 600 um2 of cells. The platform's power grid sets the size: its TopMetal strap pair
# needs 54 um of core each way, and its ring the 17.5 um margin. The core edges sit on the
# 0.48 um site and 3.78 um row grid. A placement density of 0.6 keeps the cells together in a
# core that is a fifth full.
export DIE_AREA      = 0 0 94 94
export CORE_AREA     = 18.24 18.9 75.84 75.6
export PLACE_DENSITY = 0.6

# tracks on the cells' grid, and a lighter global-routing adjustment to match
export MAKE_TRACKS   = $(DESIGN_DIR)/tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# clock tree
# The kit's Liberty allows a fanout of 8, on clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# fill
# Fillers without decaps, placed before detailed routing, so the router sees them.
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(DESIGN_DIR)/fill.tcl

# The slacks are read by sta.tcl, one corner at a time, so the flow's own reports are left out.
export SKIP_REPORT_METRICS = 1
