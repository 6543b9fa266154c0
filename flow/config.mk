# The wrapper logic of tcam16x16 through the stock OpenROAD flow on ihp-sg13g2.
# Read by flow/run.sh (DESIGN_CONFIG); FLOW_DIR, FLOW_RTL and FLOW_TOP come from there.
# The macro is not in this design: its pins are ports of the wrapper.

export DESIGN_NAME     = $(FLOW_TOP)
export DESIGN_NICKNAME = tcam_wrap
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(sort $(wildcard $(FLOW_RTL)/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# Slow and fast Liberty both, so that the flow repairs setup and hold at each; the platform's
# SLOW_LIB_FILES (1.08 V, 125 C) and FAST_LIB_FILES (1.32 V, -40 C) stand as they are.
export CORNERS = slow fast
# hold is repaired 0.1 ns past zero: the flow times without extracted parasitics
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# A small block (149 flops, about 860 cells placed): 40% at synthesis (56% once routed) routes
# cleanly on Metal2 to Metal5; 55% routed too, in 1.7 times the CPU time and with hold at the
# fast corner 0.10 ns in place of 0.12 ns.
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# Liberty's max fanout of 8 binds the clock tree too: leaf clusters of 8, and buffers at the
# H-tree's branch points (at 100 um the root drove all 16 leaf buffers, a fanout of 16).
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# Tracks on the cells' grid (0.48 um in x, 0.42 um in y, Metal1 to Metal5) and a layer
# adjustment of 0.3 for the global router.
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fillers only: no decap cells.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export TNS_END_PERCENT = 100
