# Trim SAR on sg13g2_stdcell

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_DIR)..)

export DESIGN_NAME = sar_trim
export DESIGN_NICKNAME = sar_trim
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sar_trim.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)constraint.sdc

# timing at the slow and fast libraries together
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# The core is 60 um wide, because the platform's TopMetal2 straps need about 54 um.
export DIE_AREA = 0 0 105 105
export CORE_AREA = 22.5 22.5 82.5 82.5
export PLACE_DENSITY = 0.5

# routing tracks on the cells' own grid
export MAKE_TRACKS = $(FLOW_DIR)make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl

# Fill with filler cells only, because decap cells placed as fill after routing are not clean here.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# The Liberty fanout limit of 8 holds on the clock tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair timing after the tree in a script of our own, which reads the constraints again with the tree
# built. The flow unsets SDC_FILE by then, so the path goes under another name.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)post_cts.tcl
export SAR_SDC_FILE = $(SDC_FILE)

# worst slack at each corner
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)corner_slack.tcl
