# dtc: accuracy and cost of the delay testbench

## What was seen

The delay testbench holds 343 MOSFETs, 334 of them in the dtc. One Newton iteration costs 2 to 4 ms on the shared machine, and a time point takes about 5 iterations.

- With trtol 7 and reltol 1e-3, a fine sweep at tt_27C_1v80 (schematic) gave steps from 3.9 to 11.8 ps, where a run at reltol 1e-4 and trtol 1 gave 8.40 to 8.67 ps. The coarse steps scattered by ±4 ps in the same way.
- The `bypass=1` option cut the time by a fifth but gave a false operating point with 75 mA through the dtc and the driver stuck at mid-rail. The transient then started from that state.
- A PWL code source that ignores out broke the code timing (see the note on code timing).

## Fix

- The testbench runs twice. The fine sweep at tap 15 (18 periods) runs at reltol 1e-4 and trtol 1. The coarse sweep and the 20 alternating end codes (53 periods) run at reltol 1e-3 and trtol 1. `alterparam` and `reset` switch between the two code sequences.
- bypass stays off. KLU is used.
- Code bits come from a track-and-hold that is clocked by out, delayed 1 ns by an ideal line.

## Cost

Wall time of one corner through `signoff sim` on the shared machine, with about eight ngspice runs on its eight cores:

| Corner | Wall time |
|---|---|
| tt_27C_1v80 | 914 s |
| ss_125C_1v71 | 498 s |
| ff_m40C_1v89 | 1119 s |

This is far over the 2-minute aim. The rows need 71 periods, and each period sends two edges through up to 31 taps. The fine sweep at the tight tolerance takes about half of the time. Sweeping the fine code at tap 0, or dropping to 10 alternating periods, would save about a third.
