#==============================================================================
# sequencer.mk    Sequencer bench and reset test
#==============================================================================

BUILD         ?= build
SEQUENCER_DIR ?= $(BUILD)/sequencer

BENCH_SOURCES := bench/sequencer_expect.sv bench/sequencer_bench.sv rtl/sequencer.sv
RESET_SOURCES := bench/sequencer_expect.sv bench/reset_test.sv rtl/sequencer.sv

.PHONY: sequencer-bench reset-test

#------------------------------------------------------------------------------
# Self-checking bench in Verilator
#------------------------------------------------------------------------------

# The build log stays out of the output, which carries the figures only.
$(SEQUENCER_DIR)/verilator/Vsequencer_bench: $(BENCH_SOURCES)
	@mkdir -p $(@D)
	verilator --binary --timing -j 2 -Mdir $(@D) --top-module sequencer_bench $^ \
	  > $(SEQUENCER_DIR)/verilator.log 2>&1 || { cat $(SEQUENCER_DIR)/verilator.log; exit 1; }

sequencer-bench: $(SEQUENCER_DIR)/verilator/Vsequencer_bench
	$< +verilator+quiet

#------------------------------------------------------------------------------
# Reset test in Icarus
#------------------------------------------------------------------------------

$(SEQUENCER_DIR)/reset_test.vvp: $(RESET_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

reset-test: $(SEQUENCER_DIR)/reset_test.vvp
	vvp -n $<
