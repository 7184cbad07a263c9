# ==========================================================================
# Makefile    netlists, gate-level sequencer and tests
# ==========================================================================

PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
export PDK_ROOT PDK

BUILD    := build
VENV     := $(BUILD)/venv
LEAVES   := rx_pair rx_load rx_cmfb rx_bias rx_testgate rx_strongarm
NETLISTS := $(LEAVES:%=$(BUILD)/xschem/%.spice)

XSCHEM   := xschem -n -s -q -x --rcfile xschem/xschemrc \
            --tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all python netlists benches layout layout-png model model-fits model-prbs15 \
        model-swing plots tt crossings input-cm selftest-yield test clean

all: python netlists sequencer benches layout model

# --------------------------------------------------------------------------
# Python for the measurement code
# --------------------------------------------------------------------------

# signoff runs the measurement scripts as python3, so the venv goes first
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

python: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install -q -r requirements.txt
	@touch $@

netlists: $(NETLISTS)

include flow/sequencer.mk

# --------------------------------------------------------------------------
# Leaf netlists
# --------------------------------------------------------------------------

# xschem exits 1 without a netlist when HOME has no .xschem folder
$(BUILD)/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(@D) -N $(@F) $<
	@test -s $@

# --------------------------------------------------------------------------
# Layout of rx_core and the schematic that LVS compares
# --------------------------------------------------------------------------

MAGIC    := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
CORE     := rx_pair rx_load rx_cmfb

layout: $(BUILD)/layout/rx_core.gds $(BUILD)/rx_core.spice

# Magic exits 0 after a Tcl error, so the old GDS goes first and a failed
# script leaves none
$(BUILD)/layout/rx_core.gds: layout/rx_core.tcl layout/lib.tcl
	@mkdir -p $(@D)
	@rm -f $@
	$(MAGIC) layout/rx_core.tcl < /dev/null
	@test -s $@

$(BUILD)/rx_core.spice: $(CORE:%=$(BUILD)/xschem/%.spice) spice/rx_core.spice
	cat $^ > $@

layout-png: doc/rx_core_layout.png

doc/rx_core_layout.png: layout/rx_core_png.py $(BUILD)/layout/rx_core.gds
	klayout -zz -rd gds=$(BUILD)/layout/rx_core.gds -rd png=$@ -r layout/rx_core_png.py

# --------------------------------------------------------------------------
# Verilog-A model
# --------------------------------------------------------------------------

model: $(BUILD)/model/rx_gain.osdi

$(BUILD)/model/rx_gain.osdi: model/rx_gain.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# --------------------------------------------------------------------------
# Bench stimulus
# --------------------------------------------------------------------------

benches: $(BUILD)/tb/eye_source.inc

$(BUILD)/tb/eye_source.inc: measure/prbs.py
	@mkdir -p $(@D)
	python3 measure/prbs.py --out $@

# --------------------------------------------------------------------------
# Records on the model, too long for CI
# --------------------------------------------------------------------------

# The model bench fits the model at each corner from the extracted core, and
# the records run on those fits. The transistor figures beside them come from
# the last sign-off run, where there is one.
MODEL_CORNERS := tt ss_cold ss_hot ff_cold
MODEL_RUNS    := $(BUILD)/model_runs
SIGNOFF_VALUES := $(BUILD)/signoff/rx_gain/spec/values.csv

model-fits: all
	@status=0; for corner in $(MODEL_CORNERS); do \
	    signoff sim signoff/rx_gain.toml model --corner $$corner --samples 0 \
	        --out $(MODEL_RUNS)/$$corner || status=1; \
	done; exit $$status

model-prbs15: model-fits
	python3 model/records.py prbs15 --runs $(MODEL_RUNS) --values $(SIGNOFF_VALUES) \
	    --out doc/records/model_prbs15.rst

model-swing: model-fits
	python3 model/records.py swing --runs $(MODEL_RUNS) --values $(SIGNOFF_VALUES) \
	    --out doc/records/model_swing.rst

