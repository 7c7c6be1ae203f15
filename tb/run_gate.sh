#!/bin/bash
set -euo pipefail

cd "$(dirname "$0")/.."
work="${GATE_DIR:-build/gate}"
netlist="${GATE_NETLIST:-build/flow/orfs/results/sky130hd/grainclk_ctrl/base/1_2_yosys.v}"
cells="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog"

[ -f "$netlist" ] || { echo "no netlist at $netlist: run make flow first"; exit 1; }
mkdir -p "$work"
python3 tb/gate_wrapper.py "$netlist" "$work"

# Functional cell models, no specify blocks
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0 -s logic_tb -o "$work/gate_tb.vvp" \
  "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" \
  "$work/netlist.v" "$work/grainclk_ctrl_gate.sv" tb/loop_behavioural.sv tb/logic_tb.sv \
  2> "$work/iverilog.log" || { cat "$work/iverilog.log"; exit 1; }

vvp -n "$work/gate_tb.vvp" "$@" | tee "$work/gate_tb.log"

grep -q '^failures = [0-9]' "$work/gate_tb.log" || { echo "gate-level bench did not finish"; exit 1; }
grep -q '^reset_unknowns = [0-9]' "$work/gate_tb.log" || { echo "gate-level bench did not finish"; exit 1; }
