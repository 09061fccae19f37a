DAC_BUILD := $(BUILD)/dac
DAC_CORNERS := tt ss ff
DAC_KIT := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: dac-carry $(addprefix dac-carry-,$(DAC_CORNERS))

dac-carry: $(addprefix dac-carry-,$(DAC_CORNERS))

# the dac bench outside signoff at one corner, without mismatch: its title, the corner's models, the kit cells,
# the leaves, then the bench
$(addprefix dac-carry-,$(DAC_CORNERS)): dac-carry-%: circuits/bias_gen.spice circuits/dco_dac.spice benches/dac/dac.sp
	mkdir -p $(DAC_BUILD)/$*
	{ head -n 1 benches/dac/dac.sp; benches/corner_header.sh $*; echo ".include $(DAC_KIT)"; \
	  cat circuits/bias_gen.spice circuits/dco_dac.spice; tail -n +2 benches/dac/dac.sp; } > $(DAC_BUILD)/$*/deck.sp
	cd $(DAC_BUILD)/$* && ngspice -b deck.sp > run.log 2>&1
	grep -E '^(carry_[a-z0-9_]+|dnl_lsb) = ' $(DAC_BUILD)/$*/run.log | tee $(DAC_BUILD)/$*/result.txt
	grep -q '^carry_fc = ' $(DAC_BUILD)/$*/result.txt
