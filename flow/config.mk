FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
RTL_DIR := $(abspath $(FLOW_DIR)/../rtl)
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = fc_ctrl
export DESIGN_NICKNAME = fc_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(sort $(wildcard $(RTL_DIR)/*.sv))
export SDC_FILE = $(FLOW_DIR)/fc_ctrl.sdc
export FC_SDC = $(SDC_FILE)
export SYNTH_HDL_FRONTEND = slang

# The platform's adder map builds ripple chains of fa and ha cells, which missed the tap250
# counters at the slow corner, so ABC maps the adders.
export ADDER_MAP_FILE :=

# CORNERS
# The kit has no view at 1.71 V or 110 C. Slow is ss at 1.60 V and 100 C, the nearest hot
# view, and fast is ff at 1.95 V and -40 C, the nearest cold one above 1.89 V.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40

# CLOCK TREE
# Port delays count from the built tree, so the SDC is read again before the repair.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# ROUTING
# Pin access took most of the routing time with three access points a pin. One is enough at
# this density, and the detailed router reuses the global router's, so it runs once.
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/global_route.tcl
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/detail_route.tcl
export DETAILED_ROUTE_ARGS = -or_seed $(OR_SEED) -no_pin_access -verbose 1

# REPORTS
# The bench times the routed block itself, so the flow's own metrics and drop analysis are left out.
export SKIP_REPORT_METRICS = 1
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =

# RUN
# One thread: on this block a second one cost more CPU time than it saved in wall time.
export NUM_CORES = 1
export OR_SEED = 7
