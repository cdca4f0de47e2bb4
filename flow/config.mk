# Control logic on sky130hd

export DESIGN_NAME = pll_ctrl
export DESIGN_NICKNAME = pll_ctrl
export PLATFORM = sky130hd

export FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
export PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SDC_FILE = $(FLOW_DIR)/pll_ctrl.sdc

# POST_CTS_TCL sources the constraints again, and SDC_FILE is unset by then
export LOGIC_SDC = $(SDC_FILE)

# Slow and fast corners of the kit's own Liberty
# The slow corner is timed at both ends of the temperature range, because at 1.60 V the cold
# Liberty is the slower for most paths. The kit has no Liberty above 100 C, so 125 C is not timed.
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow_hot slow_cold fast
export SLOW_HOT_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export SLOW_COLD_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Extraction rules of each corner, from the kit's OpenRCX decks
# The decks carry no temperature, so both slow corners take the max deck.
KIT_RCX_DIR = $(PDK_ROOT)/sky130A/libs.tech/openlane
export SLOW_HOT_RCX_RULES = $(KIT_RCX_DIR)/rules.openrcx.sky130A.max.calibre
export SLOW_COLD_RCX_RULES = $(KIT_RCX_DIR)/rules.openrcx.sky130A.max.calibre
export FAST_RCX_RULES = $(KIT_RCX_DIR)/rules.openrcx.sky130A.min.calibre

# At 35% the router spent 12 minutes clearing 7 met1 violations, so leave it more room
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55

export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Repair timing once the tree is built, against the constraints read afresh
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# Worst slack of each corner on its own, after the final report
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
