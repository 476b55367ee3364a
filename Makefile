#==============================================================================
# Makefile    Pudspin netlists, benches and sign-off
#==============================================================================

CORNER ?= tt
VDD    ?= 1.8
TEMP   ?= 27
BFIELD ?= 0.04

CONFIG      := signoff/pudspin.toml
CORE_CONFIG := signoff/ccia.toml
AVG_CONFIG  := signoff/averager.toml
CROSSINGS   := signoff/crossings.toml
BUILD    := build
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)
CORNERS  := tt ss ff sf fs
CORNER_NAME ?= tt

.PHONY: all netlists chain noise offset spin-static plate numerics pex-chain mismatch offset-split drift loop-curves \
        sequencer unit test signoff clean

all: netlists cosim

include cosim.mk
include layout.mk
include model.mk
include sequencer.mk
include flow.mk
include plots.mk

#------------------------------------------------------------------------------
# Netlists
#------------------------------------------------------------------------------

netlists: $(NETLISTS) $(BUILD)/xschem/ptat_ref_open.spice

# xschem needs its own folder under HOME, and runs that start together need
# an in-memory undo buffer, or some of them exit with no netlist.
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(BUILD)/home/.xschem
	HOME=$(abspath $(BUILD)/home) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(@D)) -N $(notdir $@) $<
	@grep -q '^\.subckt $*' $@ || { echo "netlists: no .subckt $* in $@" >&2; rm -f $@; exit 1; }

# ptat_ref with the outputs of its dVBE amplifier (MA2, MA4, CK) and its
# integrator amplifier (MI6, MI7, MI10, MI11, CC) on nets of their own, for the loop
# breaks of bench/stability_ptat.spice
PTAT_CUTS = XMA2:0:gate_core:core_amp XMA4:0:gate_core:core_amp XCK:1:gate_core:core_amp \
            XMI6:0:out_int:int_amp XMI7:0:out_int:int_amp XMI10:0:out_int:int_amp \
            XMI11:0:out_int:int_amp XCC:1:out_int:int_amp

$(BUILD)/xschem/ptat_ref_open.spice: $(BUILD)/xschem/ptat_ref.spice tools/open_loop.tcl
	tclsh tools/open_loop.tcl $< $@ ptat_ref_open core_amp,gate_core,int_amp,out_int,sum $(PTAT_CUTS)

#------------------------------------------------------------------------------
# Benches
#------------------------------------------------------------------------------

chain: netlists cosim extractions
	tclsh tools/channel.tcl chain $(CORNER) $(VDD) $(TEMP) $(BFIELD)

noise: netlists extractions
	tclsh tools/channel.tcl noise $(CORNER) $(VDD) $(TEMP)

offset: netlists cosim extractions
	signoff sim $(CONFIG) offset --corner tt

# bias-in switch drop and plate current at the slow, cold corner
spin-static: netlists
	tclsh tools/channel.tcl spin_static ss 1.62 -40

plate:
	cd bench && ngspice -b plate_spin.spice | grep ' = '

NUMERICS_DEFAULT = $(BUILD)/numerics/default-$(CORNER_NAME)
NUMERICS_TIGHT   = $(BUILD)/numerics/tight-$(CORNER_NAME)

# the chain again at reltol=1e-4 and at the trtol of 1 that XSPICE forces,
# which must agree within 0.1 % on sensitivity and 0.02 mT on offset; both
# runs take copies of the configuration, so their folders are their own,
# and the tight run gets four hours, because it took over an hour on a
# loaded machine
numerics: netlists cosim extractions
	@mkdir -p $(BUILD)/numerics
	cp $(CONFIG) $(NUMERICS_DEFAULT).toml
	sed -e 's/^options = "num_threads=1"/options = "num_threads=1 reltol=1e-4"/' \
	  -e '/^init *= \["set xtrtol=/d' \
	  -e 's/^minutes = 90$$/minutes = 240/' $(CONFIG) > $(NUMERICS_TIGHT).toml
	grep -q 'reltol=1e-4' $(NUMERICS_TIGHT).toml
	! grep -q 'xtrtol' $(NUMERICS_TIGHT).toml
	grep -q '^minutes = 240' $(NUMERICS_TIGHT).toml
	signoff sim $(NUMERICS_DEFAULT).toml chain --corner $(CORNER_NAME) > $(NUMERICS_DEFAULT).log & \
	signoff sim $(NUMERICS_TIGHT).toml chain --corner $(CORNER_NAME) > $(NUMERICS_TIGHT).log; \
	wait
	cat $(NUMERICS_DEFAULT).log $(NUMERICS_TIGHT).log
	tclsh tools/numerics.tcl $(NUMERICS_DEFAULT).log $(NUMERICS_TIGHT).log

