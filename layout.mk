#==============================================================================
# layout.mk    Layouts of the core and the averager, DRC and LVS
#==============================================================================

.PHONY: core-layout core-extraction averager-layout averager-extraction extractions lvs \
        core-picture averager-picture

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

#------------------------------------------------------------------------------
# Layout
#------------------------------------------------------------------------------

core-layout: $(BUILD)/layout/ccia.gds
averager-layout: $(BUILD)/layout/averager.gds

# Magic exits with 0 after a script error, so the log is checked and the
# old GDS is removed first.
$(BUILD)/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p $(@D)/$* && rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl $(abspath $(@D)/$*) \
	  < /dev/null > $(@D)/$*/magic.log 2>&1
	@if grep -q "^Error" $(@D)/$*/magic.log || test ! -s $(@D)/$*/$*.gds; then \
	  grep -A3 "^Error" $(@D)/$*/magic.log; rm -f $@; exit 1; fi
	mv $(@D)/$*/$*.gds $@

#------------------------------------------------------------------------------
# Extraction
#------------------------------------------------------------------------------

extractions: core-extraction averager-extraction
core-extraction: $(BUILD)/merged/ccia.spice
averager-extraction: $(BUILD)/merged/averager.spice $(BUILD)/merged/averager_open.spice

# Magic's extraction through signoff, with the fingers of each device merged,
# is the netlist that the channel's benches simulate.
$(BUILD)/merged/ccia.spice: $(BUILD)/layout/ccia.gds tools/merge_parallel.tcl $(NETLISTS)
	@mkdir -p $(@D)
	signoff extract signoff/ccia.toml ccia
	tclsh tools/merge_parallel.tcl $(BUILD)/extracted/ccia.spice $@

$(BUILD)/merged/averager.spice: $(BUILD)/layout/averager.gds spice/averager.spice \
    tools/merge_parallel.tcl $(NETLISTS)
	@mkdir -p $(@D)
	signoff extract signoff/averager.toml averager
	tclsh tools/merge_parallel.tcl $(BUILD)/extracted/averager.spice $@

# The merged averager with the drains of the OTA's output cascodes on nets
# of their own, for the loop breaks of bench/stability_avg.spice. The
# virtual grounds and the CMFB nodes become ports for its DC ties.
AVG_CUTS = @xota_vbpc:oa_p:amp_p @xota_vbnc:oa_p:amp_p @xota_vbpc:oa_n:amp_n @xota_vbnc:oa_n:amp_n

$(BUILD)/merged/averager_open.spice: $(BUILD)/merged/averager.spice tools/open_loop.tcl
	tclsh tools/open_loop.tcl $< $@ averager_open amp_p,oa_p,amp_n,oa_n,vgp,vgn,xota_vctrl,xota_vbn \
	  $(AVG_CUTS)

#------------------------------------------------------------------------------
# DRC and LVS
#------------------------------------------------------------------------------

lvs: core-layout averager-layout netlists
	signoff run signoff/ccia.toml --only drc,lvs
	signoff run signoff/averager.toml --only drc,lvs

#------------------------------------------------------------------------------
# Picture
#------------------------------------------------------------------------------

core-picture: doc/ccia_layout.png
averager-picture: doc/averager_layout.png

doc/%_layout.png: $(BUILD)/layout/%.gds doc/layout_picture.py
	$(PYTHON_EXE) doc/layout_picture.py $< $@
