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
        model-swing plots tt crossings input-cm selftest-yield vcm-ref-source test clean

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

BENCHES := ac eye cmfb step startup selftest selftest_reads power offset cmp_offset \
           cmp_threshold hd3 loadq headroom test_step noise loadq_tracking model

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

# The self-test at the same condition with a tester's source resistance in
# series with vcm_ref, each a copy of the deck with vcm_ref's source moved
# to a node of its own. The copies also print vcm_ref before the test
# against the source, and during the test against its level before.
# ngspice sets a resistor of 0 to 1e-12 ohm and loses precision in the
# branch current, so the 0 ohm case holds 1 mohm.
VCM_REF_OHMS    := 0:1m 1k:1k 2k2:2.2k 4k7:4.7k 6k8:6.8k 10k:10k 100k:100k 1meg:1meg
VCM_REF_CASES   := $(foreach ohms,$(VCM_REF_OHMS),$(firstword $(subst :, ,$(ohms))))
VCM_REF_DECKS   := $(VCM_REF_CASES:%=$(BUILD)/tb/vcm_ref_source/selftest_%.sp)
VCM_REF_BENCHES := $(VCM_REF_CASES:%=selftest_source_%)

VCM_REF_BEFORE := meas tran vcm_ref_idle avg v(vcm_ref) from=0 to=$$&start_at\n\
meas tran vcm_source_level avg v(vcm_source) from=0 to=$$&start_at\n\
let vcm_ref_idle_mv = (vcm_ref_idle - vcm_source_level) * 1e3\n\
let vcm_ref_reads_mv = 0
VCM_REF_READ   := meas tran vcm_ref_at find v(vcm_ref) at=$$&edge_at\n\
let vcm_ref_read_mv = (vcm_ref_at - vcm_ref_idle) * 1e3\n\
let vcm_ref_reads_mv = abs(vcm_ref_read_mv) gt abs(vcm_ref_reads_mv) ? vcm_ref_read_mv : vcm_ref_reads_mv
VCM_REF_DURING := let test_end_at = test_en_at + 32 * period\n\
meas tran vcm_ref_test avg v(vcm_ref) from=$$&test_en_at to=$$&test_end_at\n\
meas tran vcm_ref_peak max v(vcm_ref) from=$$&test_en_at to=$$&test_end_at\n\
let vcm_ref_shift_mv = (vcm_ref_test - vcm_ref_idle) * 1e3\n\
let vcm_ref_peak_mv = (vcm_ref_peak - vcm_ref_idle) * 1e3\n\
echo "vcm_ref_idle_mv = $$&vcm_ref_idle_mv"\n\
echo "vcm_ref_shift_mv = $$&vcm_ref_shift_mv"\n\
echo "vcm_ref_peak_mv = $$&vcm_ref_peak_mv"\n\
echo "vcm_ref_reads_mv = $$&vcm_ref_reads_mv"\n\
foreach phase 1 2 3 4\n\
let phase_from = test_en_at + ($$phase - 1) * 8 * period\n\
let phase_to = phase_from + 8 * period\n\
meas tran vcm_ref_phase avg v(vcm_ref) from=$$&phase_from to=$$&phase_to\n\
let phase_shift_mv = (vcm_ref_phase - vcm_ref_idle) * 1e3\n\
echo "vcm_ref_shift_mv_$$phase = $$&phase_shift_mv"\n\
end

$(BUILD)/tb/vcm_ref_source/selftest_%.sp: tb/selftest.sp Makefile
	@mkdir -p $(@D)
	@ohms=$$(echo '$(VCM_REF_OHMS)' | tr ' ' '\n' | sed -n "s/^$*://p"); \
	sed -e "s/^Vref     vcm_ref 0  {vcm}/Vref     vcm_source 0        {vcm}\nRsource  vcm_source vcm_ref  $$ohms/" \
	    -e '/^save v(vdd) /a save v(vcm_ref) v(vcm_source)' \
	    -e '/^meas tran test_en_at /a $(VCM_REF_BEFORE)' \
	    -e '/^  meas tran refn_at /a $(VCM_REF_READ)' \
	    -e '/^echo "pass = /i $(VCM_REF_DURING)' \
	    tb/selftest.sp > $@
	@grep -q '^Rsource  vcm_source vcm_ref  [0-9]' $@
	@test $$(grep -c '^ *meas tran vcm_ref_\(idle\|at\|test\) ' $@) -eq 3

vcm-ref-source: all $(VCM_REF_DECKS)
	@status=0; \
	signoff sim tb/vcm_ref_source.toml $(VCM_REF_BENCHES) --corner ff_cold \
	    --at vdd=1.62 --at temp=100 --samples 0 -j 6 --out $(BUILD)/vcm_ref_source || status=1; \
	exit $$status

test: all
	python3 -m pytest -q tests
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf $(BUILD)
