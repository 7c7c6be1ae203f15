#!/bin/bash
set -euo pipefail

cd "$(dirname "$0")/.."
root="$PWD"
work="${SIGNOFF_DIR:-build/flow}"
[[ "$work" = /* ]] || work="$root/$work"
orfs="$work/orfs"
results="$orfs/results/sky130hd/grainclk_ctrl/base"
logs="$orfs/logs/sky130hd/grainclk_ctrl/base"

# Every run starts from the RTL, so no stage is reused from an earlier netlist.
rm -rf "$orfs"
mkdir -p "$orfs"

export TMPDIR=/tmp
export GRAINCLK_ROOT="$root"
export FLOW_SYNTH_LIBERTY="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib"
export FLOW_NETLIST="$orfs/synth/grainclk_ctrl.v"
start=$(date +%s)

# SYNTHESIS AND ORFS
mkdir -p "$orfs/synth"
yosys -q -c flow/synth.tcl > "$work/yosys.log" 2>&1 \
  || { tail -20 "$work/yosys.log"; echo "flow failed in synthesis"; exit 1; }
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$orfs" \
  > "$work/orfs.log" 2>&1 || { tail -40 "$work/orfs.log"; echo "flow failed in ORFS"; exit 1; }
echo "flow_minutes = $(( ($(date +%s) - start + 59) / 60 ))"

# FIGURES
export FLOW_RESULTS="$results"
export FLOW_SDC="$root/flow/constraint.sdc"
for corner in slow fast typical; do
  FLOW_CORNER=$corner openroad -no_init -no_splash -threads 1 -exit flow/report.tcl \
    > "$work/report_$corner.log" 2>&1 || { tail -20 "$work/report_$corner.log"; echo "report failed at $corner"; exit 1; }
done

python3 flow/figures.py --work "$work" --logs "$logs" "$@"
