.PHONY: tdc-test tdc-bench tdc-sweep tdc-sequence tdc-restart tdc-nodes tdc-solver tdc-crossings

TDC_CORNERS := tt ss ff
TDC_LEAVES := circuits/ref_receiver.spice circuits/tdc_window.spice circuits/gro.spice circuits/tdc_counter.spice
TDC_SOURCES := $(TDC_LEAVES) circuits/tdc.spice benches/tdc/tdc_bench.py benches/tdc/tdc_measure.py measure/spectrum.py


tdc-test:
	$(PYTHON) -m pytest -q tests/test_tdc_*.py

$(BUILD)/tdc/%/header.spice: benches/corner_header.sh
	mkdir -p $(dir $@)
	benches/corner_header.sh $* > $@

$(BUILD)/tdc/cells.spice: $(TDC_LEAVES)
	mkdir -p $(dir $@)
	cat $(TDC_LEAVES) > $@

# crossings: a process corner at the other end of the temperature range, at the low supply
$(BUILD)/tdc/ss-cold/header.spice: benches/corner_header.sh
	mkdir -p $(dir $@)
	benches/corner_header.sh ss | sed 's/^\.temp .*/.temp -40/; s/^\.param vdd=.*/.param vdd=1.71/' > $@

$(BUILD)/tdc/ff-hot/header.spice: benches/corner_header.sh
	mkdir -p $(dir $@)
	benches/corner_header.sh ff | sed 's/^\.temp .*/.temp 125/; s/^\.param vdd=.*/.param vdd=1.71/' > $@

# the command bench as signoff runs it, one folder a corner
tdc-bench: $(addprefix tdc-bench-,$(TDC_CORNERS))

tdc-bench-%: $(BUILD)/tdc/%/header.spice $(BUILD)/tdc/cells.spice $(TDC_SOURCES) benches/tdc/tdc.sh
	set -o pipefail; SIGNOFF_HEADER=$(abspath $(BUILD)/tdc/$*/header.spice) SIGNOFF_NETLIST=$(abspath $(BUILD)/tdc/cells.spice) \
	  SIGNOFF_DIR=$(abspath $(BUILD)/tdc/$*) bash benches/tdc/tdc.sh | tee $(BUILD)/tdc/$*/result.txt

# 37 ps sweep from 0.5 to 6 ns, div-first windows and the over-range cases
tdc-sweep: $(addprefix tdc-sweep-,$(TDC_CORNERS))

tdc-sweep-%: $(BUILD)/tdc/%/header.spice $(BUILD)/tdc/cells.spice $(TDC_SOURCES)
	set -o pipefail; $(PYTHON) benches/tdc/tdc_bench.py --header $(BUILD)/tdc/$*/header.spice --netlist $(BUILD)/tdc/cells.spice \
	  --run $(BUILD)/tdc/sweep-$* --stimulus sweep | tee $(BUILD)/tdc/sweep-$*.txt

# short stimulus at the two crossings, one folder each
tdc-crossings: tdc-crossing-ss-cold tdc-crossing-ff-hot

tdc-crossing-%: $(BUILD)/tdc/%/header.spice $(BUILD)/tdc/cells.spice $(TDC_SOURCES)
	set -o pipefail; $(PYTHON) benches/tdc/tdc_bench.py --header $(BUILD)/tdc/$*/header.spice --netlist $(BUILD)/tdc/cells.spice \
	  --run $(BUILD)/tdc/crossing-$* --stimulus short | tee $(BUILD)/tdc/crossing-$*.txt

# state order over one ring period, read by the decoder's test
tdc-sequence: $(BUILD)/tdc/tt/header.spice $(BUILD)/tdc/cells.spice $(TDC_SOURCES) benches/tdc/tdc_sequence.py
	$(PYTHON) benches/tdc/tdc_sequence.py --header $(BUILD)/tdc/tt/header.spice --netlist $(BUILD)/tdc/cells.spice \
	  --run $(BUILD)/tdc/sequence --out tests/cases/gro_state_sequence.txt

