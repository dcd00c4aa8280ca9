# savquad_logic on the stock OpenROAD flow, ihp-sg13g2
LOGIC_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LOGIC_ROOT := $(abspath $(LOGIC_DIR)/..)

export DESIGN_NAME = savquad_logic
export DESIGN_NICKNAME = savquad_logic
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(LOGIC_ROOT)/rtl/sequencer.sv $(LOGIC_ROOT)/rtl/downconverter.sv \
                       $(LOGIC_ROOT)/rtl/trim_register.sv $(LOGIC_ROOT)/rtl/savquad_logic.sv
export SDC_FILE = $(LOGIC_DIR)/constraint.sdc

# The post-CTS hook sources the SDC again under its own name, since the flow erases SDC_FILE between stages
export LOGIC_SDC = $(SDC_FILE)

# Timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(LOGIC_DIR)/make_tracks.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Clock tree, each leaf buffer within the kit's fanout of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Port delays need the built tree, so timing is repaired in the post-CTS hook instead
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(LOGIC_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1

# Routing
export FASTROUTE_TCL = $(LOGIC_DIR)/fastroute.tcl
