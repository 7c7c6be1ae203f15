# lms: last gear and the rounding of a step

## What was seen

LMS bench, with the last gear stepping G by 1/16 fine step per unit regressor. In the case of the slow fine step (4.75 ps) at N = 10, F = 0x4CCD the calibration error after LMS was 0.99 ps with the bench's loop at 0.95 of the replica's gain, and 1.16 ps at 1.4, against 1 ps. With the loop at 0.65 the case of the lower G limit gave 1.01 ps.

When the sign was applied before the gear shift, to save a 30-bit negation, the same case gave 1.36 ps and two more cases passed 1 ps.

## Cause

An arithmetic shift rounds toward minus infinity. Shifting the signed step rounds early and late steps the same way, which adds a drift of half a step's last bit on every update. At K's last gear that is a large part of the step. Shifting the magnitude first and then applying the sign keeps the two directions equal.

The rest was the size of the last step. A scratch build with two more gears (last step 1/64) gave 0.41 ps in the same case.

## Fix

The step is shifted before the sign is applied, and the schedule has ten gears (0 to 9). The bound from enable to the last gear grew from 13,312 to 15,360 reference cycles.