# unshaped error of the gated ring at restart, against a free-running copy, one folder a corner
tdc-restart: $(addprefix tdc-restart-,$(TDC_CORNERS))

tdc-restart-%: $(BUILD)/tdc/%/header.spice $(BUILD)/tdc/cells.spice benches/tdc/gro_restart.py
	set -o pipefail; $(PYTHON) benches/tdc/gro_restart.py --header $(BUILD)/tdc/$*/header.spice --netlist $(BUILD)/tdc/cells.spice \
	  --run $(BUILD)/tdc/restart-$* | tee $(BUILD)/tdc/restart-$*.txt

# output and inner-node capacitance of a held stage at tt
tdc-nodes: $(BUILD)/tdc/tt/header.spice $(BUILD)/tdc/cells.spice benches/tdc/gro_nodes.py
	set -o pipefail; $(PYTHON) benches/tdc/gro_nodes.py --header $(BUILD)/tdc/tt/header.spice --netlist $(BUILD)/tdc/cells.spice \
	  --run $(BUILD)/tdc/nodes | tee $(BUILD)/tdc/nodes.txt

# 24 ramp readings at tt as the bench takes them, with the default sparse solver, and with the pacer's step halved
# two runs at a time
tdc-solver: $(BUILD)/tdc/tt/header.spice $(BUILD)/tdc/cells.spice $(TDC_SOURCES)
	set -e; for pair in "bench||;sparse|--options|method=trap rshunt=1e12" "step|--pace|20e9"; do \
	  IFS=';' read -ra cases <<< "$$pair"; \
	  for case in "$${cases[@]}"; do \
	    IFS='|' read name flag value <<< "$$case"; \
	    $(PYTHON) benches/tdc/tdc_bench.py --header $(BUILD)/tdc/tt/header.spice --netlist $(BUILD)/tdc/cells.spice \
	      --run $(BUILD)/tdc/solver-$$name --stimulus ramp --cycles 24 $${flag:+"$$flag" "$$value"} > $(BUILD)/tdc/solver-$$name.txt & \
	  done; wait; \
	done
	grep -H "step_ps\|residual_rms\|enable_skew_ps" $(BUILD)/tdc/solver-*.txt
	for name in sparse step; do \
	  paste $(BUILD)/tdc/solver-bench/codes.txt $(BUILD)/tdc/solver-$$name/codes.txt | \
	    awk -v name=$$name '$$2 != $$5 {n++} END {print name ": " n + 0 " of " NR " codes differ from the bench"}'; \
	done

# the counter alone with its clock parked 60 ns high and 60 ns low at five counts, one folder a corner
# counting period: 30 ring steps at each corner, ff-hot from the stage 0 rises of its crossing run
.PHONY: tdc-counter-hold
TDC_COUNTER_CORNERS := tt ss ff ss-cold ff-hot
TDC_COUNTER_PERIOD_tt := 720e-12
TDC_COUNTER_PERIOD_ss := 966e-12
TDC_COUNTER_PERIOD_ff := 570e-12
TDC_COUNTER_PERIOD_ss-cold := 914e-12
TDC_COUNTER_PERIOD_ff-hot := 720e-12

tdc-counter-hold: $(addprefix tdc-counter-hold-,$(TDC_COUNTER_CORNERS))

tdc-counter-hold-%: $(BUILD)/tdc/%/header.spice circuits/tdc_counter.spice benches/tdc/counter_hold.py benches/tdc/tdc_bench.py
	set -o pipefail; $(PYTHON) benches/tdc/counter_hold.py --header $(BUILD)/tdc/$*/header.spice --netlist circuits/tdc_counter.spice \
	  --run $(BUILD)/tdc/counter-hold-$* --period $(TDC_COUNTER_PERIOD_$*) | tee $(BUILD)/tdc/counter-hold-$*.txt
