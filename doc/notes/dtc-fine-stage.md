# dtc: fine stage

The fine stage is a PMOS current source (100/0.5 µm) that a series switch connects to the node fine on the rising input. fine idles low. It carries a fixed 400 fF MIM and 63 unit MIMs (sky130_fd_pr__cap_mim_m3_1, 1 × 1 µm, 2.6 fF at tt) in binary groups of 1 to 32 units, one group per bit f0 to f5. Every unit has its own 1 µm NMOS switch to ground, and the code latch drives each group's gates at full swing, so a group is exactly its units. A 4/2 µm inverter detects the ramp and a second inverter hands the edge to tap 0.

The source mirrors 40 µA from an 8 µm diode, and vbp is held by a 1.8 pF MIM to vdda against the kick of each edge through the source's overlap capacitance. Because the units hang on a node that idles low, the plate of an open unit is never pushed below ground.

## Step

An open unit sits in series with its switch's junction and overlap capacitance, so closing it adds less than its 2.6 fF. A wider switch lowers the on resistance but adds junction to every open unit and makes the step smaller. With 1 µm switches the on resistance times 2.6 fF is well under a picosecond. In a scratch deck of the fine stage alone (tt_27C_1v80, schematic, not kept in the repository) the ramp's own crossing of 0.9 V stayed within 0.07 ps of a straight line over the 64 codes, so neither the switch nor the source's output resistance bends the ramp.

## Linearity

### What was seen

In the same scratch deck, with a 40 µm source (0.4 of the final current) and no fixed load, the delay to the detector output bowed away from the end-point line:

| Switch | Fixed load | Detector | Mean step | Fine INL |
|---|---|---|---|---|
| 0.84 µm | none | 2/1 µm | 8.86 ps | 5.62 ps |
| 2 µm | none | 2/1 µm | 6.81 ps | 2.95 ps |
| 2 µm | none | 6/3 µm | 6.38 ps | 1.93 ps |

The steps fell steadily from code 0 to code 63, while the ramp alone stayed straight.

### Cause

Without a fixed load the total capacitance on fine changes about sixfold over the code, and so does the slope that the detector sees. An inverter driven by a ramp switches a little after the ramp crosses its threshold, and that lag grows less than linearly with the ramp time. A wider detector shortens the lag, but its own gate adds to fine and the gain is small.

### Fix

A fixed MIM on fine slows the ramp at every code, so the slope varies by less than 1.5:1 over the range and the lag stays nearly constant. The fixed load adds delay to every code but leaves the step unchanged. At the final current (same scratch deck, 1 µm switches, 4/2 µm detector):

| Fixed load | Mean step | Fine INL |
|---|---|---|
| 200 fF | 3.09 ps | 0.43 ps |
| 290 fF | 3.06 ps | 0.28 ps |
| 400 fF | 3.03 ps | 0.20 ps |
| 520 fF | 3.01 ps | 0.14 ps |

We took 400 fF. It costs about 160 ps of delay at code 0 against 290 fF (tt_27C_1v80), which the load window can afford. With 400 fF the same deck gave an INL of 0.31 ps at ss_125C_1v71 (4.75 ps step) and 0.10 ps at ff_m40C_1v89 (1.87 ps step).

## Corners

The step is C·V/I with I from the V/R bias, so it tracks R·C. The open units' junctions do not follow the MIM corner, which adds to the spread between ff and ss.
