RTL_SOURCES    := $(sort $(wildcard rtl/*.sv))
COSIM_DIR      := $(BUILD)/cosim
COSIM_LIBRARY  := $(COSIM_DIR)/devspread_cosim.so
NGSPICE_SHIM   := /usr/local/share/ngspice/scripts/src
VERILATOR_LINT := verilator --lint-only -Wall -Wno-UNUSEDSIGNAL

.PHONY: cosim rtl-lint rtl-test

cosim: $(COSIM_LIBRARY)

# The stock shim frees the Verilator context at the end of Cosim_setup, and the
# first $fopen then crashes ngspice. vlnggen searches the working folder before
# its own, so a copy with the context kept alive is placed there.
$(COSIM_LIBRARY): cosim/devspread_cosim.sv $(RTL_SOURCES) mk/rtl.mk
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)/src
	cp -r $(NGSPICE_SHIM)/ngspice $(NGSPICE_SHIM)/verilator_main.cpp $(COSIM_DIR)/src/
	sed -e 's/const std::unique_ptr<VerilatedContext> contextp{new VerilatedContext};/VerilatedContext *contextp = new VerilatedContext;/' \
	    -e 's/new Vlng{contextp.get()}/new Vlng{contextp}/' \
	    $(NGSPICE_SHIM)/verilator_shim.cpp > $(COSIM_DIR)/src/verilator_shim.cpp
	grep -q 'VerilatedContext \*contextp = new VerilatedContext;' $(COSIM_DIR)/src/verilator_shim.cpp
	grep -q 'new Vlng{contextp}' $(COSIM_DIR)/src/verilator_shim.cpp
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module devspread_cosim -Wno-UNUSEDSIGNAL \
	    $(abspath cosim/devspread_cosim.sv $(RTL_SOURCES)) > vlnggen.log 2>&1
	test -f $(COSIM_DIR)/.so || { cat $(COSIM_DIR)/vlnggen.log; false; }
	grep -q 'src/verilator_shim.cpp' $(COSIM_DIR)/vlnggen.log
	mv $(COSIM_DIR)/.so $@

rtl-lint:
	$(VERILATOR_LINT) --top-module devspread_ctrl $(RTL_SOURCES)
	$(VERILATOR_LINT) --top-module devspread_cosim cosim/devspread_cosim.sv $(RTL_SOURCES)
	TMPDIR=/tmp yosys -q -p 'read_slang $(RTL_SOURCES); hierarchy -check -top devspread_ctrl; proc; check -assert'

rtl-test:
	$(PYTHON) -m pytest -q tests/test_rtl_*.py
