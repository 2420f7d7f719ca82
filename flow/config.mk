# ocafracmult_ctrl on asap7

export PLATFORM = asap7
export DESIGN_NAME = ocafracmult_ctrl
export DESIGN_NICKNAME = ocafracmult_ctrl

# Sources and constraints from the project, handed over by run.sh
export VERILOG_FILES = $(FLOW_RTL)
export SDC_FILE = $(FLOW_SDC)
export SYNTH_HDL_FRONTEND = slang

# Synthesise at the slow corner and repair at both
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 20

# Repair after the tree with the SDC read again, so that port budgets see the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# Floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60
