# LMS: far from the gain at near-integer words when started from the register's start

The model's DTC gain LMS follows the logic's calibration (grainclk_lms): G starts
at 6,500 fine steps per reference period within 3,000 to 14,000, and its step
falls from 8 to 1/64 fine step through ten gears, each ending at a reversal of
the windowed sign sum or after a set number of 256-decision windows. At the
model bench's calibration word (N = 19, F = 0xF000) it reaches the measured gain
at every corner.

## What failed

Started at words whose fraction lies near an integer, the same schedule reaches
its last gear far from the gain. With the band table, pump unit, filter and fine
step of the model bench runs (build/signoff/model-ss and model-ff, schematic),
`grainclk.model.dtc_lms` over 17,408 cycles gave:

| Corner | Word (N, F) | Before | After | Last gear |
|---|---|---|---|---|
| ss_125C_1v71 (4.859 ps) | 19, 655 | 57.9 % | 12.7 % | 250.9 us |
| ff_m40C_1v89 (1.932 ps) | 19, 655 | -37.2 % | -24.4 % | 250.9 us |
| ss_125C_1v71 | 19, 0xF000 | 57.9 % | -0.03 % | 138.2 us |
| ff_m40C_1v89 | 10, 0x4CCD | -37.2 % | -0.001 % | 148.5 us |

The logic's settled flag (last gear, nothing at a limit) would therefore rise
with the gain 12.7 % off at ss. From 7 % off, as in the logic bench's
near-integer cases, the model converges at the same word.

## Cause

Not found yet. At these words the residue walks slowly through its range, so
most of it lies inside the loop bandwidth, where the replica of 1 - H removes
it from the regressor, and the large gears end before G has moved far. A run
that shows the regressor's size against F has not been made.

## Fix

Not made. A start that lands near every corner's gain (a start-up measurement
of the DTC's range against the ring period), or a first calibration at a word
away from integers, would answer it. The model bench calibrates at N = 19,
F = 0xF000 and applies the learned gain at every spur word, because G does not
depend on the word.
