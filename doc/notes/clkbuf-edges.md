# clkbuf: output edges at the slow corner

The first cut of clkbuf drove clk_out from a 30/13 µm inverter behind a 9/4 µm stage. We drove it from a 0.4 to 1.4 V sine at 1.0 GHz through 1 kΩ in a development testbench, with 200 fF on clk_out and 8 fF on div_clk.

## What was seen

| Corner | rise_ps (10 to 90%) | fall_ps (90 to 10%) | duty_min_pct |
|---|---|---|---|
| tt_27C_1v80 | 96 | 77 | 50.0 |
| ss_125C_1v71 | 113 | 97 | 49.4 |
| ff_m40C_1v89 | 83 | 57 | 51.0 |

Figures are from the schematic. The rise at ss_125C_1v71 missed the 100 ps edge target, and the rise at typical left little margin.

## Cause

The PMOS of the driver was sized for the typical corner. At ss and 125 °C its drive drops by about a fifth, and the edge into 200 fF slows with it.

## Fix

The driver went to 44/16 µm and the stage before it to 14/6 µm, which keeps a fanout near 3. The rise at ss_125C_1v71 is now 89 ps and the fall 85 ps in the clock testbench with the ring and divider (schematic, nominal sample). The ratio of the stage before the driver also sets the output duty, because it decides which edge of n4 is slower. Going from 13 to 15 µm moved the duty down by 1.0 point, so 14 µm was kept to put the typical duty near 50%.
