MODEL_BUILD := $(BUILD)/model

.PHONY: model-bench model-test model-response

model-bench:
	SIGNOFF_DIR=$(MODEL_BUILD)/logic bash benches/logic.sh

model-test:
	$(PYTHON) -m pytest -q tests/test_model_*.py
