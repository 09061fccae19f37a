# set-up, the main job and the tests

PIP_PACKAGES := numpy scipy matplotlib pytest

.PHONY: deps loop test pytest signoff pending

deps: build/.deps cosim model-binary

build/.deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check $(PIP_PACKAGES)
	mkdir -p build && touch $@

# closed loop at tt, with its lock-transient plot
loop: deps
	set -o pipefail; signoff sim signoff/devspread.toml loop --corner tt | tee build/loop_tt.txt
	mkdir -p doc/plots
	$(PYTHON) scripts/plot_lock.py build/signoff/devspread.sim.loop/spec/loop/tt/settling/loop_log.csv \
	  doc/plots/lock_transient.png --title "loop bench settling run at tt: schematic tdc, behavioural oscillator"

# a pytest for each test file, eight at once; each file keeps its own work folder under build/
TEST_FILES := $(sort $(wildcard tests/test_*.py))

pytest: deps
	@$(MAKE) --no-print-directory -j8 --output-sync=target $(patsubst tests/%.py,pytest/%,$(TEST_FILES))

pytest/%: deps
	$(PYTHON) -m pytest -q -p no:cacheprovider tests/$*.py

signoff: deps
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config | tee build/$$(basename $$config .toml).signoff.txt; \
	  tail -n 1 build/$$(basename $$config .toml).signoff.txt | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done

pending:
	@echo "== signoff/pending"; cat signoff/pending

test: pytest signoff pending
