# lms: unsigned G update

## What was seen

LMS bench after G was given its share of each K step: every case ran G to its upper limit (at tt a gain error of +116 %, cal_failed throughout), including the cases that had settled in the previous run.

## Cause

G's share was written as a conditional with an unsized '0 on one side. That operand is unsigned, so the whole sum of G, its own step and the share became unsigned, and a negative K step was zero-extended into a large positive one.

## Fix

The share is a signed term of G's width, built before the sum. The next run settled every converging case.
