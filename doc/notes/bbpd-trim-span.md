# bbpd: trim half span at ff

The trim step is set by the PMOS that charges the bank (xm4, copied on the data side by xm12). The first sizing was W = 2.8 µm.

## What was seen

Sampler testbench at ff_m40C_1v89 (schematic): thresholds of 28.2, 156.3 and 265.7 ps at codes 0, 32 and 63 gave trim_half_span_ps = 109.4 (the upper half), under the 110 ps row. The same sizing gave about 6 ps a code at tt.

## Cause

From tt to ff the step shrinks to about 0.63 of its value, because the MIM capacitance is low and the PMOS is strong when cold at 1.89 V. The upper half is also the lesser one. It has 31 steps against 32, and the delay grows a little slower than the load at high codes.

## Fix

xm4 and xm12 went down to W = 2.4 µm. Nominal half spans are now 198.9 ps at tt, 316.5 ps at ss and 124.4 ps at ff (schematic), and the lowest of ten mismatch samples at ff is 116.2 ps. The price is a coarser step at ss, 10 to 11 ps, so the trimmed residual there can reach about 5.5 ps. That still leaves about 4 ps before a 10 ps error could read with the wrong sign.
