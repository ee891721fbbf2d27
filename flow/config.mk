export DESIGN_NAME = bretrim_decoder
export PLATFORM    = sky130hd

FLOW_DESIGN_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
PROJECT_DIR     := $(patsubst %/,%,$(dir $(FLOW_DESIGN_DIR)))

export VERILOG_FILES = $(PROJECT_DIR)/rtl/bretrim_decoder.sv
export SDC_FILE      = $(FLOW_DESIGN_DIR)/bretrim_decoder.sdc

# The SDC is sourced again after the clock tree, once SDC_FILE is gone.
export BRETRIM_SDC   = $(SDC_FILE)

# CORNERS
# The platform gives only the typical Liberty, which synthesis still uses.
# ss_n40C_1v60 is the slower of the two 1.60 V slow libraries. On the routed
# decoder its latest output arrives 2.54 ns after the clock edge, against
# 2.25 ns with ss_100C_1v60 (flip-flop clock to Q 1.31 against 1.12 ns),
# because at this low supply the cells are slower cold than hot.
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
# 1.95 V stands in for the core's 1.98 V maximum.
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION = 30

# buffer_ports picks clkdlybuf4s15_1 by itself, a delay cell that gives 1 ns
# edges into the switch row at the slow corner.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_4

# TIMING REPAIR
export HOLD_SLACK_MARGIN = 0.1

# Repair after the tree runs in post_cts.tcl, after the SDC has moved the port
# budgets onto the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DESIGN_DIR)/post_cts.tcl

# conb_1 beside some cells breaks npc.2, so every step that legalises pads it first.
export PRE_DETAIL_PLACE_TCL  = $(FLOW_DESIGN_DIR)/padding.tcl
export PRE_CTS_TCL           = $(FLOW_DESIGN_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL  = $(FLOW_DESIGN_DIR)/padding.tcl
