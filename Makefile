#==============================================================================
# Makefile    Pudspin netlists, benches and sign-off
#==============================================================================

CORNER ?= tt
VDD    ?= 1.8
TEMP   ?= 27
BFIELD ?= 0.04

CONFIG   := signoff/pudspin.toml
BUILD    := build
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)
CORNERS  := tt ss ff sf fs

.PHONY: all netlists cosim chain noise offset stability test unit signoff clean

all: netlists cosim

#------------------------------------------------------------------------------
# Netlists
#------------------------------------------------------------------------------

netlists: $(NETLISTS)

# xschem needs its own folder under HOME, and runs that start together need
# an in-memory undo buffer, or some of them exit with no netlist.
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(BUILD)/home/.xschem
	HOME=$(abspath $(BUILD)/home) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(@D)) -N $(notdir $@) $<
	@grep -q '^\.subckt $*' $@ || { echo "netlists: no .subckt $* in $@" >&2; rm -f $@; exit 1; }

clean:
	rm -rf $(BUILD)
