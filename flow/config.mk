# ----------------------------------------------------------------------------
# config.mk : stock flow settings of the search logic
# ----------------------------------------------------------------------------

FLOW_DIR  := $(dir $(abspath $(DESIGN_CONFIG)))
ROOT_DIR  := $(abspath $(FLOW_DIR)..)
PDK_ROOT  ?= /opt/pdk
SC_LIB    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
NUM_CORES ?= 2

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
export DESIGN_NAME        = search
export DESIGN_NICKNAME    = search
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(ROOT_DIR)/rtl/search.sv
export SDC_FILE           = $(FLOW_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# The cold libraries are the slowest at 1.6 V, where the cells show
# temperature inversion.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ----------------------------------------------------------------------------
# Floorplan and repair
# ----------------------------------------------------------------------------
export CORE_UTILIZATION  = 30
export PLACE_DENSITY     = 0.55
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100
