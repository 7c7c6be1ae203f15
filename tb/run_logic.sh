#!/bin/bash
set -euo pipefail

cd "$(dirname "$0")/.."
work="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$work"
export TMPDIR=/tmp
cells="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd"

# CLOCK MONITOR
# Flip-flops of the synthesised logic by clock net, so the bench can count
# those that are clocked in the locked state.
yosys -q -l "$work/yosys.log" -p "read_liberty -lib $cells/lib/sky130_fd_sc_hd__tt_025C_1v80.lib; \
  read_slang -D SYNTHESIS --top grainclk_ctrl $(ls rtl/*.sv | tr '\n' ' '); \
  synth -flatten -noabc -top grainclk_ctrl; write_json $work/logic.json" \
  || { tail -20 "$work/yosys.log"; echo "logic bench: synthesis for the clock monitor failed"; exit 1; }
python3 -m grainclk.flops "$work/logic.json" --monitor "$work/clock_monitor.svh" > "$work/flops.log" \
  || { cat "$work/flops.log"; echo "logic bench: no clock monitor"; exit 1; }

# MODEL'S LOCK TIME AT THE START-UP WORD
model_cycles=$(python3 -m grainclk.model lock-cycles --n-int 19 --f-frac 0xF000 \
  | sed -n 's/^lock_time_cycles_model = \([0-9]*\)$/\1/p')
[ -n "$model_cycles" ] || { echo "logic bench: the model gave no lock time"; exit 1; }

# The kit's clock gate is simulated from its own functional model. The
# timing package goes first, because Icarus compiles in the order given.
sources="rtl/grainclk_timing.sv $(ls rtl/*.sv | grep -v grainclk_timing.sv | tr '\n' ' ')"
iverilog -g2012 -Wall -DFUNCTIONAL -DUNIT_DELAY=#0 -I "$work" \
  -s logic_tb -o "$work/logic_tb.vvp" "$cells/verilog/primitives.v" "$cells/verilog/sky130_fd_sc_hd.v" \
  $sources tb/loop_behavioural.sv tb/logic_tb.sv \
  2> "$work/iverilog.log" || { grep -v 'sky130_fd_sc_hd.v\|primitives.v' "$work/iverilog.log"; exit 1; }

vvp -n "$work/logic_tb.vvp" +lock_time_model="$model_cycles" "$@" | tee "$work/logic_tb.log"

grep -q '^failures = [0-9]' "$work/logic_tb.log" || { echo "logic bench did not finish"; exit 1; }
grep -q '^reset_unknowns = [0-9]' "$work/logic_tb.log" || { echo "logic bench did not finish"; exit 1; }
