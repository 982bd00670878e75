FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = iw_strobe
export DESIGN_NICKNAME = iw_strobe
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/iw_strobe.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# the smallest cells leak least; the strobe's period is 227 us at the shortest
export ABC_AREA = 1
export ABC_CLOCK_PERIOD_IN_PS = 227000000
export DONT_USE_CELLS += sg13g2_nand2_2 sg13g2_inv_2 sg13g2_and2_2 sg13g2_nor2_2 sg13g2_a21oi_2 sg13g2_buf_2

# time both ends of the supply and temperature range
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# a handful of cells: the smallest core that takes the stock grid's straps
export DIE_AREA = 0 0 120.96 120.96
export CORE_AREA = 17.28 17.01 103.68 103.95
export PLACE_DENSITY = 0.5

# liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# no decap cells: they only leak
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# the stock global route step redefines the clock without its waveform: restore it
export STROBE_SDC = $(FLOW_DIR)/constraint.sdc
export POST_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/restore_clock.tcl
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
