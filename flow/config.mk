export FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)

# DESIGN
export DESIGN_NAME = nahvel_ctrl
export DESIGN_NICKNAME = nahvel_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/nahvel_ctrl.sv
export VERILOG_INCLUDE_DIRS = $(PROJECT_ROOT)/rtl
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/nahvel_ctrl.sdc

# Every result, log and report stays in the build tree.
export WORK_HOME ?= $(PROJECT_ROOT)/build/flow

# SYNTHESIS
# Yosys's own ABC pass is left out because it maps the counters' adders into slow ripple
# chains. The flow would read ABC's clock period from the SDC's first -period, a Tcl variable
# there, so the reference period is given here.
export SYNTH_ARGS = -noabc
export ABC_CLOCK_PERIOD_IN_PS = 10000

# The kit's full adders are slow in series, and the popcount of the late history chains four
# of them ahead of the band and trim decode, so ABC maps the adders from gates instead.
export ADDER_MAP_FILE :=

# CORNERS
PDK_ROOT ?= /opt/pdk
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Extraction rules of the bench's own timing: the largest RC at the slow corner, the least at
# the fast one
RCX_DIR = $(PDK_ROOT)/sky130A/libs.tech/openlane
export SLOW_RCX_RULES = $(RCX_DIR)/rules.openrcx.sky130A.max.calibre
export FAST_RCX_RULES = $(RCX_DIR)/rules.openrcx.sky130A.min.calibre

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55

# REPAIR AND ROUTING
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100
export OR_SEED = 1
export NUM_CORES ?= 2

# Pin access runs once, in the global route stage, and the detailed router reuses its points,
# since on this kit pin access takes about as long as the routing itself. Antennas are repaired
# with a margin after global routing, and after detailed routing only where one remains.
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/pin_access.tcl
export DETAILED_ROUTE_ARGS = -no_pin_access -or_seed $(OR_SEED) -verbose 1
export POST_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/antenna_margin.tcl
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
export POST_DETAIL_ROUTE_TCL = $(FLOW_DIR)/antenna_repair.tcl
