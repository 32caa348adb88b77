FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LIB_DIR := $(FLOW_HOME)/platforms/ihp-sg13g2/lib

# DESIGN
export DESIGN_NAME = selftest_seq
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(FLOW_DIR)/../rtl/selftest_seq.sv
export SDC_FILE = $(FLOW_DIR)/selftest_seq.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc
export ABC_CLOCK_PERIOD_IN_PS = 10000

# CORNERS
# Both corners are loaded, so that repair sees setup at slow and hold at fast.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# CLOCK TREE
# The cells' fanout limit of 8 binds the tree as well. Only the smallest buffer: at ff_hot
# a buf_4 leaks 20 nA and a buf_1 6 nA, and the sequencer's current into VDDD with CLK stopped
# counts in the IP's power-down current; at 100 MHz the tree needs no more drive.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_BUF_LIST = sg13g2_buf_1

# ROUTING
# The platform's tracks miss the cell grid; these pitches follow it.
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Decap cells placed before detailed routing break it, so only fillers.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
