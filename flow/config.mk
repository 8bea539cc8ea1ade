# test_mode through the stock flow on ihp-sg13g2; the run script passes DESIGN_CONFIG as an absolute path
PROJECT_FLOW := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))

export DESIGN_NAME     = test_mode
export DESIGN_NICKNAME = test_mode
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_FLOW)/../rtl/test_mode.sv
export SDC_FILE           = $(PROJECT_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# repair and report both library corners, which lie outside the channel's -20 to 70 C
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6

# Liberty's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# fillers without the decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export POST_FINAL_REPORT_TCL = $(PROJECT_FLOW)/corner_slack.tcl
