# plavon_ready on the stock ORFS flow for ihp-sg13g2
PLAVON_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = plavon_ready
export DESIGN_NICKNAME = plavon_ready
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PLAVON_FLOW)/../rtl/plavon_ready.sv
export SDC_FILE = $(PLAVON_FLOW)/plavon_ready.sdc
export SYNTH_HDL_FRONTEND = slang

# timing corners
# The stock flow repairs a single corner, so both extremes are given, from the kit's own Liberty.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# The block has about twenty cells. The core is sized for the platform's power ring and its
# TopMetal stripes rather than for the cells.
export DIE_AREA = 0 0 110 110
export CORE_AREA = 20 20 90 90
export PLACE_DENSITY = 0.3

# clock tree
# Liberty limits every net to a fanout of 8, the clock tree included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export MAKE_TRACKS = $(PLAVON_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(PLAVON_FLOW)/fastroute.tcl

# Fill without decap cells, placed ahead of detailed routing.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export PRE_DETAIL_ROUTE_TCL = $(PLAVON_FLOW)/fill.tcl
