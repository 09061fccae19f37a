RTL_SOURCES    := $(sort $(wildcard rtl/*.sv))
COSIM_DIR      := $(BUILD)/cosim
COSIM_LIBRARY  := $(COSIM_DIR)/devspread_cosim.so
NGSPICE        := $(shell command -v ngspice)
NGSPICE_SHIM   := $(if $(NGSPICE),$(abspath $(dir $(realpath $(NGSPICE)))../share/ngspice/scripts/src))
VERILATOR_LINT := verilator --lint-only -Wall -Wno-UNUSEDSIGNAL

.PHONY: cosim rtl-lint rtl-test logic-timing

cosim: $(COSIM_LIBRARY)

# The stock shim frees the Verilator context at the end of Cosim_setup, and the
# first $fopen then crashes ngspice. vlnggen searches the working folder before
# its own, so a copy with the context kept alive is placed there. Each build runs
# in its own folder and renames the library into place, so parallel builds do not
# collide.
$(COSIM_LIBRARY): cosim/devspread_cosim.sv $(RTL_SOURCES) mk/rtl.mk
	@set -e; test -d "$(NGSPICE_SHIM)" || { echo "cosim: no ngspice shim sources at '$(NGSPICE_SHIM)'" \
	    "(ngspice on PATH: '$(NGSPICE)')" >&2; exit 1; }; \
	mkdir -p $(COSIM_DIR); \
	work=$$(mktemp -d $(abspath $(COSIM_DIR))/build-XXXXXX); \
	mkdir -p $$work/src; \
	cp -r $(NGSPICE_SHIM)/ngspice $(NGSPICE_SHIM)/verilator_main.cpp $$work/src/; \
	sed -e 's/const std::unique_ptr<VerilatedContext> contextp{new VerilatedContext};/VerilatedContext *contextp = new VerilatedContext;/' \
	    -e 's/new Vlng{contextp.get()}/new Vlng{contextp}/' \
	    $(NGSPICE_SHIM)/verilator_shim.cpp > $$work/src/verilator_shim.cpp; \
	grep -q 'VerilatedContext \*contextp = new VerilatedContext;' $$work/src/verilator_shim.cpp; \
	grep -q 'new Vlng{contextp}' $$work/src/verilator_shim.cpp; \
	(cd $$work && env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL ngspice vlnggen -- --top-module devspread_cosim -Wno-UNUSEDSIGNAL \
	    $(abspath cosim/devspread_cosim.sv $(RTL_SOURCES)) > vlnggen.log 2>&1) || true; \
	cp $$work/vlnggen.log $(COSIM_DIR)/vlnggen.log; \
	test -f $$work/.so || { cat $$work/vlnggen.log; rm -rf $$work; exit 1; }; \
	grep -q 'src/verilator_shim.cpp' $$work/vlnggen.log; \
	mv $$work/.so $@.$$$$; mv -f $@.$$$$ $@; rm -rf $$work; \
	echo "built $@"

rtl-lint:
	$(VERILATOR_LINT) --top-module devspread_ctrl $(RTL_SOURCES)
	$(VERILATOR_LINT) --top-module devspread_top $(RTL_SOURCES)
	$(VERILATOR_LINT) --top-module devspread_cosim cosim/devspread_cosim.sv $(RTL_SOURCES)
	TMPDIR=/tmp yosys -q -p 'read_slang --top devspread_ctrl $(RTL_SOURCES); hierarchy -check -top devspread_ctrl; proc; check -assert'
	TMPDIR=/tmp yosys -q -p 'read_slang $(RTL_SOURCES); hierarchy -check -top devspread_top; proc; check -assert'

rtl-test:
	$(PYTHON) -m pytest -q tests/test_rtl_*.py

# setup slack of devspread_ctrl at ss, 100 C, 1.60 V with a 5% late derate
logic-timing:
	bash benches/logic/logic_timing.sh $(BUILD)/logic-timing devspread_ctrl $(filter-out rtl/devspread_top.sv,$(RTL_SOURCES))
