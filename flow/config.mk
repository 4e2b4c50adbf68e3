# sar_ctrl flow configuration

export DESIGN_NAME = sar_ctrl
export PLATFORM = ihp-sg13g2

FLOW_SOURCE := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

export VERILOG_FILES = $(FLOW_SOURCE)/../rtl/sar_ctrl.sv
export SDC_FILE = $(FLOW_SOURCE)/constraint.sdc

# Repair at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Keep the clock tree within the library's fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Put the tracks on the cells' grid and route with less layer adjustment
export MAKE_TRACKS = $(FLOW_SOURCE)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_SOURCE)/fastroute.tcl

# Fill without decaps, which detailed routing does not clear
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 1
