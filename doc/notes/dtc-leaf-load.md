# dtc: tap load through the selection tree

Every tap of the coarse line drives the next tap and one leaf of the selection tree. The first level of the tree is a pair of transmission gates per cell, steered by c0, so at any code half of the leaves look into a closed gate and half into an open one.

## What was seen

First cut, scratch deck with a static code of 15 and the tap outputs probed inside the cell, tt_27C_1v80 (schematic, not kept in the repository). The leaf was a single minimum inverter. The tap-to-tap delays alternated between 117.25 and 116.37 ps, odd taps slow and even taps fast. Through the tree, a code then adds the slow or the fast tap depending on its own c0, so the coarse steps alternate and the DNL is about ±0.43 ps from this alone.

## Cause

An open gate hangs the cell's shared node and the next inverter on the leaf output, about 3 fF against 0.4 fF for a closed gate. The leaf inverter's gate-drain capacitance carries that difference back onto the tap output, because the leaf output swings later when it is loaded. Whether a tap sees an open gate depends on c0 and on the tap's parity, which is exactly the pattern that was seen.

Smaller changes left most of it in place in the same deck: a 0.42/0.42 µm leaf gave 0.72 ps, and a second tap inverter twice as strong gave 0.45 ps.

## Fix

The leaf is two inverters, a minimum one on the tap and a 0.84/0.42 µm one into the tree. The select-dependent load now reaches the tap through two gate-drain capacitances in series. In the same deck the tap delays then spread by ±0.1 ps with no odd-even pattern, which is the solver's scatter at reltol 1e-4. Because the tree adds one inversion, the output stage is a single inverter.
