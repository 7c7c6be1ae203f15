# Divide bench: run time and three bench faults

## Run time

The divide bench holds about 260 MOSFETs (divider 192, vco 42, clkbuf 10, biasgen and its loads 15). On this machine, with eight ngspice runs sharing eight cores, one Newton iteration of that circuit costs about 3.4 ms, a time point takes about 3.7 iterations, and the three-stage ring with the XSPICE sequencer holds the step near 8 ps whatever the step limit is (130 to 180 points a ns). A clock cycle therefore costs 0.5 to 1 s of CPU, and each of the two runs pays about 8 s for its operating point.

We measured it on a short ratio list of 14 entries (213 cycles a case): 730 s wall at tt_27C_1v80 for both cases, schematic. The list in the deck has 44 entries (835 cycles a case), which puts one corner at roughly 40 to 50 minutes. A list that meets the 2-minute aim would hold about 100 cycles, which is six periods and cannot cover the ratios.

We kept the coverage and not the time. Every ratio from 8 to 31 appears, and the 8/31, 10/11, 15/16, 19/20 and 30/31 sequences each hold both single changes and repeats. Only those nine ratios are held for more than one period. The list is written once, in the deck's comment and in its lookup tables.

Where the time goes, as measured on a 40 ns run at about 1.0 GHz (tt_27C_1v80):

| Setup | Time points |
|---|---|
| ratio pins static, no sequencer | 1743 |
| XSPICE sequencer driving the pins | 3460 |
| sequencer, trtol 30 | 3706 |
| sequencer, reltol 3e-3 | 2207 (frequency 0.3% off) |

The sequencer doubles the time points, because every digital event is a breakpoint for the analog step. We left the tolerances at their defaults.

## Fault: counts that are not whole numbers

The first short runs reported 5 and then 6 of 14 periods wrong in the fastest band (tt_27C_1v80, schematic), although the out edge times showed every period equal to its ratio. The edge counts were taken as the mean of a 0/1 vector times its length, which comes out a few ulp off a whole number once the vector is tens of thousands of points long, so equal counts compared as unequal from the eighth period on. An expression of the form `ck[after] - ck[next] ne rk[k]` in an `if` was a second suspect. Both counts are now rounded, and the difference is assigned to its own vector before the comparison.

## Fault: the sequencer stops in the second run

In the second run of the same short list every ratio pin stayed at 0 V, so the divider ran at 8 and all 14 periods counted as wrong. XSPICE digital instances are not initialised again by a second `tran`. The bench now issues `reset` between the runs and applies the 1.0 GHz band and control voltage after it, because `reset` also clears earlier `alter` commands.
