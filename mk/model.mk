MODEL_BUILD := $(BUILD)/model

.PHONY: model-bench model-test model-response

model-bench:
	bash benches/logic/logic.sh

model-test:
	$(PYTHON) -m pytest -q tests/test_model_*.py

# closed-loop response at loop-gain errors of -20%, 0 and +25%
model-response: $(MODEL_BUILD)/logic/logic_bench.vvp
	$(PYTHON) benches/logic/logic_response.py --lock-us 15 --gain-error -0.2 $< $(MODEL_BUILD)/response
	$(PYTHON) benches/logic/logic_response.py --lock-us 15 --gain-error 0 $< $(MODEL_BUILD)/response
	$(PYTHON) benches/logic/logic_response.py --lock-us 15 --gain-error 0.25 $< $(MODEL_BUILD)/response

$(MODEL_BUILD)/logic/logic_bench.vvp: $(wildcard model/*.sv rtl/*.sv) benches/logic/logic_bench.sv benches/logic/logic_load_check.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s logic_bench model/*.sv rtl/*.sv benches/logic/logic_bench.sv benches/logic/logic_load_check.sv
