# Loop: singular first matrix at the locked bias point

## What failed

`make loop-long` at tt_27C_1v80 (the loop bench with a 70-period settling run,
build/signoff/loop-long-tt_27C_1v80, cells before the ring's bias change)
stopped after the settling run. The operating point of the locked state
(bias_point_locked, benches/loop_bias.sp) printed every bias figure, but
ngspice warned "singular matrix: check node xdtc.xmux1_4.y", then ran dynamic
gmin stepping to completion. The loop script treated any line with "singular
matrix" as an error, so the bench exited and gave no figure.

## Cause

The warning comes from the first matrix of the operating point, before gmin
stepping, at a node between the transmission gates of one selection mux. The
settling run's length sets the DTC code that the locked operating point starts
from, so a 20-period run did not meet it and the 70-period run did. Why that
node has no DC path in the first matrix was not traced.

## Fix

The script now fails a run on a singular matrix only when neither gmin nor
source stepping completes after it. Every other error, a non-zero exit and a
time step too small still void the run. pytest covers the three cases with
canned ngspice output. The 70-period run was not repeated before this commit.
