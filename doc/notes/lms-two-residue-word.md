# LMS: G and K drift together at a two-residue word

## What failed

Logic bench, `signoff sim signoff/grainclk.toml logic` (tb/run_logic.sh with rtl/grainclk_lms.sv), case "R7 gain after a hop from F 0x8000". With a DTC 3% slower than the LMS start (3.19 ps fine step, 33 fine steps a tap), the loop calibrated at N = 14, F = 0x8000 for 10,248 periods and ended with G 19.55% low and K 21.07% low. The 3% hop to N = 14, F = 61276 then started with the gain 19.55% low, against the 1% the case allows.

## Cause

At F = 0x8000 the residue takes two values, 0 and 0.5, so only the delay at one code is observed. The run shows G and K moving together by about 20% while the detector error stayed between -5.4 and -0.7 ps. Scaling G and K by one factor keeps the tap of that code and moves its fine count by under one step, so the sampler sees no error and nothing pulls the pair back. The same run at F = 0x4000 (four residues) ended 3.75 to 4.10% high, and at F = 0x3C00 (64 residues) 0.16% low, where a hop kept it (0.16% low after the commit). The first run, before the LMS took its pipeline stages, gave the same miss (19.29% low).

## Fix

Not made here. The case stays in the bench as a listed miss, and row logic_bench stays pending until the LMS holds G and K where the word cannot tell them apart.
