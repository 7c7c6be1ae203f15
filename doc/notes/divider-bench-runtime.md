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

## Analog ratio sequencer

The deck no longer holds XSPICE devices. While any A device is present, ngspice drops trtol from 7 to 1 (the log says "Reducing trtol to 1 for xspice 'A' devices"), and every digital event is a breakpoint. The ratios now come from an analog counter. Two sample-and-hold stages, closed at opposite levels of out with a gap between their thresholds, step v(count) by 1 V at each rising edge of out once run is released (15 ns and 4 ns, as the hold was). A lossless line delays the count by 4 ns, inside the 2 to 6 ns of the ratio contract, and one B source per pin looks its bit up in a table of the delayed count. The pins keep their 1 kOhm drive. After the 44 entries the table holds 30, as the old lookup did.

Each run now halts with `stop when v(count) > 46.5`, at the 47th edge of out, one past the edge that closes the last checked period. The stop time of the `tran` is unchanged and only bounds a run whose count has failed. At ss_125C_1v71 the fastest band runs at 1.23 GHz, not above 1.3 GHz as the deck's comment had it, and its run halted at 745 ns against that bound of 792 ns. At tt the fastest band had run to 57 edges, so this took its run from 792 ns to 590 ns, and the 1.0 GHz run went from 936 ns to 891 ns.

The list, the release times, the band probes and every measure are unchanged, so every ratio from 8 to 31 and every change sequence listed above is still checked in both runs.

### Tolerance

The deck sets trtol to 1, where ngspice had held it. Two runs of the new sequencer that differ only in trtol were made at tt_27C_1v80 (new_tt at the default of 7, new_tt_trtol1 at 1):

| Figure | trtol 1 | trtol 7 | Change |
|---|---|---|---|
| miscounts | 0 | 0 | none |
| div_fmax_case_mhz | 1549.83 | 1536.94 | -0.83% |
| div_nominal_case_mhz | 998.90 | 998.72 | -0.02% |
| div_current_ua | 48.918 | 48.565 | -0.72% |
| div_delay_ps | 152.53 | 155.94 | +3.4 ps |
| out_high_min_ns | 2.0216 | 2.0182 | -3.4 ps |
| out_low_min_ns | 5.9806 | 5.9711 | -9.5 ps |

Only miscounts has a row in the limits. The other figures have no margin that a move could be held against, so trtol 7 was not adopted, although it cut the tt run to 355 CPU seconds.

### Runs

Every run is of the schematic, one at a time, on the shared eight-core machine with five to nine other ngspice runs beside it. CPU is the user time of the `signoff sim` command. The folders are under build/helper-divide/. The deck's comments were edited after these runs, and its netlist and control lines are those of new_tt_trtol1, new_ss and new_ff.

| Folder | Deck | Corner | CPU s | Wall | miscounts | periods_checked | div_fmax_case_mhz | div_nominal_case_mhz | div_current_ua | div_delay_ps | out_high_min_ns | out_low_min_ns |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| base_tt | XSPICE sequencer | tt_27C_1v80 | 850 | 14:13 | 0 | 88 | 1549.86 | 999.00 | 48.769 | 152.51 | 2.0206 | 5.9810 |
| new_tt | analog, trtol 7 (trial) | tt_27C_1v80 | 355 | 5:56 | 0 | 88 | 1536.94 | 998.72 | 48.565 | 155.94 | 2.0182 | 5.9711 |
| new_tt_trtol1 | analog, trtol 1 | tt_27C_1v80 | 652 | 10:54 | 0 | 88 | 1549.83 | 998.90 | 48.918 | 152.53 | 2.0216 | 5.9806 |
| new_ss | analog, trtol 1 | ss_125C_1v71 | 753 | 12:36 | 0 | 88 | 1225.57 | 999.44 | 48.310 | 192.29 | 2.0435 | 5.9547 |
| new_ff | analog, trtol 1 | ff_m40C_1v89 | 797 | 13:18 | 0 | 88 | 2121.79 | 994.17 | 49.853 | 126.14 | 2.0145 | 6.0257 |

At tt the deck as it now stands (trtol 1) moves no figure by more than 0.31% against the old deck, and miscounts stays 0. div_current_ua moves most, and its average now ends at edge 47 of out where it ended at edge 48. The CPU time falls by 23%. The runs are 14% shorter (1728 ns simulated in the two runs before, 1481 ns after), and the cost of a simulated nanosecond falls from 0.49 to 0.44 CPU seconds without the digital breakpoints.

The bench is still above its line of 8 CPU-minutes a corner (10.9 minutes at tt, 12.5 at ss and 13.3 at ff under this load). Most of the remaining gain is in trtol. Moving it to 7 needs a margin for each reported figure before shifts of 0.8% in div_fmax_case_mhz and 3.4 ps in div_delay_ps can be accepted. The following were not run: the old deck at ss_125C_1v71 and ff_m40C_1v89, the trtol 7 trial at ss and ff, any run on an idle machine, and any shorter ratio list.
