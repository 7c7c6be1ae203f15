# LMS: slow from the register's start at near-integer words

The model's DTC gain LMS starts from the register's typical value (G = 6,500
fine steps per reference period) and shifts its step down through five gears
(32, 8, 2, 0.5 and 0.125 fine steps, for 512, 1,024, 2,048 and 4,096 cycles and
then held), 16,384 cycles in all. At the calibration word of the model bench
(N = 19, F = 0xF000) it reaches the measured gain at every corner.

## What failed

Started at words whose fraction lies near an integer, the same schedule is far
from the gain at its end. With the band table, pump unit, filter and fine step
(4.859 ps, G = 4,116) of the model bench run at ss_125C_1v71
(build/signoff/model-ss), `grainclk.model.dtc_lms` ends 23.8 % high at N = 19,
F = 655 and 21.2 % high at N = 19, F = 64,881, from 57.9 % high. At N = 10,
F = 2,600 and N = 14, F = 0x8000 it ends within 0.04 %.

## Cause

Not found yet. At these words the residue walks slowly through its range, so
most of it lies inside the loop bandwidth, where the replica of 1 - H removes
it from the regressor. A run that shows the regressor's size against F has not
been made.

## Fix

Not made. The logic's own start (a measurement of the DTC's range at start-up,
or a calibration word chosen away from integers) is to answer it. The model
bench calibrates at N = 19, F = 0xF000 and applies the learned gain at every
spur word, because G does not depend on the word.
