ANTIL_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = antil_cal
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(ANTIL_ROOT)/rtl/antil_cal.sv
export SDC_FILE = $(ANTIL_ROOT)/flow/antil_cal.sdc

# the flow unsets SDC_FILE before the clock tree hook runs
export ANTIL_SDC = $(ANTIL_ROOT)/flow/antil_cal.sdc

# map against the count clock, not the first period in the sdc
export ABC_CLOCK_PERIOD_IN_PS = 6667

# library corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
# the core corner sits on the 0.48 by 0.42 track grid and leaves room for the
# power ring outside the core; 140 um keeps the cells near 45 per cent of it
export DIE_AREA = 0 0 180.48 180.18
export CORE_AREA = 20.16 20.16 160.32 160.02
export PLACE_DENSITY = 0.60

# flow hooks, written by run_flow.sh next to the results
ANTIL_HOOKS = $(WORK_HOME)/hooks
export MAKE_TRACKS = $(ANTIL_HOOKS)/make_tracks.tcl
export POST_CTS_TCL = $(ANTIL_HOOKS)/post_cts.tcl

# clock tree
# liberty caps fanout at 8, which binds the clock nets as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repair
# repair runs in the post-tree hook once the port delays follow the tree
export SKIP_CTS_REPAIR_TIMING = 1
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# routing
export FASTROUTE_TCL =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# filler goes in after routing, where decap cells break the design rules on this kit
export FILL_CELLS = sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1
