# adc_logic on sg13g2_stdcell at 1.2 V, for the stock flow in $(FLOW_HOME)

export DESIGN_NAME = adc_logic
export PLATFORM = ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

ifeq ($(WORK_HOME),)
  $(error WORK_HOME must name the run folder, so that nothing is written beside the flow)
endif

export NUM_CORES = 2

# sources
export VERILOG_FILES = $(addprefix $(PROJECT_DIR)/rtl/,adc_logic.sv conversion_control.sv decimator.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# The SDC is sourced again after the clock tree, when SDC_FILE is no longer set.
export ADC_LOGIC_SDC = $(SDC_FILE)

# corners
# Slow and fast bound the timing, and the typical corner gives the power at 1.2 V.
export CORNERS = slow fast typ
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# floorplan
# The second-order sum and its scaling took the cells from 3,700 to 9,800 um2
# after synthesis, which no longer fit the old 92 by 91 um core. The core is now
# 313 sites by 40 rows, about 44% full before the tree and the repairs.
export DIE_AREA = 0 0 198.24 204.12
export CORE_AREA = 24.0 26.46 174.24 177.66
export PLACE_DENSITY = 0.55

# clock tree
# Liberty's fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repair
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1

# routing
# Fill goes in after detailed routing, so the decap cells are kept out of it.
export FILL_CELLS = sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1

# Tcl hooks
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
