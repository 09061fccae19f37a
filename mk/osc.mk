OSC_CELLS := bias_gen dco_dac dco_ring dco_bank clk_buffer mon_prescaler div23
OSC_CORNERS := tt ss ff

.PHONY: test-osc osc $(addprefix osc-,$(OSC_CORNERS))

test-osc:
	$(PYTHON) -m pytest -q tests/test_osc_figures.py

osc: $(addprefix osc-,$(OSC_CORNERS))

# the oscillator bench outside signoff, with whichever of its cells exist
$(addprefix osc-,$(OSC_CORNERS)): osc-%:
	mkdir -p $(BUILD)/osc/$*
	benches/corner_header.sh $* > $(BUILD)/osc/$*/header.spice
	cat $(wildcard $(addprefix circuits/,$(addsuffix .spice,$(OSC_CELLS)))) > $(BUILD)/osc/$*/cells.spice
	set -o pipefail; SIGNOFF_HEADER=$(BUILD)/osc/$*/header.spice SIGNOFF_NETLIST=$(BUILD)/osc/$*/cells.spice \
	  SIGNOFF_DIR=$(BUILD)/osc/$*/run SIGNOFF_CORNER=$* bash benches/osc.sh | tee $(BUILD)/osc/$*/figures.txt
