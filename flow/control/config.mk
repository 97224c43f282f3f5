# ==============================================================================
# config.mk  Stock flow settings for control on SG13G2
# ==============================================================================

CONTROL_DIR  := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
PROJECT_ROOT := $(abspath $(CONTROL_DIR)/../..)

export DESIGN_NAME        = control
export DESIGN_NICKNAME    = control
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/control.sv
export SDC_FILE           = $(CONTROL_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Floorplan, placement and clock tree
# ------------------------------------------------------------------------------

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6

# Liberty's fanout limit of 8 binds the clock tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Decap cells are left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
