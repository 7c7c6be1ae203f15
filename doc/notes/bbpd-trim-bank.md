# bbpd: trim bank on a falling node

The first cut hung the trim bank on the node that falls when the reference rises (the output of the first clock inverter). Each capacitor's lower plate was switched to vssa by an NMOS, and an open switch left that plate floating.

## What was seen

In the sampler testbench at tt_27C_1v80 (schematic), the threshold at code 0 read 161 ps when each bisection run started from the operating point, but 57 ps in a run of 50 MHz reference cycles at the same code.

## Cause

When ckt falls by 1.8 V, an open plate is pushed below ground until its NMOS conducts from the drain side and the junction clamps. The open capacitor then still loads the edge. Over the following cycles the plate pumps up and the extra load fades, so the threshold depended on how many cycles had passed since power-up or the last code change.

## Fix

The bank moved to the second node of the clock chain (ckt), which rises with the reference and is charged by the PMOS xm4. An open plate now rises with ckt and comes back to ground with it, so it never clamps. We checked this at code 63 (tt, schematic): the first edge from the operating point and the second of two 50 MHz cycles gave thresholds within 1.1 ps of each other (576.6 and 575.5 ps). The data side was changed the same way (dt, charged by xm12).
