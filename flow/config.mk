FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
KIT_LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# DESIGN
export DESIGN_NAME = lofaz_encoder
export DESIGN_NICKNAME = lofaz_encoder
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(PROJECT_DIR)/rtl/lofaz_encoder.sv
export SDC_FILE = $(FLOW_DIR)/lofaz_encoder.sdc
# The flow unsets SDC_FILE after synthesis, so the timing session reads this one.
export ENCODER_SDC = $(FLOW_DIR)/lofaz_encoder.sdc
export SYNTH_HDL_FRONTEND = slang

# LIBERTY
# The kit's own views, which differ from the copies in the platform folder.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(SLOW_LIB_FILES)

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the clock net too.
export CTS_CLUSTER_SIZE = 8
export CTS_CLUSTER_DIAMETER = 50
export CTS_BUF_DISTANCE = 100

# TIMING REPAIR
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05

# ROUTING
# The platform's tracks miss the cells' grid, so ours follow it.
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Decaps are left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