# the chain on the freshly drawn and extracted blocks; signoff sim reports a
# missing layout but exits 0, so the figures are looked for
pex-chain: extractions netlists cosim
	@mkdir -p $(BUILD)
	signoff sim $(CONFIG) chain --corner $(CORNER_NAME) | tee $(BUILD)/pex-chain.log
	@grep -q '^chain .*sensitivity_v_per_t=' $(BUILD)/pex-chain.log || \
	  { echo "pex-chain: no chain figures on the extracted blocks" >&2; exit 1; }

# The chain with the real plate at code 4 at the ends of the temperature
# range and at 27 C, at the same process and supply; about 8 CPU-min a run
DRIFT_RUNS = slow_cold:-40 slow_cold:27 slow_hot:105 fast_hot:105 fast_hot:27 tt:-40 tt:27 tt:105
DRIFT_DIR  = $(BUILD)/drift

drift: netlists cosim extractions
	@mkdir -p $(DRIFT_DIR)
	for run in $(DRIFT_RUNS); do \
	  corner=$${run%%:*}; temp=$${run##*:}; \
	  signoff sim $(CONFIG) chain_real --corner $$corner --at temp=$$temp \
	    --out $(DRIFT_DIR)/$$corner$$temp > $(DRIFT_DIR)/$$corner$$temp.log & \
	done; wait
	tclsh tools/drift.tcl \
	  $(DRIFT_DIR)/slow_cold-40.log $(DRIFT_DIR)/slow_cold27.log "ss 1.62 V, -40 C" \
	  $(DRIFT_DIR)/slow_hot105.log $(DRIFT_DIR)/slow_cold27.log "ss 1.62 V, 105 C" \
	  $(DRIFT_DIR)/fast_hot105.log $(DRIFT_DIR)/fast_hot27.log "ff 1.98 V, 105 C" \
	  $(DRIFT_DIR)/tt-40.log $(DRIFT_DIR)/tt27.log "tt 1.8 V, -40 C" \
	  $(DRIFT_DIR)/tt105.log $(DRIFT_DIR)/tt27.log "tt 1.8 V, 105 C"

# The loop's plate current at every code and the drift of codes 0 and 4 with
# the real plate at tt, for the datasheet; about 25 CPU-min. Every code but
# 4 misses the drift row on purpose, so signoff sim's status is not taken,
# and the table step fails on a run that printed no figures.
LOOP_DIR = $(BUILD)/loop-curves

loop-curves: netlists
	@mkdir -p $(LOOP_DIR)
	-signoff sim $(CONFIG) plate_drift --corner tt --at code=0,4 \
	  --at temp=-40,-20,0,50,80,105 --out $(LOOP_DIR)/drift > $(LOOP_DIR)/drift.log
	-signoff sim $(CONFIG) plate_drift --corner tt --at code=1,2,3,5,6,7 \
	  --at temp=-40,105 --out $(LOOP_DIR)/codes > $(LOOP_DIR)/codes.log
	cat $(LOOP_DIR)/drift.log $(LOOP_DIR)/codes.log > $(LOOP_DIR)/all.log
	tclsh tools/loop_curves.tcl $(LOOP_DIR)/all.log $(LOOP_DIR)/drift.txt
	tclsh doc/plots.tcl drift doc/loop_drift.png \
	  "S_I I_plate / I_pin, real plate, tt, code 0 (blue) and 4 (red), schematic" \
	  $(LOOP_DIR)/drift.txt

# sequencer bench, reset test and the stock flow
sequencer: sequencer-bench reset-test flow

# whole-chain spread over 16 fixed-seed mismatch samples
mismatch: netlists cosim extractions
	signoff sim $(CONFIG) chain --corner tt,fast_hot,slow_hot --samples 16 \
	  --out $(BUILD)/signoff/mismatch

# The averager's offset over 16 samples at tt with mismatch on one group
# of its drawn devices at a time, each group named by the net pairs of its
# switches (tools/mismatch_only.tcl); ota is every device outside them.
SPLIT_TOP_PLATE = tap,vcm tan,vcm tap,tan tap,vgp tan,vgn
SPLIT_TRANSFER  = tap,vgp tan,vgn
SPLIT_BOTTOM    = inp,sap inn,san sap,san
SPLIT_CHOPPER   = vgp,ia_p vgn,ia_n vgp,ia_n vgn,ia_p oa_n,outp oa_p,outn oa_p,outp oa_n,outn
SPLIT_DUMP      = yp,outp yn,outn yp,vcm yn,vcm outp,vgp outn,vgn
SPLIT_CAPS      = tap,sap tan,san vgp,yp vgn,yn
SPLIT_GROUPS    = all top_plate transfer bottom chopper dump caps ota

offset-split: netlists averager-extraction
	@mkdir -p $(BUILD)/split
	cp $(BUILD)/merged/averager.spice $(BUILD)/split/all.spice
	tclsh tools/mismatch_only.tcl $(BUILD)/merged/averager.spice $(BUILD)/split/top_plate.spice $(SPLIT_TOP_PLATE)
	tclsh tools/mismatch_only.tcl $(BUILD)/merged/averager.spice $(BUILD)/split/transfer.spice $(SPLIT_TRANSFER)
	tclsh tools/mismatch_only.tcl $(BUILD)/merged/averager.spice $(BUILD)/split/bottom.spice $(SPLIT_BOTTOM)
	tclsh tools/mismatch_only.tcl $(BUILD)/merged/averager.spice $(BUILD)/split/chopper.spice $(SPLIT_CHOPPER)
	tclsh tools/mismatch_only.tcl $(BUILD)/merged/averager.spice $(BUILD)/split/dump.spice $(SPLIT_DUMP)
	tclsh tools/mismatch_only.tcl $(BUILD)/merged/averager.spice $(BUILD)/split/caps.spice $(SPLIT_CAPS)
	tclsh tools/mismatch_only.tcl -except $(BUILD)/merged/averager.spice $(BUILD)/split/ota.spice \
	  $(SPLIT_TOP_PLATE) $(SPLIT_BOTTOM) $(SPLIT_CHOPPER) $(SPLIT_DUMP) $(SPLIT_CAPS)
	for group in $(SPLIT_GROUPS); do \
	  sed -e "s#^parasitics = \"c\"#parasitics = \"c\"\nextracted  = \"$(BUILD)/split/$$group.spice\"#" \
	    -e '/^\[\[fault\]\]/,$$d' $(AVG_CONFIG) > $(BUILD)/split/$$group.toml; \
	  grep -q "^extracted  = \"$(BUILD)/split/$$group.spice\"" $(BUILD)/split/$$group.toml || exit 1; \
	done
	for group in $(SPLIT_GROUPS); do \
	  signoff sim $(BUILD)/split/$$group.toml averager_offset --corner tt \
	    --out $(BUILD)/split/$$group > $(BUILD)/split/$$group.log & \
	done; wait
	@for group in $(SPLIT_GROUPS); do echo "== $$group"; \
	  grep "^averager_offset tt mismatch:" $(BUILD)/split/$$group.log || \
	    { echo "offset-split: no figures for $$group" >&2; exit 1; }; done

#------------------------------------------------------------------------------
# Tests and sign-off
#------------------------------------------------------------------------------

unit:
	tclsh tests/all.tcl

signoff: netlists cosim extractions
	signoff run $(CONFIG)
	signoff run $(CORE_CONFIG)
	signoff run $(AVG_CONFIG)
	signoff run $(CROSSINGS)

# Every configuration runs even when one fails, and any failing fails the
# target. The crossings run beside the channel, whose last long runs leave
# cores idle, and print when it has finished. The configurations of the
# drawn blocks plant faults in copies of the build, so they run alone.
test: netlists cosim extractions unit
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@mkdir -p $(BUILD)/test
	status=0; \
	signoff run $(CROSSINGS) > $(BUILD)/test/crossings.log 2>&1 & crossings=$$!; \
	signoff run $(CONFIG) || status=1; \
	wait $$crossings || status=1; \
	cat $(BUILD)/test/crossings.log; \
	signoff run $(CORE_CONFIG) || status=1; \
	signoff run $(AVG_CONFIG) || status=1; \
	exit $$status

clean:
	rm -rf $(BUILD)
