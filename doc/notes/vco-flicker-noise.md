# vco: flicker noise of the starving bias sets the jitter

## What failed

The jitter row (at most 15 ps rms, 10 kHz to 25 MHz at 1.0 GHz, typical corner) reads 25.57 ps, of which 25.53 ps is the ring's. The run is the model bench at tt_27C_1v80 in build/signoff/noise-model-tt, with the method in doc/notes/noise-runs.md. It is an estimate from device noise and sensitivities on the schematic.

The ring's white level is -94.4 dBc/Hz at 1 MHz from 1 GHz, near the budget of -93 dBc/Hz. Its slow part is 20 dB above that at 1 MHz (-73.6 dBc/Hz in all), with a 1/f^3 corner near 119 MHz. With the loop's bandwidth at 1.7 to 3.2 MHz, most of the jitter comes from the ring's noise just above the crossover, where the loop no longer suppresses it.

## Cause

The run splits the slow part by device. At 1 MHz at tt it comes from the devices below, and the same four lead at ss (74% together) and ff (85%), where the jitter is 24.86 ps and 22.94 ps:

| Device | Share | Role |
|---|---|---|
| xvco.xmnd | 31% | n-side diode of the starving mirror, 2.5/0.3 |
| xvco.xmib | 23% | diode that takes the biasgen current, 2/1 |
| xvco.xmfix | 17% | fixed 40 µA source, 4/1 |
| xvco.xrf | 10% | bias filter resistor, 49 kOhm |

These devices set the current of every starver, so their slow noise reaches all three stages together. The short diode of the n-side mirror (L = 0.3 µm) leads. The bias filter (xrf with xcf, 1.8 MHz) acts only on the noise of xmib and xrf, and passes most of it at 1 MHz. xmfix and the mirror diodes come after it.

## Fix

Not made yet. The run points at the starving bias: a larger gate area and longer channel on xmnd, xmpd and xmpc, and on xmib and xmfix and a filter on vp and vn as on gf. The ring must then be run again on the oscillator bench for its band table and Kvco, and the noise runs repeated. The in-phase sum of the slow part over the cycle is the high side of the estimate, and a frequency-modulation check of xmnd alone (its current noise times the ring's frequency sensitivity to the n-side current) has not been run.
