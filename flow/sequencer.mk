# ==========================================================================
# sequencer.mk    gate-level rx_sequencer, its bench and its flow
# ==========================================================================

BUILD    ?= build
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

SEQUENCER_RTL := rtl/rx_sequencer.sv
SYNTH_SCRIPT  := flow/synth.tcl
CELL_SPICE    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: sequencer

sequencer: $(BUILD)/rx_sequencer.spice

# --------------------------------------------------------------------------
# Synthesis
# --------------------------------------------------------------------------

# abc hangs when TMPDIR is long and TERM is unset, so TMPDIR is forced
$(BUILD)/rx_sequencer.v: $(SEQUENCER_RTL) $(SYNTH_SCRIPT)
	@mkdir -p $(@D)
	TMPDIR=/tmp BUILD=$(BUILD) yosys -q -l $(BUILD)/rx_sequencer.synth.log -c $(SYNTH_SCRIPT)

# --------------------------------------------------------------------------
# SPICE netlist
# --------------------------------------------------------------------------

$(BUILD)/rx_sequencer.spice: $(BUILD)/rx_sequencer.v flow/spice_netlist.py $(CELL_SPICE)
	python3 flow/spice_netlist.py $< -o $@ --cells $(CELL_SPICE) \
	    --source $(SEQUENCER_RTL) --script $(SYNTH_SCRIPT)

# --------------------------------------------------------------------------
# Logic bench and OpenROAD flow
# --------------------------------------------------------------------------

.PHONY: logic flow

logic:
	bash tb/logic.sh

flow:
	bash flow/flow.sh
