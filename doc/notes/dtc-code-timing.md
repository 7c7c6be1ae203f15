# dtc: code timing at the latches

The code latches are open while both in and the output of the selected path are low. Unselected sections never switch, so this is the quiet time after the falling edge has left the path. The latches close on the next rising edge of in.

## What was seen

The first testbench changed the code 0.5 ns after the rising edge of in, before out rose. At tt_27C_1v80 (schematic) code 31 measured 4033 ps where 4099 ps was due, the step from 30 to 31 was 12 ps, and one output edge was missing over the run.

## Cause

With in high for 3 ns and a delay of 4 ns, in falls while the edge is still in the line. The window then also opens, because in and the path output are both low, and the new code steered the edge mid-flight (here bit 4 went low and the edge left through the bypass).

The logic that feeds the DTC changes the code 0.5 to 1 ns after the rising edge of out. While out is high the window is shut, so a code change at that time cannot reach the steering gates. The fault was in the testbench, not in the DTC.

## Fix

The testbench now holds each code bit in a track-and-hold that follows the next code while out, delayed by 1 ns, is high. Every code change lands 1 ns after a rising edge of out, as in the logic. The missing edge in the same run came from a transient that ended 1 ns after an extra rising edge of in, and the run now stops before it.

## Timing rules

| Rule | Value |
|---|---|
| Code may change | from the rising edge of out |
| Code must not change | from the rising edge of in until the rising edge of out |
| Code stable before the next rising edge of in | a few gate delays (the latch settling was not simulated apart) |
| in low before its next rise | longer than the falling-edge delay of the code |

The falling-edge delay is close to the rising one, so at code 31 with fine 15 in must stay low for about 4.1 ns at tt_27C_1v80 and 5.6 ns at ss_125C_1v71 (delay testbench, schematic). The 3 ns low time allowed at the divider is therefore too short for the longest codes. If in rises earlier, the window never opens and the latches keep the old code for one more period. There is no extra edge in that case.
