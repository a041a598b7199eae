FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell

# DESIGN
export DESIGN_NAME = divider
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(PROJECT_DIR)/rtl/divider.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE ?= $(FLOW_DIR)/constraint.sdc

# One thread, because with a thread for each core the global placer spent four CPU-minutes
# waiting on a loaded machine
export NUM_CORES = 1

# CORNERS
export LIB_FILES = $(STDCELL_LIB)_typ_1p20V_25C.lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05

# FLOORPLAN
# The platform's TopMetal1 straps need a core wider than about 44 um, which the divider
# reaches only at low utilisation (pdngen stops with PDN-0185 at 30%)
export CORE_UTILIZATION = 10
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTE
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
# Filler only, without the platform's decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
