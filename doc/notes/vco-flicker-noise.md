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

Attempt 1 is the design above, 26.68 ps at tt_27C_1v80 in the model bench.

Attempt 2 is the ring as committed. It keeps the W/L and currents of the bias and cuts their slow noise by area:

- xmib and xmfix go from L = 1 µm to L = 4 µm at the same W/L (8/4 and 16/4), which cuts their flicker about 16 times and keeps their 2:1 ratio between two long devices.
- xmpc and xmnd are widened to 17 µm, the starvers' own width, so the n-side diode mirrors 1:1 and its flicker is no longer multiplied by 6.8. This adds about 0.3 mA to the ring at mid-window.
- xrf falls to 39 kOhm and an nfet_01v8 gate capacitor of 45 by 20 µm (about 7.7 pF, gate on gf) sits beside the 1.8 pF MIM, which puts the bias filter's corner near 0.4 MHz. Its time constant rises from 88 ns to about 0.4 µs (calculated from the devices), so a ring read from a cold bias needs 2 µs. Every bench that reads the ring starts gf at its operating point, and the loop's check runs of the ring last 2 µs.

The model bench at tt_27C_1v80 on this ring (signoff sim, run folder build/signoff/fl-model-tt of a scratch worktree) gave 11.19 ps (ring 11.09 ps, reference path 1.32 ps, filter resistor 0.66 ps), a ring corner of 24.1 MHz and a white level of -94.8 dBc/Hz at 1 MHz, so the jitter row and its 12 ps stretch are met at tt. The oscillator bench on the same ring met its rows at every corner: 257.9 to 1660.7 MHz at tt, 193.1 to 1310.3 MHz at ss and 376.8 to 2280.9 MHz at ff, with the least band overlap 10.9 % at ss. Every band is 6 to 9 % slower at 0.85 V than before.

A variant that also held the band bank's open plates at half the supply through res_xhigh_po dividers gave 10.83 ps, but its oscillator bench took 120 s at tt against 62 s for the ring without them, and the loop benches could not carry that cost inside CI's time. It is not in this commit, and the open plates still float (note "vco: band plates").
