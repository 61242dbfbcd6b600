BUILD    := build
COSIM    := $(BUILD)/cosim
RTL      := rtl/akips_holdctl.sv rtl/akips_holdctl_cosim.sv
IVERILOG := iverilog -g2012 -Wall
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS     ?= $(shell nproc)

.PHONY: all cosim sequences channel crossings curves datasheet model-records test layout layout-png signoff check clean

all: cosim

# CONTROLLER FOR D_COSIM
cosim: $(COSIM)/akips_channel.vvp

$(COSIM)/akips_channel.vvp: $(RTL) tb/akips_sequencer.sv tb/akips_channel_cosim.sv
	mkdir -p $(COSIM)
	$(IVERILOG) -s akips_channel_cosim -o $@ $^

# DIRECTED CONTROLLER SEQUENCES
$(COSIM)/akips_holdctl_tb.vvp: rtl/akips_holdctl.sv tb/akips_holdctl_tb.sv
	mkdir -p $(COSIM)
	$(IVERILOG) -s akips_holdctl_tb -o $@ $^

sequences: $(COSIM)/akips_holdctl_tb.vvp
	vvp -n $<

# CHANNEL AT TYPICAL
channel: cosim
	signoff sim signoff/akips.toml channel --corner tt

# CROSSED CORNERS
# Outside CI: each block's shortest bench at the crossings, and the whole cycles at the two that
# stress headroom and switch voltage most.
CROSSINGS := ss_hv_hot,ff_lv_cold,ff_hv_cold,slow_cold_low,ss_lv_hot_low,ff_hv_hot_high

crossings: cosim layout
	signoff sim corners/crossings.toml preamp stability startup refresh carried trim --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out $(BUILD)/signoff/crossings_blocks
	signoff sim corners/crossings.toml inl channel --corner slow_cold_low,ff_hv_cold -j $(JOBS) --out $(BUILD)/signoff/crossings_cycles

# DATASHEET
# Outside CI: the threshold against the code at the four corners, then the curves and the results
# table from the last signoff run of the channel.
curves: cosim
	signoff sim corners/curves.toml dac --corner tt,slow_cold,slow_hot,fast_hot -j $(JOBS) --out $(BUILD)/signoff/curves

datasheet: curves layout-png
	python3 doc/plots.py --run $(BUILD)/signoff/akips --curves $(BUILD)/signoff/curves

# MODEL RECORDS
# Outside CI: linearity over 100 charges, hit arrival against the clock, dead time and hit trains, run on
# the model with its default parameters.
model-records:
	python3 model/records.py --report doc/model_records.rst

# HOLD-PATH LAYOUT
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	rm -rf $(BUILD)/layout
	mkdir -p $(BUILD)
	$(MAGIC) layout/akips_core.tcl > $(BUILD)/layout.log 2>&1 || (tail -20 $(BUILD)/layout.log; exit 1)

layout-png: layout
	$(PYTHON_EXE) layout/plot_core.py

# MEASUREMENT TESTS
test:
	python3 -m pytest -q tests

# SIGN-OFF
# Every configuration runs whole, all at once, since the smaller ones would otherwise wait for the
# longest. Each log is printed when all are done, and the open items whatever the verdict.
signoff: cosim layout
	@mkdir -p $(BUILD)/logs; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  (signoff run $$config -j $(JOBS) > $(BUILD)/logs/$$name.log 2>&1; echo $$? > $(BUILD)/logs/$$name.status) & \
	done; \
	wait; \
	status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo; echo "== signoff run $$config"; cat $(BUILD)/logs/$$name.log; \
	  [ "$$(cat $(BUILD)/logs/$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

check: test signoff

clean:
	rm -rf $(BUILD)

include tb/logic.mk
