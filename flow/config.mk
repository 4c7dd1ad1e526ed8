# rx_logic on ASAP7

export DESIGN_NAME = rx_logic
export PLATFORM = asap7

COAST_FLOW := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
COAST_RTL ?= $(COAST_FLOW)/../rtl
export VERILOG_FILES = $(sort $(wildcard $(COAST_RTL)/*.sv))
export SDC_FILE = $(COAST_FLOW)/rx_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# Synthesise on the slow library, time and repair at both ends
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 20

# Floorplan and placement
export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

# Slack of each corner on its own, beside the stock report's worst of both
export POST_FINAL_REPORT_TCL = $(COAST_FLOW)/corner_slack.tcl

# Setup slack estimate after the clock tree and its repair, on which the flow bench may stop before routing
export POST_CTS_TCL = $(COAST_FLOW)/cts_slack.tcl

# Global routing has already found every pin's access points and stored them in the database, so the
# detailed router takes those instead of repeating pin access (about 570 CPU seconds); the rest are the
# flow's own arguments
export DETAILED_ROUTE_ARGS = -no_pin_access -droute_end_iter 64 -drc_report_iter_step 5 -verbose 1
