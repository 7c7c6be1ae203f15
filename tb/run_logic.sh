#!/bin/bash
set -euo pipefail

cd "$(dirname "$0")/.."
work="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$work"

iverilog -g2012 -Wall \
  -s logic_tb -o "$work/logic_tb.vvp" rtl/*.sv tb/loop_behavioural.sv tb/logic_tb.sv \
  2> "$work/iverilog.log" || { cat "$work/iverilog.log"; exit 1; }

vvp -n "$work/logic_tb.vvp" "$@" | tee "$work/logic_tb.log"

grep -q '^failures = [0-9]' "$work/logic_tb.log" || { echo "logic bench did not finish"; exit 1; }
grep -q '^reset_unknowns = [0-9]' "$work/logic_tb.log" || { echo "logic bench did not finish"; exit 1; }
