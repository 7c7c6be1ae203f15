# lms: regressor of the tap ratio

K (fine steps per coarse tap) is learned beside G from the sampler's sign. The first version stepped K alone, with the fine count less its mean as the regressor.

## What was seen

LMS bench (tb/lms_tb.sv, RTL in Icarus around the bench's discrete-time loop) against the first version of grainclk_lms:

| Case | Gain error after | Ratio error after | State |
|---|---|---|---|
| ff fine step (1.9 ps), N = 19, F = 0xF000 | 0.73 % | 1.64 % | settled |
| ff fine step, N = 10, F = 0x8000 | 33.0 % | 57.0 % | G at 14,000, K at 62, cal_failed |

A second form took the fine count less the code, which is −K times the tap count and so the exact gradient of the delay in K. G and K then stayed off by the same fraction, 25.1 % at ff and 15.6 % at ss after 13,312 cycles.

## Cause

The gradient of the delay in K alone is −tap, not the fine count. Where the code crosses few taps the fine count rises with r while the tap count does too, so the K update took the wrong sign. At N = 10, F = 0x8000 the residue takes two values, the fine count follows it exactly, and G and K ran to their limits together.

The exact gradient is nearly parallel to r, because the tap count is close to c/K. Only the fine part separates the two, so the common scale of G and K (which moves the delay by the fine part alone) was learned very slowly.

## Fix

The fine count now drives the common scale of G and K: each K step moves G by 192 times as much (G/K, 143 at ss to 266 at ff), which leaves the tap count alone. The fine count is also decorrelated from r by a slope learned by sign-data LMS, so a fine count that follows r moves nothing. In the same bench the two-residue case then ended with no limit and a detector error within 1.7 ps. Its G stays off (about 18 %), because two residues cannot tell G from K, and the bench holds that case to its calibration error alone.
