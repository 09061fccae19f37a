OSC_CELLS := bias_gen dco_dac dco_ring dco_bank clk_buffer mon_prescaler div23
OSC_CORNERS := tt ss ff

.PHONY: test-osc osc osc-slope osc-ss-cold osc-ff-hot $(addprefix osc-,$(OSC_CORNERS))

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

# frequency against code near 1.2 GHz at tt, with the dco's own power
osc-slope:
	mkdir -p $(BUILD)/osc/slope
	benches/corner_header.sh tt > $(BUILD)/osc/slope/header.spice
	cat $(wildcard $(addprefix circuits/,$(addsuffix .spice,$(OSC_CELLS)))) > $(BUILD)/osc/slope/cells.spice
	set -o pipefail; OSC_BAND=3 OSC_CODES="576 608 640 672 704" SIGNOFF_HEADER=$(BUILD)/osc/slope/header.spice \
	  SIGNOFF_NETLIST=$(BUILD)/osc/slope/cells.spice SIGNOFF_DIR=$(BUILD)/osc/slope/run \
	  bash benches/osc_slope.sh | tee $(BUILD)/osc/slope/figures.txt

# crossings of the specification's ranges, run once outside signoff
osc-ss-cold: OSC_PROCESS = ss
osc-ss-cold: OSC_TEMP = -40
osc-ss-cold: OSC_VDD = 1.71
osc-ff-hot: OSC_PROCESS = ff
osc-ff-hot: OSC_TEMP = 125
osc-ff-hot: OSC_VDD = 1.71
osc-ss-cold osc-ff-hot:
	mkdir -p $(BUILD)/osc/$@
	benches/corner_header.sh $(OSC_PROCESS) | sed -e 's/^\.temp .*/.temp $(OSC_TEMP)/' \
	  -e 's/^\.param vdd=.*/.param vdd=$(OSC_VDD)/' > $(BUILD)/osc/$@/header.spice
	cat $(wildcard $(addprefix circuits/,$(addsuffix .spice,$(OSC_CELLS)))) > $(BUILD)/osc/$@/cells.spice
	set -o pipefail; SIGNOFF_HEADER=$(BUILD)/osc/$@/header.spice SIGNOFF_NETLIST=$(BUILD)/osc/$@/cells.spice \
	  SIGNOFF_DIR=$(BUILD)/osc/$@/run SIGNOFF_CORNER=$@ SIGNOFF_VDD=$(OSC_VDD) \
	  bash benches/osc.sh | tee $(BUILD)/osc/$@/figures.txt
