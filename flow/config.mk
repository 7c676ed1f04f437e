export DESIGN_NAME = laktrim_cal
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/laktrim_cal.sv
export SDC_FILE = $(DESIGN_DIR)/laktrim_cal.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# repair at both Liberty corners, slow for setup and fast for hold
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Liberty caps fanout at 8, and the clock tree with it
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
