.PHONY: div-test div-bench div-prescaler div-speed div-crossings div-power

DIV_LEAVES := circuits/div23.spice circuits/div_retime.spice circuits/mon_prescaler.spice
DIV_SCRIPTS := benches/div/div.sh benches/div/div_bench.py benches/div/div_prescaler.sh benches/div/div_header.sh

div-test:
	$(PYTHON) -m pytest -q tests/test_div_*.py

# block runs outside signoff, one folder a run under build/div
# div-run-CORNER-SEQUENCE-HZ, for example div-run-ss-speed-2.0e9; corners as in benches/div/div_header.sh
div-run-%: $(DIV_LEAVES) circuits/divider.spice $(DIV_SCRIPTS)
	$(eval parts := $(subst -, ,$*))
	mkdir -p $(BUILD)/div/$*
	bash benches/div/div_header.sh $(word 1,$(parts)) > $(BUILD)/div/$*/header.spice
	cat $(DIV_LEAVES) > $(BUILD)/div/$*/cells.spice
	set -o pipefail; SIGNOFF_HEADER=$(abspath $(BUILD)/div/$*/header.spice) \
	  SIGNOFF_NETLIST=$(abspath $(BUILD)/div/$*/cells.spice) SIGNOFF_DIR=$(abspath $(BUILD)/div/$*) \
	  DIV_SEQUENCE=$(word 2,$(parts)) DIV_INPUT_HZ=$(word 3,$(parts)) \
	  bash benches/div/div.sh | tee $(BUILD)/div/$*/result.txt

# div-prescaler-CORNER-HZ
div-prescaler-%: $(DIV_LEAVES) $(DIV_SCRIPTS)
	$(eval parts := $(subst -, ,$*))
	mkdir -p $(BUILD)/div/prescaler-$*
	bash benches/div/div_header.sh $(word 1,$(parts)) > $(BUILD)/div/prescaler-$*/header.spice
	cat $(DIV_LEAVES) > $(BUILD)/div/prescaler-$*/cells.spice
	set -o pipefail; SIGNOFF_HEADER=$(abspath $(BUILD)/div/prescaler-$*/header.spice) \
	  SIGNOFF_NETLIST=$(abspath $(BUILD)/div/prescaler-$*/cells.spice) \
	  SIGNOFF_DIR=$(abspath $(BUILD)/div/prescaler-$*) PRESCALER_INPUT_HZ=$(word 2,$(parts)) \
	  bash benches/div/div_prescaler.sh | tee $(BUILD)/div/prescaler-$*/result.txt

# the whole word sequence at 1.35 GHz at each corner
div-bench: div-run-tt-full-1.35e9 div-run-ss-full-1.35e9 div-run-ff-full-1.35e9

# prescaler at the top of the bands: 1.75 GHz at tt and ss, 2.2 GHz at ff
div-prescaler: div-prescaler-tt-1.75e9 div-prescaler-ss-1.75e9 div-prescaler-ff-2.2e9

# short runs on both sides of the highest working input frequency; the failing runs are expected to fail
div-speed:
	-$(MAKE) div-run-tt-speed-2.6e9 div-run-tt-speed-2.9e9 div-run-tt-speed-3.2e9
	-$(MAKE) div-run-ss-speed-2.0e9 div-run-ss-speed-2.2e9 div-run-ss-speed-2.4e9
	-$(MAKE) div-run-ff-speed-3.2e9 div-run-ff-speed-3.6e9

div-crossings: div-run-ss_cold-speed-1.35e9 div-run-ff_hot_low-speed-1.35e9 \
	div-run-ss_low_rc-speed-1.35e9 div-run-ff_high_rc-speed-1.35e9 \
	div-prescaler-ss_cold-1.75e9 div-prescaler-ff_hot_low-2.2e9 \
	div-prescaler-ss_low_rc-1.75e9 div-prescaler-ff_high_rc-2.2e9

# divider supply at the loop's operating point, 1.2 GHz divided by 24
div-power: div-run-tt-power-1.2e9 div-prescaler-tt-1.2e9
