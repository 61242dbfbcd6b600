# CONTROLLER BENCH AROUND THE MODEL AND RESET TEST
# Each prints its figure and comment lines starting with #. A run that does not reach its figure fails
# the target, while failed checks only raise the figure.
LOGIC       := $(BUILD)/logic
LOGIC_MODEL ?= model/akips_channel_model.sv

.PHONY: logic

$(LOGIC)/akips_channel_tb.vvp: rtl/akips_holdctl.sv $(LOGIC_MODEL) tb/akips_channel_tb.sv
	@mkdir -p $(LOGIC)
	@$(IVERILOG) -s akips_channel_tb -o $@ $^ > $(LOGIC)/akips_channel_tb.build.log 2>&1 \
	  || { sed 's/^/# /' $(LOGIC)/akips_channel_tb.build.log; rm -f $@; exit 1; }

$(LOGIC)/akips_reset_tb.vvp: rtl/akips_holdctl.sv tb/akips_reset_tb.sv
	@mkdir -p $(LOGIC)
	@$(IVERILOG) -s akips_reset_tb -o $@ $^ > $(LOGIC)/akips_reset_tb.build.log 2>&1 \
	  || { sed 's/^/# /' $(LOGIC)/akips_reset_tb.build.log; rm -f $@; exit 1; }

# $(1) bench, $(2) figure
define logic_run
timeout 1800 vvp -n $(LOGIC)/$(1).vvp > $(LOGIC)/$(1).log 2>&1 \
  || { sed 's/^/# /' $(LOGIC)/$(1).log; echo "# $(1) stopped before its end"; exit 1; }; \
grep -q '^$(2) = [0-9][0-9]*$$' $(LOGIC)/$(1).log \
  || { sed 's/^/# /' $(LOGIC)/$(1).log; echo "# $(1) printed no $(2)"; exit 1; }; \
sed -e '/^$(2) = /b' -e '/^#/b' -e 's/^/# /' $(LOGIC)/$(1).log
endef

logic: $(LOGIC)/akips_channel_tb.vvp $(LOGIC)/akips_reset_tb.vvp
	@$(call logic_run,akips_channel_tb,failures)
	@$(call logic_run,akips_reset_tb,unknown_outputs)
