# ORFS design configuration of arkpeak_logic on asap7

export FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)

export PLATFORM = asap7
export DESIGN_NAME = arkpeak_logic
export DESIGN_NICKNAME = arkpeak

# package first, as the lint and synth-check targets read it
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/arkpeak_pkg.sv \
  $(filter-out $(PROJECT_ROOT)/rtl/arkpeak_pkg.sv,$(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv)))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/arkpeak.sdc

# synthesis maps on the slow library, the later steps time both corners
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# floorplan and placement
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

# One free site beside every cell keeps the pins of neighbours apart, so the router's pin
# access no longer searches long rows of abutted cells.
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# No route reaches M6 or M7, whose tracks only enlarge the detailed router's grid. The M2
# adjustment for global routing is set in post_cts.tcl.
export MAX_ROUTING_LAYER = M5

# repair margins in ps
export SETUP_SLACK_MARGIN = 30
export HOLD_SLACK_MARGIN = 15

export OR_SEED = 7
export NUM_CORES = 8

# The bench reads neither the stage reports nor the flow's own IR drop.
export SKIP_REPORT_METRICS = 1
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =

# Port budgets follow the clock tree, so timing repair waits until the SDC has been read again
# with the tree built (post_cts.tcl). SDC_FILE is no longer set at that step.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export ARKPEAK_SDC := $(FLOW_DIR)/arkpeak.sdc
