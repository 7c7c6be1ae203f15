SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/grainclk.toml
CORNER ?= tt_27C_1v80
BUILD := build
BENCHES := oscillator detector clock divide delay sampler model loop_whole top_gate

export TMPDIR := /tmp

PIP_FLAGS := -q --disable-pip-version-check

.PHONY: all setup rtl test pytest frac logic lms synth flow gate signoff pending results run presets plots oscillator-runs layout extracted layout-plot dtc-signoff $(BENCHES) clean

all: rtl

# SET-UP
setup:
	$(PYTHON) -m pip install $(PIP_FLAGS) -r requirements.txt

# LOGIC
rtl: $(BUILD)/rtl/grainclk_frac.vvp $(BUILD)/rtl/grainclk_lms.vvp

$(BUILD)/rtl/grainclk_frac.vvp: rtl/grainclk_frac.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s grainclk_frac -o $@ $<

$(BUILD)/rtl/grainclk_lms.vvp: rtl/grainclk_lms.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s grainclk_lms -o $@ $<

frac: $(BUILD)/rtl/frac_tb.vvp
	vvp -n $<

# Self-checking bench of the whole control logic around a behavioural loop,
# about five minutes
logic:
	tb/run_logic.sh

# The flow's synthesis alone, with cells by module and the timing before
# placement at the slow and fast corners. VCD=file adds the power of the
# locked, settled state from a logic bench run with +vcd=file.
synth:
	$(if $(VCD),FLOW_VCD=$(abspath $(VCD)) FLOW_VCD_SCOPE=logic_tb/dut) flow/synth.sh

# ORFS on sky130hd from the RTL to a routed block at the slow and fast corners,
# about 15 minutes on two threads. It prints the flow bench's figures and
# rewrites flow/logic_power.txt.
flow:
	flow/run.sh --power-file flow/logic_power.txt

# The logic bench on the netlist that synthesis wrote, with the kit's cell
# models and no timing. It needs the netlist of a `make flow` run.
gate:
	tb/run_gate.sh

$(BUILD)/rtl/frac_tb.vvp: rtl/grainclk_frac.sv rtl/grainclk_reciprocal.sv tb/frac_tb.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# The LMS bench prints failures = N and exits with status 1 on any miss.
lms: $(BUILD)/rtl/lms_tb.vvp
	vvp -n $<

$(BUILD)/rtl/lms_tb.vvp: rtl/grainclk_frac.sv rtl/grainclk_lms.sv tb/lms_tb.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# LAYOUT
PYTHON_EXE ?= /opt/eda/bin/python3

layout:
	$(PYTHON_EXE) layout/dtc.py $(BUILD)/gds/dtc.gds

# Magic's netlist of the DTC and the same with each device's fingers as one
# instance, which signoff/dtc.toml simulates
extracted: layout
	signoff extract -D merged= $(DTC_CONFIG) dtc
	$(PYTHON) layout/merge_fingers.py $(BUILD)/extracted/dtc.spice $(BUILD)/extracted/dtc_merged.spice

dtc-signoff: extracted
	signoff run $(DTC_CONFIG)

layout-plot: layout
	$(PYTHON_EXE) layout/plot.py $(BUILD)/gds/dtc.gds doc/plots/dtc_layout.png

# TESTS
pytest:
	$(PYTHON) -m pytest -q tests

# The logic bench runs inside the sign-off, as bench logic.
test: setup rtl frac lms pytest layout signoff pending

# Both configurations side by side, the whole generator with a slot for each
# core. Its loop rows come first in the limits, so its three loop runs start
# first and the block runs pack the other cores. The drawn DTC runs at the
# lowest priority, so its extracted runs take only the cores that the whole
# generator leaves idle, and its log follows the main one.
DTC_CONFIG := signoff/dtc.toml
SLOTS := $(shell nproc)

signoff: rtl extracted
	@mkdir -p $(BUILD); \
	nice -n 19 signoff run -j 3 $(DTC_CONFIG) > $(BUILD)/signoff-dtc.log 2>&1 & drawn=$$!; \
	signoff run -j $(SLOTS) $(CONFIG); main=$$?; \
	wait $$drawn; drawn_status=$$?; \
	echo "== $(DTC_CONFIG)"; cat $(BUILD)/signoff-dtc.log; \
	test $$main -eq 0 && test $$drawn_status -eq 0

# The README's table of results, from the last whole sign-off run
results:
	$(PYTHON) -m grainclk.results $(BUILD)/signoff/grainclk

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# ONE BENCH AT ONE CORNER
$(BENCHES): rtl
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# PRESET SWEEP
# The loop's preset alone (band search, secant and settled ring check) at six
# words over the range and at every corner, about a minute each.
PRESET_WORDS := 10:0xE000 11:0x0400 13:0x5555 15:0xA000 17:0x028F 19:0xF000
PRESET_CORNERS := tt_27C_1v80,ss_125C_1v71,ff_m40C_1v89
presets: rtl
	@for word in $(PRESET_WORDS); do \
	  n=$${word%%:*}; f=$${word##*:}; \
	  signoff sim $(CONFIG) loop_whole --corner $(PRESET_CORNERS) \
	    -D loop_stop=preset -D n_int=$$n -D f_frac=$$f --out $(BUILD)/signoff/preset-$$n-$$f \
	    | grep '^loop_whole' || exit 1; \
	done

# MAIN JOB
# The whole transistor loop at the typical corner, at the default word
# (N = 19, F = 0xF000) or at another one: make run N=10 F=0xE000.
N ?= 19
F ?= 0xF000
run: setup rtl
	GRAINCLK_PLOT=$(CURDIR)/doc/plots/lock_transient.png signoff sim $(CONFIG) loop_whole --corner tt_27C_1v80 \
		-D n_int=$(N) -D f_frac=$(F) \
		--out $(BUILD)/signoff/loop_whole-tt-$(N)-$(F)

# PLOTS
# Drawn from recorded runs: the oscillator bench at three corners
# (make oscillator-runs), the whole loop at tt (make run) and the model
# bench's noise runs at tt (the sign-off's run, or NOISE_RUN=folder). The DTC's
# picture comes from the GDS that make layout writes.
plots: layout-plot
	$(PYTHON) -m grainclk.plots
	$(PYTHON) -m grainclk.noise_plot $(or $(NOISE_RUN),$(BUILD)/signoff/grainclk/spec/model/tt_27C_1v80) doc/plots/phase_noise.png

oscillator-runs:
	signoff sim $(CONFIG) oscillator --corner tt_27C_1v80 --out $(BUILD)/signoff/oscillator-tt
	signoff sim $(CONFIG) oscillator --corner ss_125C_1v71 --out $(BUILD)/signoff/oscillator-ss
	signoff sim $(CONFIG) oscillator --corner ff_m40C_1v89 --out $(BUILD)/signoff/oscillator-ff

clean:
	rm -rf $(BUILD)
