# Flow: synthesis stalls and ripple adders

## What failed

Two things went wrong in the synthesis step of the logic's ORFS flow (flow/config.mk) on sky130hd.

- The generic `abc` pass that Yosys 0.69 runs inside `synth` did not finish. It was stopped after more than five minutes, and a standalone abc run on the same netlist (28,133 AND nodes) was still in `&fraig -x` after two minutes.
- With the platform's adder map, every adder became a ripple chain of fa_1 cells. A static timing look at the synthesised netlist (ss_100C_1v60, ideal clocks, no wires) gave −13.48 ns in the fb domain and −10.17 ns in the reference domain. Each fa_1 cost about 1.1 ns at that corner, and the worst reference path ran through the band-frequency multiplier and the hop-window product in the sequencer.

## Cause

`&fraig -x` proves equivalences by SAT, and the multipliers of the fractional datapath and the calibration make that slow. The ripple chains come from the adder map, which extracts full adders before abc and leaves abc nothing to restructure.

## Fix

- `SYNTH_ARGS = -noabc`, so only the flow's own timing-driven abc maps the design. Synthesis then took about a minute.
- `ADDER_MAP_FILE` left empty, so adders reach abc through the Kogge-Stone carry map. The same look gave −2.36 ns in the reference domain, before any resizing or buffering.

Swapping arithmetic operators in the flow (`SWAP_ARITH_OPERATORS`) was tried as well. Its synthesis builds every architecture of every operator and had not finished after 15 minutes, so it was dropped.
