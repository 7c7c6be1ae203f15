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
its node started at the operating point. The band search, the preset's 200 ns
check runs and the oscillator bench start every run from an operating point
of the ring with its bias, so gf starts where it stays. A scratch run of the
oscillator bench's circuit at ff_m40C_1v89 (band 13, vctrl 0.85 V, 600 ns,
schematic, before the ties) read gf at 0.885267 V at 0 ns, 0.885264 V at 8 ns
and 0.885267 V averaged over 500 to 600 ns, while its frequency rose from
1397.2 MHz at 8 ns to 1400.7 MHz at 550 ns, which was the plates' drift.

## Fix

Every open plate is now tied to its own ring node while its bit is set. A minimum NMOS (W 0.42 um, L 0.15 um) runs from each plate to the node its capacitor hangs on, with the band bit itself on its gate, so it conducts while the plate's switch is off and is off while the plate is grounded. Both ends of the tie swing together, so its on-resistance costs nothing and only its capacitance loads the ring, which is why it has the smallest size. The tie pulls the plate's lowest point up to the node's own within the first cycle, the plate then stays between the rails, and no junction conducts. The plates keep their node names (bp0_0 to bp3_2).

The ties slow the ring, most in the fast bands where most ties are on. We ran band 15 at 1.2 V for 60 ns at tt_27C_1v80 (schematic, build/helper-vco/scratch, fast_*.sp) and read clk_out from 30 ns:

| Bank | Frequency |
|---|---|
| floating plates, as before | 1664.7 MHz |
| ideal 5 kOhm resistors in place of the ties | 1692.5 MHz |
| minimum NMOS ties | 1550.0 MHz |
| ties whose plate-side diffusion is shared with the switch drain | 1568.8 MHz |

The ties' own capacitance therefore costs about 8% in the fastest band. The schematic keeps the full junction on both sides of the tie until the ring is drawn.

### Ring alone at the loop's preset

The ring check deck was run for 2 us at tt_27C_1v80, band 13, vctrl 0.8004 V, 20 ps step, schematic, once with the ties (build/helper-vco/ring-tt-new) and once with the ring as it was before them (build/helper-vco/ring-tt-old). Each frequency is taken over the rising edges of clk in a 100 ns window. The plate columns give the spread of the mean levels of the open plates (bits 0, 2 and 3) over the window and their lowest and highest instant.

| Window from | Before: frequency | Before: plate means | Before: plate extremes | Ties: frequency | Ties: plate means | Ties: plate extremes |
|---|---|---|---|---|---|---|
| 20 ns | 933.341 MHz | 0.310 to 0.369 V | -0.481 to 1.238 V | 904.886 MHz | 0.785 to 0.804 V | 0.003 to 1.650 V |
| 200 ns | 936.192 MHz | 0.364 to 0.410 V | -0.392 to 1.266 V | 904.885 MHz | 0.786 to 0.802 V | 0.003 to 1.650 V |
| 500 ns | 937.607 MHz | 0.389 to 0.433 V | -0.362 to 1.287 V | 904.885 MHz | 0.788 to 0.805 V | 0.003 to 1.650 V |
| 1 us | 938.682 MHz | 0.408 to 0.455 V | -0.341 to 1.309 V | 904.885 MHz | 0.787 to 0.801 V | 0.003 to 1.650 V |
| 1.9 us | 939.651 MHz | 0.426 to 0.476 V | -0.322 to 1.328 V | 904.885 MHz | 0.786 to 0.806 V | 0.003 to 1.650 V |

Before the ties the ring rose by 6,760 ppm between the first and the last window. With them it holds within 1 ppm from 20 ns on. The bias node gf read 0.8204 V in every window of both runs. The table under "What was seen" was taken before the ring's bias was rebuilt with long mirrors and its 0.4 MHz filter, so its frequencies differ from these.

The same deck with the ties was run for 2 us at the band and vctrl of the loop's last preset at the other two corners, band 15 at 0.5946 V at ss_125C_1v71 (build/helper-vco/ring-ss-new) and band 11 at 0.8011 V at ff_m40C_1v89 (build/helper-vco/ring-ff-new). The ring read 933.524 and 933.523 MHz at ss and 963.191 to 963.193 MHz at ff over the same five windows, with the open plates between 0.016 and 1.572 V at ss and between -0.001 and 1.710 V at ff.

