#==============================================================================
# model.mk    Real-number model build and INL sweep
#==============================================================================

MODEL_DIR := $(BUILD)/model
MODEL_RUN  = $(BUILD)/signoff/pudspin.sim.model/spec/model/$(CORNER)

.PHONY: model-build model-inl

#------------------------------------------------------------------------------
# Verilator build
#------------------------------------------------------------------------------

# The bench builds its own copy in each run folder. This one fails fast on
# a broken model before the chain run starts.
model-build: $(MODEL_DIR)/obj/Vpudspin_model

$(MODEL_DIR)/obj/Vpudspin_model: model/pudspin_model.sv
	@mkdir -p $(MODEL_DIR)
	verilator --binary --timing -Wno-fatal -Wno-lint --top-module pudspin_model \
	  -Mdir $(MODEL_DIR)/obj -j 2 $<

#------------------------------------------------------------------------------
# INL sweep
#------------------------------------------------------------------------------

# CORNER is a sign-off corner: tt, slow_cold, slow_hot or fast_hot. signoff
# sim exits 0 when a run gives no figures, so the sweep is looked for.
model-inl: netlists cosim extractions model-build
	signoff sim $(CONFIG) model --corner $(CORNER) | tee $(MODEL_DIR)/model-inl-$(CORNER).log
	@grep -c '^point ' $(MODEL_RUN)/command.log | grep -qx 41 || \
	  { echo "model-inl: no 41-point sweep in $(MODEL_RUN)/command.log" >&2; exit 1; }
	grep -E '^point |inl_pct_fs|sensitivity' $(MODEL_RUN)/command.log
