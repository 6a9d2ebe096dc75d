# The folder of this file, whichever folder make runs in
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export PLATFORM    = asap7
export DESIGN_NAME = soartx_logic

export VERILOG_FILES = $(sort $(wildcard $(FLOW_DIR)/../rtl/*.sv))
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# Synthesis maps on the slow libraries. Placement, the tree and routing repair both corners.
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# FLOORPLAN
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.45

# REPAIR
export HOLD_SLACK_MARGIN = 10
export SETUP_SLACK_MARGIN = 5

export OR_SEED = 11

# PORTS
# Outputs get no port buffer. A lane has 238 ps from the ck1 port edge to the ser4, and the buffer took
# about 35 ps of it at slow, where the flop's own inverter can be sized for the 4 fF load instead.
export BUFFER_PORTS_ARGS = -inputs

# CLOCK TREE
# The flow's own repair after the tree is skipped. post_cts.tcl reads the constraints again and repairs.
export SKIP_CTS_REPAIR_TIMING = 1
export LOGIC_SDC = $(SDC_FILE)
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