# --------------------------------------------------------------------------
# Datasheet curves, from the last sign-off run
# --------------------------------------------------------------------------

plots: python
	python3 doc/plots.py --run $(BUILD)/signoff/rx_gain --out doc

# --------------------------------------------------------------------------
# Tests and sign-off
# --------------------------------------------------------------------------

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

BENCHES := ac eye cmfb step startup selftest power offset hd3 loadq headroom test_step \
           noise loadq_tracking model

# Every bench once at tt, without the mismatch samples
tt: all
	signoff sim signoff/rx_gain.toml $(BENCHES) --corner tt --samples 0

# Each block's shortest bench at the crossings of tb/crossings.toml, and at the supply ends at tt
CROSSINGS        := ss_hot_rlow ff_cold_rhigh ff_hot_low_supply tt_low_supply tt_high_supply
CROSSING_BENCHES := ac loadq headroom test_step cmfb startup selftest

# A missed row at one crossing still lets the others run
crossings: all
	@status=0; for corner in $(CROSSINGS); do \
	    signoff sim tb/crossings.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 \
	        --out $(BUILD)/crossings/$$corner || status=1; \
	done; exit $$status

# ac and eye at the ends of the input's common-mode range and from a link
# partner at 1.98 V, each a copy of the deck with vcm_in moved
INPUT_CM_LEVELS := low:{vcm-0.05} high:{vcm+0.05} partner:1.26
INPUT_CM_DECKS  := $(foreach level,$(INPUT_CM_LEVELS),$(foreach deck,ac eye, \
                       $(BUILD)/input_cm/$(deck)_$(firstword $(subst :, ,$(level))).sp))

$(BUILD)/input_cm/%.sp: tb/ac.sp tb/eye.sp Makefile
	@mkdir -p $(@D)
	@deck=$(firstword $(subst _, ,$*)); case=$(lastword $(subst _, ,$*)); \
	level=$$(echo '$(INPUT_CM_LEVELS)' | tr ' ' '\n' | sed -n "s/^$$case://p"); \
	sed "/^\.include \$$ROOT\/tb\/stage_idle\.spice/a .param vcm_in = $$level" tb/$$deck.sp > $@
	@grep -q '^.param vcm_in' $@

input-cm: all $(INPUT_CM_DECKS)
	@status=0; \
	signoff sim tb/input_cm.toml ac_cm_low ac_cm_high eye_cm_low eye_cm_high --corner ss_cold \
	    --samples 0 --out $(BUILD)/input_cm/ss_cold || status=1; \
	signoff sim tb/input_cm.toml ac_cm_low ac_cm_high eye_cm_low eye_cm_high --corner ff_hot \
	    --samples 0 --out $(BUILD)/input_cm/ff_hot || status=1; \
	signoff sim tb/input_cm.toml ac_partner eye_partner --corner ss_cold \
	    --samples 0 --out $(BUILD)/input_cm/partner || status=1; \
	exit $$status

# The self-test over 40 mismatch samples at fast transistors, 1.62 V, 100 C
# and low resistors, where its margin is least. The record keeps every
# sample, failures too.
SELFTEST_RUNS      := $(BUILD)/selftest_yield
SELFTEST_CONDITION := ff_cold_temp_100_vdd_1.62

selftest-yield: all
	@status=0; \
	signoff sim signoff/rx_gain.toml selftest --corner ff_cold --samples 40 \
	    --out $(SELFTEST_RUNS) || status=1; \
	python3 measure/selftest_record.py --runs $(SELFTEST_RUNS)/spec/selftest \
	    --condition $(SELFTEST_CONDITION) \
	    --source "signoff sim signoff/rx_gain.toml selftest --corner ff_cold --samples 40" \
	    --out doc/records/selftest_yield.rst || status=1; \
	exit $$status

test: all
	python3 -m pytest -q tests
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf $(BUILD)
