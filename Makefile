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
channel: cosim layout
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
curves: cosim layout
	signoff sim corners/curves.toml dac --corner tt,slow_cold,slow_hot,fast_hot -j $(JOBS) --out $(BUILD)/signoff/curves

datasheet: curves layout-png
	python3 doc/plots.py --run $(BUILD)/signoff/akips --curves $(BUILD)/signoff/curves

# MODEL RECORDS
# Outside CI: linearity over 100 charges, hit arrival against the clock, dead time and hit trains, run on
# the model with its default parameters.
model-records:
	python3 model/records.py --report doc/model_records.rst

# LAYOUT
# One Magic script a cell, then the channel assembled from the cells' saved views, its LEF, and the
# channel's schematic for the assembled LVS: the leaf subcircuits and the top without the wire loads,
# which the flat extraction has in their place.
MAGIC  := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT := $(BUILD)/layout
CELLS  := akips_bias akips_preamp akips_disc akips_thdac akips_peakdet akips_bootsw akips_holdcap akips_buffer
CELL_GDS := $(CELLS:%=$(LAYOUT)/%.gds)

$(LAYOUT)/%.gds: layout/%.tcl layout/akips_kit.tcl
	@mkdir -p $(LAYOUT)
	@rm -f $@
	$(MAGIC) $< > $(LAYOUT)/$*.log 2>&1 || (tail -20 $(LAYOUT)/$*.log; exit 1)
	@test -s $@ || (tail -20 $(LAYOUT)/$*.log; echo "no $@ written"; exit 1)

$(LAYOUT)/akips_channel.gds: layout/akips_channel.tcl layout/akips_kit.tcl $(CELL_GDS)
	@rm -f $@ $(LAYOUT)/akips_channel.lef
	$(MAGIC) $< > $(LAYOUT)/akips_channel.log 2>&1 || (tail -20 $(LAYOUT)/akips_channel.log; exit 1)
	@test -s $@ -a -s $(LAYOUT)/akips_channel.lef || (tail -20 $(LAYOUT)/akips_channel.log; echo "no $@ written"; exit 1)

$(LAYOUT)/akips_channel.sp: circuits/akips_channel.sp $(CELLS:%=circuits/%.sp)
	@mkdir -p $(LAYOUT)
	(cat $(CELLS:%=circuits/%.sp); grep -v '^cw_' circuits/akips_channel.sp) > $@

# SIMULATED NETLISTS
# signoff extracts the cells one after the other, and each cell's parallel fingers are merged into one
# device with its count as m, as the schematic writes them, which halves the simulation time. The
# configurations simulate these (their extracted key); signoff checks them against the schematic.
$(LAYOUT)/cells.extracted: $(CELL_GDS) $(CELLS:%=circuits/%.sp) layout/extract_cells.toml layout/merge_fingers.py
	signoff extract layout/extract_cells.toml $(CELLS) > $(LAYOUT)/cells.extract.log 2>&1 || (tail -20 $(LAYOUT)/cells.extract.log; exit 1)
	for cell in $(CELLS); do python3 layout/merge_fingers.py build/extracted/$$cell.spice $(LAYOUT)/$$cell.sim.spice --schematic circuits/$$cell.sp || exit 1; done
	touch $@

$(LAYOUT)/akips_channel.sim.spice: $(LAYOUT)/akips_channel.gds $(LAYOUT)/akips_channel.sp layout/extract_channel.toml layout/merge_fingers.py
	signoff extract layout/extract_channel.toml akips_channel > $(LAYOUT)/channel.extract.log 2>&1 || (tail -20 $(LAYOUT)/channel.extract.log; exit 1)
	python3 layout/merge_fingers.py build/extracted/akips_channel.spice $@ --schematic $(LAYOUT)/akips_channel.sp

layout: $(CELL_GDS) $(LAYOUT)/cells.extracted $(LAYOUT)/akips_channel.gds $(LAYOUT)/akips_channel.sp $(LAYOUT)/akips_channel.sim.spice

layout-png: layout
	$(PYTHON_EXE) layout/plot_channel.py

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
