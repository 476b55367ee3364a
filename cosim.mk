#==============================================================================
# cosim.mk    Sequencer co-simulation, phase log and demonstration
#==============================================================================

COSIM_DIR := $(BUILD)/cosim
KIT_LIB   := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice

.PHONY: cosim sequencer-log sequencer-demo

#------------------------------------------------------------------------------
# d_cosim model
#------------------------------------------------------------------------------

cosim: $(COSIM_DIR)/sequencer.vvp

# The wrapper goes first so that its timescale also covers the sequencer.
$(COSIM_DIR)/sequencer.vvp: rtl/sequencer_cosim.sv rtl/sequencer.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

#------------------------------------------------------------------------------
# Phase log
#------------------------------------------------------------------------------

$(COSIM_DIR)/sequencer_tb.vvp: tests/sequencer_tb.sv rtl/sequencer.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

sequencer-log: $(COSIM_DIR)/sequencer_tb.vvp
	vvp -n $<

#------------------------------------------------------------------------------
# Demonstration deck by hand
#------------------------------------------------------------------------------

# ngspice lowers the case of sim_args, so the deck and its sequencer_ctl run
# from the project root with $ROOT as a relative path.
sequencer-demo: $(COSIM_DIR)/sequencer.vvp $(BUILD)/xschem/driver.spice $(BUILD)/xschem/tgate.spice
	sed 's|$$ROOT|.|g' bench/sequencer_ctl.spice > $(COSIM_DIR)/sequencer_ctl.spice
	{ sed -n 1p bench/sequencer_demo.spice; \
	  echo ".lib $(KIT_LIB) $(CORNER)"; \
	  echo ".temp $(TEMP)"; \
	  echo ".param vdd=$(VDD)"; \
	  sed -e 1d -e 's|$$ROOT/bench/sequencer_ctl|./$(COSIM_DIR)/sequencer_ctl|' \
	      -e 's|$$ROOT|.|g' bench/sequencer_demo.spice; } > $(COSIM_DIR)/sequencer_demo.spice
	ngspice -b $(COSIM_DIR)/sequencer_demo.spice
