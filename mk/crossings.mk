CROSS_BUILD := $(BUILD)/crossings
CROSS_KIT := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CROSSINGS := ss-cold ff-hot ss-low-rc ff-high-rc

# transistor corner of each crossing, and the edits to that corner's header
CROSS_PROCESS_ss-cold := ss
CROSS_PROCESS_ff-hot := ff
CROSS_PROCESS_ss-low-rc := ss
CROSS_PROCESS_ff-high-rc := ff
CROSS_EDIT_ss-cold := -e 's/^\.temp .*/.temp -40/' -e 's/^\.param vdd=.*/.param vdd=1.71/'
CROSS_EDIT_ff-hot := -e 's/^\.temp .*/.temp 125/' -e 's/^\.param vdd=.*/.param vdd=1.71/'
CROSS_EDIT_ss-low-rc := -e '/res\|cap/s/_high/_low/g'
CROSS_EDIT_ff-high-rc := -e '/res\|cap/s/_low/_high/g'

.PHONY: crossings $(foreach block,dac dac-glitch buffer,$(addprefix $(block)-cross-,$(CROSSINGS)))

crossings: $(foreach block,dac dac-glitch buffer,$(addprefix $(block)-cross-,$(CROSSINGS)))

# plain decks outside signoff: the bench's title, the crossing's models, the kit cells, the leaves, then the bench
# NAME, bench, crossing, leaves
define cross_deck
	mkdir -p $(CROSS_BUILD)/$(1)
	{ head -n 1 $(2); benches/corner_header.sh $(CROSS_PROCESS_$(3)) | sed $(CROSS_EDIT_$(3)); \
	  echo ".include $(CROSS_KIT)"; cat $(4); tail -n +2 $(2); } > $(CROSS_BUILD)/$(1)/deck.sp
	cd $(CROSS_BUILD)/$(1) && ngspice -b $(abspath $(CROSS_BUILD)/$(1))/deck.sp > run.log 2>&1
	grep -E '^[a-z0-9_{}]+ = ' $(CROSS_BUILD)/$(1)/run.log | tee $(CROSS_BUILD)/$(1)/result.txt
endef

$(addprefix dac-cross-,$(CROSSINGS)): dac-cross-%: circuits/bias_gen.spice circuits/dco_dac.spice benches/dac/dac.sp
	$(call cross_deck,dac-$*,benches/dac/dac.sp,$*,circuits/bias_gen.spice circuits/dco_dac.spice)
	grep -q '^dnl_lsb = ' $(CROSS_BUILD)/dac-$*/result.txt
	grep -q '^carry_fc = ' $(CROSS_BUILD)/dac-$*/result.txt

$(addprefix dac-glitch-cross-,$(CROSSINGS)): dac-glitch-cross-%: circuits/bias_gen.spice circuits/dco_dac.spice \
	  benches/dac/dac_glitch.sp
	$(call cross_deck,dac-glitch-$*,benches/dac/dac_glitch.sp,$*,circuits/bias_gen.spice circuits/dco_dac.spice)
	$(PYTHON) benches/cpu_minutes.py deck $(CROSS_BUILD)/dac-glitch-$*/run.log | tee -a $(CROSS_BUILD)/dac-glitch-$*/result.txt
	grep -q '^carry_error_fc = ' $(CROSS_BUILD)/dac-glitch-$*/result.txt

# duty, delay and power at 0.8, 1.0 and 1.2 GHz
$(addprefix buffer-cross-,$(CROSSINGS)): buffer-cross-%: circuits/clk_buffer.spice benches/osc/clk_buffer.sp
	$(call cross_deck,buffer-$*,benches/osc/clk_buffer.sp,$*,circuits/clk_buffer.spice)
	test $$(grep -c '^duty_pct = ' $(CROSS_BUILD)/buffer-$*/result.txt) -eq 3
