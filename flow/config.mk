# tline_ctrl on the stock ORFS flow

export DESIGN_NAME     = tline_ctrl
export DESIGN_NICKNAME = tline_ctrl
export PLATFORM        = ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

# read the RTL through slang
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/tline_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/tline_ctrl.sdc

# time and repair at both Liberty corners
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# size a small core
export CORE_UTILIZATION  = 45
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY     = 0.60

# leave a free site beside every cell
# Pin access searches each run of abutting cells as one group, which took half of its time.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# keep the clock tree within Liberty's fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# put the tracks on the cells' grid
export MAKE_TRACKS   = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# fill without the platform's decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# set the activity for the final power report
export PRE_FINAL_REPORT_TCL = $(FLOW_DIR)/activity.tcl
