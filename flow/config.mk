# abbacap conversion control on ihp-sg13g2

FLOW_DIR := $(dir $(realpath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = abbacap_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)../rtl/abbacap_ctrl.sv
export SDC_FILE = $(FLOW_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# repair and report at both timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 1.0

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# Fill without decap cells. At the fast corner each decap_8 leaks 2.9 nW, and the
# decaps that filled this core leaked 1.9 uW, nearly the whole sleep budget, while
# the control switches too little at 4 MHz to need them.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Liberty allows a fanout of 8, and the clock tree must keep to it too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

