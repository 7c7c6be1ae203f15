# dtc: sections shorter than their taps

The first coarse line was built as five sections of 1, 2, 4, 8 and 16 taps, each entered or bypassed by a pair of NAND gates and rejoined by a third. A code bit added its section only if the section added exactly its taps, so any offset between the section path and the bypass path repeated at every set bit.

## What was seen

First cut, delay testbench at tt_27C_1v80 (schematic), codes 0 to 4 and the section sums:

| Section | Added | Taps times 98.6 ps |
|---|---|---|
| 1 tap | 78 ps | 99 ps |
| 2 taps | 181 ps | 197 ps |
| 16 taps | 1570 ps | 1578 ps |

Every selected section came out about 20 ps short. The step from code 15 to 16 was 160 ps against a 98 ps tap, and the coarse INL was 79 ps.

## Cause

Two things made the bypass path look longer than it was:

- The steering gates were not starved. The first tap of a section was driven by a sharp NAND edge, while every later tap saw the slow ramp of a starved node, so the first tap ran fast.
- In the rejoining NAND the bypass input sat at the bottom of the NMOS stack. When it fell, the pull-up also had to charge the node between the two NMOS, which added about 10 ps to the bypass path only.

## Fix

- The entry and bypass NANDs were starved from the tap bias, so a section started on the same ramp as any tap.
- The rejoining NAND held both input orders in parallel (two NMOS stacks), so the section and the bypass saw the same stack.
- The bypass starving device was 7.4 um wide against 6 um, which took out the last 2 ps at tt.

After the fix, in short runs (schematic) the offset per section was −0.6 ps at tt_27C_1v80, +1.7 ps at ff_m40C_1v89 and −7.8 ps at ss_125C_1v71. The widening trimmed one corner, so the slow corner kept the largest offset and the largest coarse INL. Full runs of the delay testbench gave 3.9 ps at tt_27C_1v80 and 10.1 ps at ss_125C_1v71.

## Replaced by a unary line

The trim could only centre one corner, and the remaining section offsets gave 4 to 10 ps of DNL at the major carries. In the closed loop at N = 19, F = 0xF000 the code moves across those carries from one reference edge to the next, and single reference periods reached 134 ppm in the settling run of the loop bench (fitted ring and divider, the other blocks on transistors) at tt_27C_1v80 against a 100 ppm row. The line is now unary, with a balanced selection tree, so every code passes the same gates and no section offset exists (see the note on the unary coarse line).
