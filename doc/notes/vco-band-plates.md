# vco: open band-bank plates drift for microseconds

## What was seen

The ring was run alone for 1.5 us at tt_27C_1v80 (schematic, band 13, vctrl 0.8004 V, every bias node from the operating point). Read over 50 cycles at a time, its frequency rose the whole way and had not settled at the end:

| Time | Frequency | Open plates (bp0_0, bp2_0, bp3_0) |
|---|---|---|
| 5 ns | 994.2 MHz | 0.24 to 0.27 V |
| 206 ns | 994.4 MHz | 0.33 to 0.35 V |
| 508 ns | 996.1 MHz | 0.36 to 0.38 V |
| 1009 ns | 997.3 MHz | 0.38 to 0.40 V |
| 1410 ns | 997.8 MHz | 0.39 to 0.41 V |

The fixed-share bias node gf stayed at 0.871 V from the first nanosecond. A 150 ns run of the whole transistor loop with the pump off showed the same creep (988.9 to 993.5 MHz) with gf, ib_vco, vp and vn all steady to 0.3 mV. The drift is therefore not the bias filter's 88 ns settling, to which the review of the first loop attributed the early readings of the ring.

## Cause

A set band bit opens the NMOS switch under its capacitors, and the bottom plate then floats on the switch's drain junction. The ring's swing couples through the MIM capacitor onto the plate, and on each falling half the plate dips below ground and forward-biases the junction. The plate is pumped upward until its lowest excursion no longer conducts, and the only path back is the switch's subthreshold leakage, so it takes microseconds. As the plate rises the junction capacitance in series with the open capacitor falls, the ring's load falls, and the frequency rises by about 0.4% over the first 1.5 us.

## Consequence and workaround

- Any frequency read from the first hundreds of nanoseconds of a run is low by up to 0.6%. This affects the loop preset, the settling run's fitted ring and the oscillator bench's band table.
- The loop runs take their preset from 2 us runs of the ring alone
  (benches/ring_check.sp), each read over its last 100 ns. The band search's
  vctrl is corrected once by its Kvco and once more by the secant through the
  first two check runs, and a third check run gives the frequency left over
  (preset_error_ppm). The transistor loop starts its ring, bias and clock
  buffer nodes at the levels that third run ends with (doc/notes/loop-ff-operating-point.md).
  This does not remove the drift, which goes on at about 1 MHz/us after 2 us
  and is tracked by the loop.
- The settling run's fitted ring is read from 40 ns runs at eleven vctrl
  points and scaled to the third check run at the preset.

## Bias filter

Each ring frequency is read either after the bias filter has settled or with
its node started at the operating point. The check runs last 2 us, over 20
time constants of the 88 ns filter. The band search, the fitted ring's table
and the oscillator bench start every run from an operating point of the ring
with its bias, so gf starts where it stays. A scratch run of the oscillator
bench's circuit at ff_m40C_1v89 (band 13, vctrl 0.85 V, 600 ns, schematic)
read gf at 0.885267 V at 0 ns, 0.885264 V at 8 ns and 0.885267 V averaged over
500 to 600 ns. Its frequency still rose from 1397.2 MHz at 8 ns to 1400.7 MHz
at 550 ns, which is the plates' drift, so the oscillator bench's reading time
after 8 ns was left as it is.

## Fix

Not built yet. The open plate needs a defined DC level that keeps its swing clear of the junction, for example a high-value bias from each plate to mid-supply that is small against the plate's own capacitance at 1 GHz. The fix moves the band table, so the oscillator, clock and divide benches must run again at every corner with it. The item stays open in signoff/pending as vco_band_plates.
