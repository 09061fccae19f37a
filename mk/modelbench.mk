.PHONY: modelbench modelbench-test model-binary
.PRECIOUS: $(BUILD)/modelbench/%/header.spice

MODELBENCH_CORNERS := tt ss ff
MODELBENCH_LEAVES := $(addprefix circuits/,$(addsuffix .spice,ref_receiver tdc_window gro tdc_counter \
  dco_ring dco_bank dco_dac bias_gen div23 div_retime mon_prescaler clk_buffer))
MODELBENCH_SOURCES := benches/model/model.py benches/model/model_bench.sv benches/fits.py benches/tdc/tdc_bench.py \
  benches/tdc/tdc_measure.py

modelbench-test:
	$(PYTHON) -m pytest -q tests/test_model_bench_fit.py

$(BUILD)/modelbench/%/header.spice: benches/corner_header.sh
	mkdir -p $(dir $@)
	benches/corner_header.sh $* > $@

$(BUILD)/modelbench/cells.spice: $(MODELBENCH_LEAVES)
	mkdir -p $(dir $@)
	cat $^ > $@

# the command bench as signoff runs it, one folder a corner
modelbench: $(addprefix modelbench-,$(MODELBENCH_CORNERS))

modelbench-%: $(BUILD)/modelbench/%/header.spice $(BUILD)/modelbench/cells.spice $(MODELBENCH_SOURCES)
	set -o pipefail; SIGNOFF_HEADER=$(abspath $<) SIGNOFF_NETLIST=$(abspath $(BUILD)/modelbench/cells.spice) \
	  SIGNOFF_DIR=$(abspath $(BUILD)/modelbench/$*/run) SIGNOFF_CORNER=$* \
	  SIGNOFF_VDD=$$(sed -n 's/^\.param vdd=//p' $<) $(PYTHON) benches/model/model.py | tee $(BUILD)/modelbench/$*/result.txt

# the model bench's Verilator build, made once with the project at the path the bench looks for
MODEL_BINARY := build/model/verilator/model_bench

model-binary: $(MODEL_BINARY)

$(MODEL_BINARY): $(wildcard model/*.sv rtl/*.sv) benches/model/model_bench.sv benches/model/model.py
	$(PYTHON) benches/model/model.py --build
	touch $@
