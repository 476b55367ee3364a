#==============================================================================
# config.mk    Stock sky130hd flow settings for the sequencer
#==============================================================================

FLOW_SOURCE := $(dir $(abspath $(DESIGN_CONFIG)))
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(FLOW_SOURCE)../rtl/sequencer.sv
export SDC_FILE           = $(FLOW_SOURCE)sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.55

# Corners
# Repair sees both ends at once, each with the SDC's 5% derate. Of the kit's
# 1.60 V and 1.95 V views, the cold ones are the slowest and the fastest on
# this design, so they are the ones timed.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES    = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

# Run
export OR_SEED = 1
