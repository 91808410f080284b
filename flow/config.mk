# ------------------------------------------------------------------
# config.mk  ORFS settings of cisar_ctrl on sg13g2_stdcell
# ------------------------------------------------------------------

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

# ------------------------------------------------------------------
# Design
# ------------------------------------------------------------------

export DESIGN_NAME        = cisar_ctrl
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/cisar_ctrl.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------
# Corners and margins
# ------------------------------------------------------------------

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# The flow repairs hold with both corners in one session, and the
# routed slack is read with one corner at a time, so hold is repaired
# to a margin.
export HOLD_SLACK_MARGIN = 0.2

# ------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------

export CORE_UTILIZATION = 55
export PLACE_DENSITY    = 0.7
export MAKE_TRACKS      = $(FLOW_DIR)/tracks.tcl

# ------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------

# Liberty's fanout limit of 8 holds on the clock nets as well. At a
# buffer distance of 100 um the root drove all 16 leaf buffers, so the
# distance is halved to give the tree a middle level.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# ------------------------------------------------------------------
# Routing and fill
# ------------------------------------------------------------------

export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# plain fill only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
