# Kasdel acknowledge logic on the ihp-sg13g2 platform

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = aer_ack
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/aer_ack.sv)
export SDC_FILE = $(FLOW_DIR)/aer_ack.sdc

# The die is far larger than the cells need, because the stock power grid's
# TopMetal1 straps did not fit a core 45 um wide.
export DIE_AREA = 0 0 120 120
export CORE_AREA = 17.5 17.5 102.5 102.5
export PLACE_DENSITY = 0.6

# both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# The port budgets count from the built tree, so CTS leaves timing repair
# to post_cts.tcl, which reads the SDC again. SDC_FILE is unset by then.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export AER_ACK_SDC = $(SDC_FILE)

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing grid
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# no decap cells among the fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# per-corner slack for run.tcl
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
