# Self-test sequencer on IHP SG13G2

export DESIGN_NAME = selftest_seq
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = rtl/selftest_seq.sv
export SDC_FILE      = flow/constraint.sdc

# Corners
# Repair sees both corners, as the stock flow otherwise repairs one only. Hold is
# repaired to 0.1 ns, because the placement estimate and the final extraction differ.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The platform's tracks miss the cells' grid. These tracks and a layer adjustment
# of 0.3 route in a third of the time.
export CORE_UTILIZATION = 30
export MAKE_TRACKS      = flow/make_tracks.tcl
export FASTROUTE_TCL    = flow/fastroute.tcl

# Clock tree
# Liberty's fanout limit of 8 holds on the clock too, so leaf clusters stay at 8.
# Repair waits for the built tree, where the SDC is read again under its own name
# because the flow drops SDC_FILE by then.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = flow/post_cts.tcl
export SEQUENCER_SDC         := $(SDC_FILE)

# Route
# Fill without decap cells goes in ahead of the detailed router, which leaves it clean.
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = flow/pre_route.tcl

# Stop the detailed router after 20 iterations, so that a route that does not
# converge ends in minutes with its violations counted.
export DETAILED_ROUTE_END_ITERATION = 20
