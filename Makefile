SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/grainclk.toml
CORNER ?= tt_27C_1v80
BUILD := build
BENCHES := oscillator detector clock divide delay sampler model loop

export TMPDIR := /tmp

.PHONY: all rtl test pytest logic signoff pending run $(BENCHES) clean

all: rtl

# LOGIC
rtl: $(BUILD)/rtl/grainclk_frac.vvp

$(BUILD)/rtl/grainclk_frac.vvp: rtl/grainclk_frac.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s grainclk_frac -o $@ $<

logic: $(BUILD)/rtl/frac_tb.vvp
	vvp -n $<

$(BUILD)/rtl/frac_tb.vvp: rtl/grainclk_frac.sv tb/frac_tb.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# TESTS
pytest:
	$(PYTHON) -m pytest -q tests

test: rtl logic pytest signoff pending

signoff: rtl
	signoff run $(CONFIG)

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# ONE BENCH AT ONE CORNER
$(BENCHES): rtl
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# MAIN JOB
run: rtl
	$(PYTHON) -m grainclk.loop --corner $(CORNER) --plot doc/plots/lock_transient.png

clean:
	rm -rf $(BUILD)
