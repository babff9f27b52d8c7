FLOW_SOURCES := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_SOURCES)/..)

export DESIGN_NAME = cal_sar
export DESIGN_NICKNAME = cal_sar
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/cal_sar.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_SOURCES)/constraint.sdc

# TIMING CORNERS
# The kit's own Liberty, so that every corner and synthesis use the same cell footprints.
KIT_LIB_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
# Hold is repaired with 0.1 ns to spare, because the timing of each corner on its own, after
# extraction, can differ from the flow's merged corners by some tens of ps.
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# CLOCK TREE
# The Liberty fanout limit of 8 holds on the clock too, at the leaves and at the root.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing is repaired after the tree is built, with the SDC read again and the clock propagated.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_SOURCES)/post_cts.tcl
export CAL_SAR_SDC = $(SDC_FILE)

# ROUTING
# The platform's own tracks are off the cells' grid.
export MAKE_TRACKS = $(FLOW_SOURCES)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_SOURCES)/fastroute.tcl
# fill without the platform's decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
