BUILD    := build
COSIM    := $(BUILD)/cosim
RTL      := rtl/akips_holdctl.sv rtl/akips_holdctl_cosim.sv
IVERILOG := iverilog -g2012 -Wall

.PHONY: all cosim test channel sequences clean

all: cosim

cosim: $(COSIM)/akips_channel.vvp

$(COSIM)/akips_channel.vvp: $(RTL) tb/akips_sequencer.sv tb/akips_channel_cosim.sv
	mkdir -p $(COSIM)
	$(IVERILOG) -s akips_channel_cosim -o $@ $^

$(COSIM)/akips_holdctl_tb.vvp: rtl/akips_holdctl.sv tb/akips_holdctl_tb.sv
	mkdir -p $(COSIM)
	$(IVERILOG) -s akips_holdctl_tb -o $@ $^

sequences: $(COSIM)/akips_holdctl_tb.vvp
	vvp -n $<

channel: cosim
	signoff sim signoff/akips.toml channel --corner tt

test: cosim
	python3 -m pytest -q tests

clean:
	rm -rf $(BUILD)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS    ?= $(shell nproc)

.PHONY: check signoff
check: cosim test signoff

signoff: cosim
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config -j $(JOBS) || status=1; \
	done; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status
