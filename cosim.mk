#==============================================================================
# cosim.mk    Sequencer co-simulation, phase log and demonstration
#==============================================================================

COSIM_DIR := $(BUILD)/cosim
KIT_LIB   := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice

.PHONY: cosim sequencer-log sequencer-demo

#------------------------------------------------------------------------------
# d_cosim model
#------------------------------------------------------------------------------

cosim: $(COSIM_DIR)/sequencer_cosim.so

# Verilator through ngspice's vlnggen script. The model has no time of its
# own, so ngspice can reject and retry a time step without the time reversal
# that stops the Icarus shim. vlnggen names its library after a .v source,
# so the sources are copied under that suffix.
$(COSIM_DIR)/sequencer_cosim.so: rtl/sequencer_cosim.sv rtl/sequencer.sv
	@rm -rf $(COSIM_DIR)/vlnggen && mkdir -p $(COSIM_DIR)/vlnggen
	cp rtl/sequencer_cosim.sv $(COSIM_DIR)/vlnggen/sequencer_cosim.v
	cp rtl/sequencer.sv $(COSIM_DIR)/vlnggen/sequencer.v
	cd $(COSIM_DIR)/vlnggen && ngspice -- vlnggen -sv sequencer_cosim.v sequencer.v
	cp $(COSIM_DIR)/vlnggen/sequencer_cosim.so $@.new && mv $@.new $@

#------------------------------------------------------------------------------
# Phase log
#------------------------------------------------------------------------------

# rst_n released half a clock from any edge, and exactly on a rising edge
RELEASES := 10300 11000

$(COSIM_DIR)/sequencer_tb_%.vvp: tests/sequencer_tb.sv rtl/sequencer.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Psequencer_tb.RELEASE=$* -o $@ $^

sequencer-log: $(RELEASES:%=$(COSIM_DIR)/sequencer_tb_%.vvp)
	for run in $^; do vvp -n $$run || exit 1; done

#------------------------------------------------------------------------------
# Demonstration deck by hand
#------------------------------------------------------------------------------

# ngspice lowers the case of sim_args, so $ROOT becomes a relative path and
# the deck runs in its own folder, which also takes the kit's bsim4v5.out.
sequencer-demo: $(COSIM_DIR)/sequencer_cosim.so $(BUILD)/xschem/driver.spice $(BUILD)/xschem/tgate.spice
	sed 's|$$ROOT|../..|g' bench/sequencer_ctl.spice > $(COSIM_DIR)/sequencer_ctl.spice
	{ sed -n 1p bench/sequencer_demo.spice; \
	  echo ".lib $(KIT_LIB) $(CORNER)"; \
	  echo ".temp $(TEMP)"; \
	  echo ".param vdd=$(VDD)"; \
	  sed -e 1d -e 's|$$ROOT/bench/sequencer_ctl|sequencer_ctl|' \
	      -e 's|$$ROOT|../..|g' bench/sequencer_demo.spice; } > $(COSIM_DIR)/sequencer_demo.spice
	cd $(COSIM_DIR) && ngspice -b sequencer_demo.spice > sequencer_demo.log
	@grep ' = ' $(COSIM_DIR)/sequencer_demo.log
