export DESIGN_NAME = sequencer
export PLATFORM = ihp-sg13g2

PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))..)
KIT_LIB_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export VERILOG_FILES = $(PROJECT_DIR)/rtl/sequencer.sv
export SDC_FILE = $(PROJECT_DIR)/flow/sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# both ends of the 1.08 to 1.32 V range, repaired together
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# the kit's fanout limit of 8 binds the clock tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export MAKE_TRACKS = $(PROJECT_DIR)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_DIR)/flow/fastroute.tcl

# fillers only: fill goes in after detailed routing, and the decaps draw Metal1 inside the row that
# the router never saw
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
