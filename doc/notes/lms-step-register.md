# lms: a register stage in the G step failed case T8

## What failed

A register stage was added between the shifted G and K steps and their sum with G's share of the K step, to shorten the path into g_delta for the flow. The logic bench (tb/run_logic.sh, RTL with the four-stage tap division) then failed one check: case T8 with a fine step of 1.90 ps ended with a gain error of −1.03 % against the 1.0 % allowed. The LMS bench passed with the same change.

## Cause

The failing run and the next passing run differ only by that stage, so the extra cycle in the update is the cause. Why one cycle moves this case by that much is not traced. Without the stage the same check gave −0.78 %, so the case sits close to its bound, and a later update changes the sequence of steps that the gears take.

## Fix

The stage was removed. With the tap division in four stages and the replica and clamp sums rewritten, the logic bench gave failures = 0 and reset_unknowns = 0, and the LMS bench gave failures = 0. The path into g_delta is left as it was.
