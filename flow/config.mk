# INGRA loop logic on asap7

export PLATFORM    = asap7
export DESIGN_NAME = ingra_logic

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

# Sources
include $(FLOW_DIR)/../rtl/logic.mk
export VERILOG_FILES       = $(LOGIC_SOURCES)
export SDC_FILE            = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND  = slang

# Corners
# Synthesis maps at the slow corner. Placement, tree and routing repair
# against both corners at once.
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 20

# Floorplan
# The die is sized for 40% of its core in cells, and the placer spreads
# them evenly, which leaves every routing layer below a quarter full.
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.45

