.PHONY: measure-test lock-plot

measure-test:
	$(PYTHON) -m pytest -q tests/test_measure_*.py

# LOG names a loop log, for example LOG=build/loop/tt/loop.csv
lock-plot:
	@test -n "$(LOG)" || { echo "lock-plot: set LOG to a loop log" >&2; exit 2; }
	$(PYTHON) scripts/plot_lock.py $(LOG) $(BUILD)/measure/$(basename $(notdir $(LOG))).png
