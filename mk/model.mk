MODEL_BUILD := $(BUILD)/model

.PHONY: model-bench model-test model-response

model-bench:
	bash benches/logic.sh

model-test:
	$(PYTHON) -m pytest -q tests/test_model_*.py

model-response: $(MODEL_BUILD)/logic/logic_bench.vvp
	$(PYTHON) benches/logic_response.py $< $(MODEL_BUILD)/response

$(MODEL_BUILD)/logic/logic_bench.vvp: $(wildcard model/*.sv rtl/*.sv) benches/logic_bench.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s logic_bench model/*.sv rtl/*.sv benches/logic_bench.sv
