# bbpd: threshold offset at code 32

With the data side loaded by mid-scale alone (32 units closed, 31 open), the sampler's threshold at code 32 sat far from zero.

## What was seen

Sampler testbench with the pfd's own reference buffer (schematic):

| Corner | offset_ps | Thresholds at codes 0 and 63 (ps) | wrong_signs |
|---|---|---|---|
| tt_27C_1v80 | 213 | 11, 387 | 0 |
| ff_m40C_1v89 | 156 | 28, 266 | 3 |

At ff even code 0 left the threshold above +20 ps, so the late errors of +10, +15 and +20 ps read as early. At tt the +10 ps error passed only because code 0 sat at +11 ps.

## Cause

A probe at tt near the code 32 threshold split the 200 ps as follows:

- refbuf rises 67 ps after ref_in (the pfd's input buffer with its 30 fF).
- The StrongARM latch resolves evenly for a dp edge that crosses 112 ps after ck. The input pair integrates while dn falls and dp rises, so the effective sampling instant lags the clock edge.
- The remaining 19 ps comes from the two chains. The clock chain's c2 drives the large latch clock inverter, while the data chain's dn drives a minimum inverter and one latch gate.

Each of these delays the clock relative to data. The trim reaches only about 124 ps above code 32, so a 200 ps offset cannot be trimmed out.

## Fix

We added 35 fixed units (xc8) on the data side, about 200 ps at tt, so that code 32 lands near zero offset at the pins. A capacitor allowance is C/I like the trim step, so it scales with the step over corners rather than with the buffer and latch delays. At ss the allowance therefore overshoots a little. Nominal results after the fix (schematic):

| Corner | offset_ps | trim_code | trim_half_span_ps |
|---|---|---|---|
| tt_27C_1v80 | 0.7 | 32 | 198.9 |
| ss_125C_1v71 | -54.6 | 37 | 316.5 |
| ff_m40C_1v89 | 20.7 | 27 | 124.4 |

Each offset lies well inside the trim span at its corner. Across ten mismatch samples the offset at code 32 spread from -55 to +48 ps at tt (sigma 33 ps), -139 to +19 ps at ss and -13 to +52 ps at ff, and wrong_signs was 0 in all 30 samples.
