SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/grainclk.toml
CORNER ?= tt_27C_1v80
BUILD := build
BENCHES := oscillator detector clock divide delay sampler model loop loop_whole

export TMPDIR := /tmp

PIP_FLAGS := -q --disable-pip-version-check

.PHONY: all setup rtl test pytest logic signoff pending run $(BENCHES) clean

all: rtl

# SET-UP
setup:
	$(PYTHON) -m pip install $(PIP_FLAGS) -r requirements.txt

# LOGIC
rtl: $(BUILD)/rtl/grainclk_frac.vvp $(BUILD)/rtl/loop_digital.vvp

$(BUILD)/rtl/grainclk_frac.vvp: rtl/grainclk_frac.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s grainclk_frac -o $@ $<

$(BUILD)/rtl/loop_digital.vvp: rtl/grainclk_frac.sv benches/behavioural/divider_model.sv benches/behavioural/loop_digital.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s loop_digital -o $@ $^

logic: $(BUILD)/rtl/frac_tb.vvp
	vvp -n $<

$(BUILD)/rtl/frac_tb.vvp: rtl/grainclk_frac.sv tb/frac_tb.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# TESTS
pytest:
	$(PYTHON) -m pytest -q tests

test: setup rtl logic pytest signoff pending

signoff: rtl
	signoff run $(CONFIG)

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# ONE BENCH AT ONE CORNER
$(BENCHES): rtl
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# MAIN JOB
run: setup rtl
	GRAINCLK_PLOT=$(CURDIR)/doc/plots/lock_transient.png signoff sim $(CONFIG) loop_whole --corner tt_27C_1v80

# PLOTS
plots:
	$(PYTHON) -m grainclk.noise_plot $(or $(NOISE_RUN),$(BUILD)/signoff/grainclk/spec/model/tt_27C_1v80) doc/plots/phase_noise.png

clean:
	rm -rf $(BUILD)
