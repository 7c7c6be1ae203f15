# lms: leaving a gain limit

G is clamped at 3,000 and 14,000 fine steps per reference period. A case in the LMS bench drives it to the upper limit with a 1.3 ps fine step (G 15,385) and then moves the step to 1.9 ps (G 10,526).

## What was seen

In the same bench, one version after another:

| Version | Seen |
|---|---|
| flag set while G equals a limit | at the end of the first stretch G read 13,975 with cal_failed low |
| flag released 64 steps inside, K held while flagged | after the step moved G stayed at 14,000 with K 39.8 % high, flagged to the end |
| K returned to its start while flagged | G left the limit and came back, read 13,604 unflagged, and after the step moved the gears ran out with G 15.8 % off |

## Cause

At gear 0 single updates step inward off the limit even while the net push is outward, so a flag tied to the limit value chatters. With K held at a value learned against a clamped G, the update of G kept pushing outward after the conditions came back in range. Returning K to its start changed the pattern each time, so G left the limit, the flag fell, and the gear schedule ran on from a gain that was still far off.

## Fix

The flag rises at a limit and falls 64 fine steps inside. While it stands, K keeps learning alone (G takes no share of its steps), and the calibration returns to the acquisition, so G leaves the limit with large steps. With this the case left the limit 79 cycles after the step moved and ended with a gain error of 0.02 %.
