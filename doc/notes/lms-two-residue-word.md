# LMS: G and K drift together at a two-residue word

## What failed

Logic bench (`make logic`, tb/run_logic.sh, with rtl/grainclk_lms.sv), case "R7 gain after a hop from F 0x8000". With a DTC 3% slower than the LMS start (3.19 ps fine step, 33 fine steps a tap), the loop calibrated at N = 14, F = 0x8000 for 6,695 periods and ended with G 18.98% low and K 20.45% low. The hop of 3% to N = 14, F = 61276 then started with the gain 18.98% low, against the 1% the case allows.

## Cause

At F = 0x8000 the residue takes two values, 0 and 0.5, so only the delay at one code is observed. The run shows G and K moving together by about 20% while the detector error stayed between -5.4 and -0.7 ps. Scaling G and K by one factor keeps the tap of that code and moves its fine count by under one step, so the sampler sees no error and nothing pulls the pair back. At words with many residues the same DTC gave a gain within 0.44% (F = 0x3C00), and a hop from there kept it (-0.44% after the commit).

## Fix

Not made here. The case stays in the bench as a listed miss, and row logic_bench stays pending until the LMS holds G and K where the word cannot tell them apart.
