# trim_sar in the stock OpenROAD flow for ihp-sg13g2
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = trim_sar
export DESIGN_NICKNAME = trim_sar
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/trim_sar.sv)
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Both corners are repaired, and hold keeps 100 ps in hand because the flow's own
# parasitics differ from an extraction of the final layout.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Liberty's fanout limit of 8 holds on the clock tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
