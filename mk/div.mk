.PHONY: div-test div-bench div-prescaler

DIV_CORNERS := tt ss ff
DIV_LEAVES := circuits/div23.spice circuits/div_retime.spice circuits/mon_prescaler.spice

div-test:
	$(PYTHON) -m pytest -q tests/test_div_*.py

# block runs outside signoff, one folder a corner under build/div
div-bench: $(addprefix div-bench-,$(DIV_CORNERS))

div-bench-%: $(DIV_LEAVES) circuits/divider.spice benches/div.sh benches/div_bench.py
	mkdir -p $(BUILD)/div/$*
	benches/corner_header.sh $* > $(BUILD)/div/$*/header.spice
	cat $(DIV_LEAVES) > $(BUILD)/div/$*/cells.spice
	set -o pipefail; SIGNOFF_HEADER=$(abspath $(BUILD)/div/$*/header.spice) SIGNOFF_NETLIST=$(abspath $(BUILD)/div/$*/cells.spice) \
	  SIGNOFF_DIR=$(abspath $(BUILD)/div/$*) bash benches/div.sh | tee $(BUILD)/div/$*/result.txt

# prescaler at the top of the bands: 1.75 GHz at tt and ss, 2.2 GHz at ff
div-prescaler: div-prescaler-tt-1.75e9 div-prescaler-ss-1.75e9 div-prescaler-ff-2.2e9

div-prescaler-%: $(DIV_LEAVES) benches/div_prescaler.sh benches/div_bench.py
	$(eval corner := $(word 1,$(subst -, ,$*)))
	$(eval frequency := $(word 2,$(subst -, ,$*)))
	mkdir -p $(BUILD)/div/prescaler-$*
	benches/corner_header.sh $(corner) > $(BUILD)/div/prescaler-$*/header.spice
	cat $(DIV_LEAVES) > $(BUILD)/div/prescaler-$*/cells.spice
	set -o pipefail; SIGNOFF_HEADER=$(abspath $(BUILD)/div/prescaler-$*/header.spice) \
	  SIGNOFF_NETLIST=$(abspath $(BUILD)/div/prescaler-$*/cells.spice) \
	  SIGNOFF_DIR=$(abspath $(BUILD)/div/prescaler-$*) PRESCALER_INPUT_HZ=$(frequency) \
	  bash benches/div_prescaler.sh | tee $(BUILD)/div/prescaler-$*/result.txt
