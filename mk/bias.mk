BIAS_BUILD := $(BUILD)/bias
BIAS_CORNERS := tt ss ff
BIAS_SEEDS := 1 2 3 4 5 6 7 8
BIAS_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: bias-test bias-benches bias-mismatch

bias-test:
	$(PYTHON) -m pytest -q tests/test_bias_*.py

bias-benches: $(foreach corner,$(BIAS_CORNERS),bias-startup-$(corner) bias-dac-$(corner) bias-carry-$(corner) bias-buffer-$(corner))

# plain decks outside signoff: the bench's title, the corner's models, the kit cells, the leaves, then the bench
define bias_deck
	mkdir -p $(BIAS_BUILD)/$(1)
	{ head -n 1 $(2); benches/corner_header.sh $(3) $(4); echo ".include $(BIAS_CELLS)"; \
	  cat $(5); tail -n +2 $(2); } > $(BIAS_BUILD)/$(1)/deck.sp
	cd $(BIAS_BUILD)/$(1) && ngspice -b $(abspath $(BIAS_BUILD)/$(1))/deck.sp > run.log 2>&1
	grep -E '^[a-z0-9_]+ = ' $(BIAS_BUILD)/$(1)/run.log | tee $(BIAS_BUILD)/$(1)/result.txt
endef

bias-startup-%: circuits/bias_gen.spice circuits/dco_dac.spice benches/bias/bias.sp
	$(call bias_deck,startup-$*,benches/bias/bias.sp,$*,,circuits/bias_gen.spice circuits/dco_dac.spice)
	grep -q '^startup_us' $(BIAS_BUILD)/startup-$*/result.txt

bias-dac-%: circuits/bias_gen.spice circuits/dco_dac.spice benches/dac/dac.sp
	$(call bias_deck,dac-$*,benches/dac/dac.sp,$*,,circuits/bias_gen.spice circuits/dco_dac.spice)
	grep -q '^dnl_lsb' $(BIAS_BUILD)/dac-$*/result.txt

bias-carry-%: circuits/bias_gen.spice circuits/dco_dac.spice benches/dac/dac_glitch.sp
	$(call bias_deck,carry-$*,benches/dac/dac_glitch.sp,$*,,circuits/bias_gen.spice circuits/dco_dac.spice)
	$(PYTHON) benches/cpu_minutes.py deck $(BIAS_BUILD)/carry-$*/run.log | tee -a $(BIAS_BUILD)/carry-$*/result.txt
	grep -q '^carry_error_fc' $(BIAS_BUILD)/carry-$*/result.txt

bias-buffer-%: circuits/clk_buffer.spice benches/osc/clk_buffer.sp
	$(call bias_deck,buffer-$*,benches/osc/clk_buffer.sp,$*,,circuits/clk_buffer.spice)
	grep -q '^duty_pct' $(BIAS_BUILD)/buffer-$*/result.txt

# dac mismatch at tt, one fixed seed a sample, as the dac row's samples
bias-mismatch: $(addprefix bias-mismatch-,$(BIAS_SEEDS))
	grep -H '^dnl_lsb' $(BIAS_BUILD)/mismatch-*/result.txt

bias-mismatch-%: circuits/bias_gen.spice circuits/dco_dac.spice benches/dac/dac.sp
	$(call bias_deck,mismatch-$*,benches/dac/dac.sp,tt,| sed 's/MC_MM_SWITCH=0/MC_MM_SWITCH=1/; s/seed=1/seed=$*/',circuits/bias_gen.spice circuits/dco_dac.spice)
	grep -q '^dnl_lsb' $(BIAS_BUILD)/mismatch-$*/result.txt
