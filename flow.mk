#==============================================================================
# flow.mk    Sequencer through the stock OpenROAD flow
#==============================================================================

.PHONY: flow

flow:
	tclsh flow/flow.tcl $(BUILD)/flow
