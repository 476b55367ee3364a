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

.PHONY: all netlists chain noise offset spin-static plate unit test signoff clean

all: netlists cosim

include cosim.mk
include layout.mk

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

#------------------------------------------------------------------------------
# Benches
#------------------------------------------------------------------------------

chain: netlists cosim
	tclsh tools/channel.tcl chain $(CORNER) $(VDD) $(TEMP) $(BFIELD)

noise: netlists
	tclsh tools/channel.tcl noise $(CORNER) $(VDD) $(TEMP)

offset: netlists cosim
	signoff sim $(CONFIG) offset --corner tt

# bias-in switch drop and plate current at the slow, cold corner
spin-static: netlists
	tclsh tools/channel.tcl spin_static ss 1.62 -40

plate:
	cd bench && ngspice -b plate_spin.spice | grep ' = '

#------------------------------------------------------------------------------
# Tests and sign-off
#------------------------------------------------------------------------------

unit:
	tclsh tests/all.tcl

signoff: netlists cosim
	signoff run $(CONFIG)

test: netlists cosim unit
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	signoff run $(CONFIG)

clean:
	rm -rf $(BUILD)
