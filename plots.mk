#==============================================================================
# plots.mk    Datasheet plots from the last sign-off run
#==============================================================================

.PHONY: plots

PLOT_RUN    := $(BUILD)/signoff/pudspin/spec
PLOT_DIR    := $(BUILD)/plots
PLOT_CORNER ?= slow_hot

# The state change from state 2 to state 3 of the +B cycle falls at 509 us
# of the chain. ngspice exits with 1 after a deck with no circuit, so the
# data file is looked for instead. PLOT_CORNER names the corner of the model's curves.
plots:
	@mkdir -p $(PLOT_DIR)
	printf '%s\n' 'state change of the core output' '.control' \
	  'load $(abspath $(PLOT_RUN))/chain/tt/chain.raw' \
	  'wrdata $(abspath $(PLOT_DIR))/state_change.txt core' '.endc' '.end' \
	  > $(PLOT_DIR)/state_change.spice
	rm -f $(PLOT_DIR)/state_change.txt
	-ngspice -b $(PLOT_DIR)/state_change.spice > $(PLOT_DIR)/state_change.log 2>&1
	@test -s $(PLOT_DIR)/state_change.txt || { echo "plots: no core output read" >&2; exit 1; }
	tclsh doc/plots.tcl state_change doc/state_change.png \
	  "Core output over a state change, tt, extracted core and averager, +40 mT" \
	  $(PLOT_DIR)/state_change.txt 500 560
	tclsh doc/plots.tcl noise doc/noise.png \
	  "Input-referred noise density of one phase, slow_hot, extracted core" \
	  $(PLOT_RUN)/noise/slow_hot/noise_spectrum.txt $(PLOT_RUN)/noise/slow_hot/noise_gain.txt
	grep '^point ' $(PLOT_RUN)/model/$(PLOT_CORNER)/command.log > $(PLOT_DIR)/model_points.txt
	tclsh doc/plots.tcl transfer doc/transfer.png \
	  "Transfer curve, model, $(PLOT_CORNER)" $(PLOT_DIR)/model_points.txt
	tclsh doc/plots.tcl inl doc/inl.png \
	  "Deviation from the end-point line, model, $(PLOT_CORNER)" $(PLOT_DIR)/model_points.txt
