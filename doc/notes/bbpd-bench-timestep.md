# bbpd: time step of the sampler testbench

The sampler's threshold is a balance between two edges, and the latch resolves it within a few picoseconds of regeneration. The testbench has to resolve that in time.

## What was seen

With the first cut at tt_27C_1v80 (schematic), the same bisection gave thresholds that moved with the maximum time step: 414, 393 and 398 ps at code 63 for 200, 50 and 20 ps, and 411 ps at 5 ps. Part of that spread was the trim bank (see the note on the trim bank), but near a decision the log showed 50 ps steps straight through the moment where sn and sp split. With the bank fixed, code 63 still moved by 3.2 ps between maximum steps of 20 and 2 ps.

Separately, three runs aborted with "timestep too small" (at tmax 20, 10 and 2 ps). Each abort fell exactly on a breakpoint of the data PWL whose time was a round number (21.8125, 32 and 41.855 ns).

## Cause

Truncation error control does not see the regeneration coming. The latch sits near balance with little happening, then splits within one 50 ps step, so the outcome depended on where the steps fell. The aborts came from the accumulated time landing within about 1e-23 s of a breakpoint. Shifting the same breakpoint by 0.12 fs made the run go through.

## Fix

- Every run uses a maximum step of 10 ps. At code 63 (tt) this lands within 1.3 ps of a 2 ps run, against 3.2 ps at 20 ps.
- To keep a sample near a minute at that step, each bisection run is one reference edge of 3.5 ns from the operating point. A single edge is valid because the trim bank (see the note on the trim bank) settles in the first cycle. Only the ten sign decisions run as 50 MHz cycles.
- Data breakpoints are nudged off the round grid by 0.137 fs.
- The operating point at ff only converges by source stepping, so the testbench skips the gmin steps (option gminsteps=0), which saves about 1.5 s on each of the 58 runs.

With these, one sample takes 51 s (ss), 81 s (tt) and 91 s (ff) of wall time on the shared machine, and no run has aborted since.