A ring check can therefore be short. Run for 200 ns at the same three points (build/helper-vco/ring-tt-short, ring-ss-short and ring-ff-short), the deck printed the same ring_span as the 2 us run to all six printed digits (44.2045 ns at tt, 42.8483 ns at ss and 41.5286 ns at ff for 40 periods), in about 15 s against about 3 minutes.

### Band change

The oscillator bench reports band_settle_ppm. The ring starts in band 0 with every plate grounded, bits 0 to 2 are set at 10 ns, and 40 periods of clk_out are read 20 ns and again 2 us after the change at vctrl 0.5 V. The figure is the early frequency against the late one. Band 7 keeps bit 3 clear, so the V-to-I gain is the same in both bands and the figure follows the bank alone. The bench also reports the lowest and highest level of the nine opened plates after the change (plate_min_v, plate_max_v).

| Corner | band_settle_ppm | plate_min_v | plate_max_v | Run |
|---|---|---|---|---|
| tt_27C_1v80 | 0.6 | -0.027 V | 1.669 V | build/helper-vco/osc-tt_27C_1v80 |
| ss_125C_1v71 | 21.9 | -0.018 V | 1.582 V | build/helper-vco/osc-ss_125C_1v71 |
| ff_m40C_1v89 | 11.7 | -0.025 V | 1.734 V | build/helper-vco/osc-ff_m40C_1v89 |

All three runs are schematic. The same bench run on the ring without ties at tt_27C_1v80 gave -1282 ppm, with plates down to -0.661 V (build/helper-vco/scratch/osc-old-tt), so the figure does catch the drift. The bench was run again at tt and ff (build/helper-vco/cost-tt_27C_1v80 and build/helper-vco/cost-ff_m40C_1v89) and gave the same figures. It took 169 s of CPU at tt and 230 s at ff with seven to eight other simulations on the machine, and 170 s at ss in the first set of runs. The last whole sign-off run took about 74 s at tt, 64 s at ss and 93 s at ff, so the 2 us run costs one to two core-minutes a corner and puts ff over the bench's line of 3 core-minutes.

### Band table

The ties move every band down, by under 1% in band 0, where every tie is off, and by up to 7.6% in band 15. The figures of the oscillator bench before (the last whole sign-off run) and after (the runs above):

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| fmin_mhz | 257.944 | 256.126 | 193.053 | 191.987 | 376.814 | 373.356 |
| fmax_mhz | 1660.66 | 1549.14 | 1310.31 | 1224.78 | 2280.9 | 2120.56 |
| overlap_min_pct | 16.443 | 19.604 | 10.872 | 13.742 | 20.373 | 23.791 |
| kvco_rel_min | 0.4853 | 0.4930 | 0.4256 | 0.4309 | 0.4903 | 0.4980 |
| kvco_rel_max | 0.5387 | 0.5385 | 0.5142 | 0.5156 | 0.5752 | 0.5747 |

Every limit of these rows still holds. The clock bench's nominal run at tt_27C_1v80 with the ties (build/helper-vco/clock-tt, schematic) chose band 13 at 0.980 V and gave a duty cycle of 50.126 to 50.165%. The clock bench at ss and ff, the divide bench and the loop at ss and ff were first run with the ties in the whole sign-off of this commit.

### Ring noise

The model bench with the ties and the redesigned DTC (signoff sim, build/verify/model-all-tt and model-all-ss, schematic) gave 10.50 ps of jitter at tt_27C_1v80, where the row is judged, against 11.39 ps in the last whole run. At ss_125C_1v71 the preset for 1 GHz moved from band 14 to band 15, where every tie is on, and the ring's noise at 1 MHz rose from -82.6 to -80.5 dBc/Hz, which gave 15.0 ps against 11.9 ps there. Whether the ties' own noise or the lower vctrl of band 15 makes the difference was not separated.
