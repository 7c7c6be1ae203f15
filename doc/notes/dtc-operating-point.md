# dtc: operating point of the extracted netlist at ff

Every deck that holds the DTC starts it idle: in, the line input x and the dummy tap low, the load window open and the block armed. The eight nets of the line drive and the load window (xb, x, armed, armedb, load, loadb, tail, tailb) carry `.ic` at those levels. Without `uic`, ngspice holds them there while it solves the operating point and releases them at the first time step, so the bias nodes and the tap line solve freely around them. These nets have the same names in the schematic and in the extracted netlist.

## What was seen

The fine-step deck of signoff/dtc.toml found no operating point at ff_m40C_1v89 on the extracted netlist in the last whole sign-off run, with node sets on the same eight nets, on every line node and on the two bias nodes. Dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point all failed, and the last Newton iterate held nodes at up to 96 V.

Scratch decks of that run's netlist (build/scratch/ffop, not kept):

| Deck | Result |
|---|---|
| `op` at the default reltol, alone or with gmin 1e-10, rshunt 1e9, more gmin and source steps, or gear | converged, each by the transient operating point |
| `op` at reltol 1e-4 | converged by source stepping, x at 50 nV, vbp 0.6273 V |
| `op` at reltol 1e-4 with gmin 1e-10, more steps or vntol 1e-5 | no result within ten minutes |
| `tran` at reltol 1e-4, node sets as in the sign-off | failed, with or without a step limit and saved nodes |
| same, optran without supply ramping | failed |
| same, optran with supply ramping | converged to x high and vbp at 1.86 V, the fine source off |
| same, `.ic` in place of every node set | converged, first output edge 7.35 ns |
| same, `.ic` on the control and line nets but not the bias nodes | converged, vbp 0.6273 V at t = 0 |

With `.ic` on the eight nets alone, the delay bench and the fine-step deck converged at ff_m40C_1v89 by dynamic gmin stepping.

The supply ramp gives the stuck state that the note on the DTC's line drive and load window describes. Why the operating point of `tran` fails where `op` at the same tolerance converges is not found.

## Fix

The `.ic` lines replace the node sets in the fine-step deck and were added to the delay and DTC INL decks. With them the delay bench and the fine-step deck at ff_m40C_1v89 started on the extracted netlist, and so did the model bench at ss_125C_1v71 and ff_m40C_1v89 (build/x7, `signoff sim` runs with the dtc's layout key). The same lines in the DTC steps deck of the loop preset and in the whole loop deck, whose `uic` start leaves the eight nets at 0 V, let loop_whole start on the extracted netlist at ss and ff too, but they were taken back with the preset change they came with (see the note on the loop and its model, attempt 4), so those two decks start as before.
