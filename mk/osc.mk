OSC_CELLS := bias_gen dco_dac dco_ring dco_bank clk_buffer mon_prescaler div23
OSC_CORNERS := tt ss ff

.PHONY: test-osc osc osc-slope $(addprefix osc-,$(OSC_CORNERS) $(CROSSINGS))

test-osc:
	$(PYTHON) -m pytest -q tests/test_osc_figures.py

osc: $(addprefix osc-,$(OSC_CORNERS))

# the oscillator bench outside signoff, with whichever of its cells exist
$(addprefix osc-,$(OSC_CORNERS)): osc-%:
	mkdir -p $(BUILD)/osc/$*
	benches/corner_header.sh $* > $(BUILD)/osc/$*/header.spice
	cat $(wildcard $(addprefix circuits/,$(addsuffix .spice,$(OSC_CELLS)))) > $(BUILD)/osc/$*/cells.spice
	set -o pipefail; SIGNOFF_HEADER=$(BUILD)/osc/$*/header.spice SIGNOFF_NETLIST=$(BUILD)/osc/$*/cells.spice \
	  SIGNOFF_DIR=$(BUILD)/osc/$*/run SIGNOFF_CORNER=$* bash benches/osc/osc.sh | tee $(BUILD)/osc/$*/figures.txt

# frequency against code near 1.2 GHz at tt, with the dco's own power
osc-slope:
	mkdir -p $(BUILD)/osc/slope
	benches/corner_header.sh tt > $(BUILD)/osc/slope/header.spice
	cat $(wildcard $(addprefix circuits/,$(addsuffix .spice,$(OSC_CELLS)))) > $(BUILD)/osc/slope/cells.spice
	set -o pipefail; OSC_BAND=3 OSC_CODES="576 608 640 672 704" SIGNOFF_HEADER=$(BUILD)/osc/slope/header.spice \
	  SIGNOFF_NETLIST=$(BUILD)/osc/slope/cells.spice SIGNOFF_DIR=$(BUILD)/osc/slope/run \
	  bash benches/osc/osc_slope.sh | tee $(BUILD)/osc/slope/figures.txt

# crossings of the specification's ranges, run once outside signoff, with the headers of mk/crossings.mk
$(addprefix osc-,$(CROSSINGS)): osc-%:
	mkdir -p $(BUILD)/osc/$@
	benches/corner_header.sh $(CROSS_PROCESS_$*) | sed $(CROSS_EDIT_$*) > $(BUILD)/osc/$@/header.spice
	cat $(wildcard $(addprefix circuits/,$(addsuffix .spice,$(OSC_CELLS)))) > $(BUILD)/osc/$@/cells.spice
	set -o pipefail; SIGNOFF_HEADER=$(BUILD)/osc/$@/header.spice SIGNOFF_NETLIST=$(BUILD)/osc/$@/cells.spice \
	  SIGNOFF_DIR=$(BUILD)/osc/$@/run SIGNOFF_CORNER=$@ bash benches/osc/osc.sh | tee $(BUILD)/osc/$@/figures.txt
