# Band search in sg13g2_stdcell, run with the flow's own Makefile (benches/search_flow.py)
export DESIGN_NAME = band_search
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(BAND_SEARCH_ROOT)/logic/band_search.sv
export SDC_FILE      = $(BAND_SEARCH_ROOT)/flow/constraint.sdc
export BAND_SEARCH_SDC = $(SDC_FILE)

# both corners in the flow's repair, from the kit's own Liberty
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.2

# floorplan
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.60

# clock tree and repair after it
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(BAND_SEARCH_ROOT)/flow/post_cts.tcl

# routing grid and layer adjustment
export MAKE_TRACKS = $(BAND_SEARCH_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(BAND_SEARCH_ROOT)/flow/fastroute.tcl

# fill, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
