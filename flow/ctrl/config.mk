# ctrl on the ihp-sg13g2 platform

export DESIGN_NAME = ctrl
export DESIGN_NICKNAME = ctrl
export PLATFORM = ihp-sg13g2

CTRL_CONFIG_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
CTRL_ROOT := $(abspath $(CTRL_CONFIG_DIR)/../..)

export VERILOG_FILES = $(CTRL_ROOT)/rtl/ctrl.sv
export SDC_FILE = $(CTRL_CONFIG_DIR)/constraint.sdc

# Floorplan
export CORE_UTILIZATION = 20
export PLACE_DENSITY = 0.60

# Repair both corners, with hold margin
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Clock tree under the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cell grid, which routes in a third of the time
export MAKE_TRACKS = $(CTRL_CONFIG_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(CTRL_CONFIG_DIR)/fastroute.tcl

# Decap cells are left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
