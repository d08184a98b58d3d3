FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
PDK_ROOT ?= /opt/pdk
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = vhr_ctrl
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/vhr_ctrl.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# results, logs and reports stay under build/
export WORK_HOME    = $(PROJECT_DIR)/build/flow
export FLOW_VARIANT = base
export NUM_CORES    = 2

# states as written: the reset recovery of the state register relies on its encoding
export SYNTH_ARGS = -nofsm

# the kit's own Liberty, timed and repaired at both corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES      = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# floorplan: no core ring, so only a thin margin
export CORE_UTILIZATION = 30
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.60
export PDN_TCL          = $(FLOW_DIR)/pdn.tcl

# the platform's tracks miss the cells' grid (site 0.48 x 3.78)
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# port budgets count from the built tree: the SDC is read again after CTS, then timing is repaired
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export CTRL_SDC_FILE          = $(SDC_FILE)

export HOLD_SLACK_MARGIN = 0.1

# no decap cells in the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
