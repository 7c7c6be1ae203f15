# dtc: sections shorter than their taps

The coarse line is built as five sections of 1, 2, 4, 8 and 16 taps, each entered or bypassed by a pair of NAND gates and rejoined by a third. A code bit adds its section only if the section adds exactly its taps, so any offset between the section path and the bypass path repeats at every set bit.

## What was seen

First cut, delay testbench at tt_27C_1v80 (schematic), codes 0 to 4 and the section sums:

| Section | Added | Taps times 98.6 ps |
|---|---|---|
| 1 tap | 78 ps | 99 ps |
| 2 taps | 181 ps | 197 ps |
| 16 taps | 1570 ps | 1578 ps |

Every selected section came out about 20 ps short. The step from code 15 to 16 was 160 ps against a 98 ps tap, and the coarse INL was 79 ps.

## Cause

Two things made the bypass path look longer than it is:

- The steering gates were not starved. The first tap of a section was driven by a sharp NAND edge, while every later tap sees the slow ramp of a starved node, so the first tap ran fast.
- In the rejoining NAND the bypass input sat at the bottom of the NMOS stack. When it fell, the pull-up also had to charge the node between the two NMOS, which added about 10 ps to the bypass path only.

## Fix

- The entry and bypass NANDs are starved from the tap bias, so a section starts on the same ramp as any tap.
- The rejoining NAND holds both input orders in parallel (two NMOS stacks), so the section and the bypass see the same stack.
- The bypass starving device is 7.4 um wide against 6 um, which takes out the last 2 ps at tt.

After the fix, in short runs (schematic) the offset per section is −0.6 ps at tt_27C_1v80, +1.7 ps at ff_m40C_1v89 and −7.8 ps at ss_125C_1v71. The widening trims one corner, so the slow corner keeps the largest offset and the largest coarse INL. Full runs of the delay testbench give 3.9 ps at tt_27C_1v80 and 10.1 ps at ss_125C_1v71.
