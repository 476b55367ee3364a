#==============================================================================
# layout.mk    Core layout, DRC and LVS
#==============================================================================

.PHONY: core-layout core-extraction lvs core-picture

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

#------------------------------------------------------------------------------
# Layout
#------------------------------------------------------------------------------

core-layout: $(BUILD)/layout/ccia.gds

# Magic exits with 0 after a script error, so the log is checked and the
# old GDS is removed first.
$(BUILD)/layout/ccia.gds: layout/ccia.tcl
	@mkdir -p $(@D) && rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ccia.tcl $(abspath $(@D)) \
	  < /dev/null > $(@D)/magic.log 2>&1
	@if grep -q "^Error" $(@D)/magic.log || test ! -s $@; then \
	  grep -A3 "^Error" $(@D)/magic.log; rm -f $@; exit 1; fi

#------------------------------------------------------------------------------
# Extraction
#------------------------------------------------------------------------------

core-extraction: $(BUILD)/merged/ccia.spice

# Magic's extraction through signoff, with the fingers of each device merged,
# is the netlist that the channel's benches simulate.
$(BUILD)/merged/ccia.spice: $(BUILD)/layout/ccia.gds tools/merge_parallel.tcl $(NETLISTS)
	@mkdir -p $(@D)
	signoff extract signoff/ccia.toml ccia
	tclsh tools/merge_parallel.tcl $(BUILD)/extracted/ccia.spice $@

#------------------------------------------------------------------------------
# DRC and LVS
#------------------------------------------------------------------------------

lvs: core-layout netlists
	signoff run signoff/ccia.toml --only drc,lvs

#------------------------------------------------------------------------------
# Picture
#------------------------------------------------------------------------------

core-picture: doc/ccia_layout.png

doc/ccia_layout.png: $(BUILD)/layout/ccia.gds doc/ccia_layout.py
	$(PYTHON_EXE) doc/ccia_layout.py $< $@
