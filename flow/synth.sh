#!/bin/bash
set -euo pipefail

cd "$(dirname "$0")/.."
root="$PWD"
work="${SYNTH_DIR:-build/synth}"
[[ "$work" = /* ]] || work="$root/$work"
mkdir -p "$work"

export TMPDIR=/tmp
export GRAINCLK_ROOT="$root"
export FLOW_SYNTH_LIBERTY="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib"
export FLOW_NETLIST="$work/grainclk_ctrl.v"
export FLOW_MODULE_STAT="$work/module_stat.txt"
export FLOW_SDC="$root/flow/constraint.sdc"

# SYNTHESIS, FLATTENED AND BY MODULE
yosys -q -c flow/synth.tcl > "$work/yosys.log" 2>&1 \
  || { tail -20 "$work/yosys.log"; echo "synthesis failed"; exit 1; }
yosys -q -c flow/module_stat.tcl > "$work/module_stat.log" 2>&1 \
  || { tail -20 "$work/module_stat.log"; echo "module statistics failed"; exit 1; }

# TIMING BEFORE PLACEMENT, AND POWER
for corner in slow fast typical; do
  FLOW_CORNER=$corner sta -no_init -no_splash -exit flow/synth_sta.tcl \
    > "$work/sta_$corner.log" 2>&1 || { tail -20 "$work/sta_$corner.log"; echo "timing failed at $corner"; exit 1; }
done

python3 flow/synth_figures.py "$work"
