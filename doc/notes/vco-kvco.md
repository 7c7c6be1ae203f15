# vco: Kvco/f over bands and corners

The loop gain follows Kvco/f, so we aim for 0.40 to 0.50 per volt on every band and corner. Three problems came up in development sweeps of the vco alone (schematic, 10 fF on out) before the oscillator testbench was run.

- **Frequency did not follow the starving current.** With inverters at L = 0.3 um, d ln f / d ln I was 0.30 to 0.55 in band 15 at tt_27C_1v80 and fell to 0.34 at high current at ss_125C_1v71. The inverters, not the starvers, were limiting. The inverters are now at minimum length (n 5 um, p 12 um, both L = 0.15 um). The starvers keep their long channels and set the current. This raised the exponent to about 0.6 to 0.8.
- **Gain fell across the window.** A degenerated control device that is linear over the window gives Kvco/f falling with vctrl (0.45 down to 0.27 in band 15 at tt). The main control device is now a wide lvt device (32/0.5) that already conducts at 0.5 V. A long, lightly degenerated regular device (0.7/4 on 2 kOhm) is added in parallel. Its square-law current grows from mid-window and offsets the ring's falling exponent at high current.
- **Fast bands had less gain.** Band 15 showed Kvco/f about 20% below band 0 at tt, because with little bank capacitance the inverters' own delay takes a larger share of the period. b3 shorts 1.7 kOhm of the 25 kOhm degeneration (bands 8 to 15), and b3 with b2 shorts 3 kOhm more (bands 12 to 15).

## Results

Oscillator testbench, schematic, through `signoff sim`:

| Corner | fmin_mhz | fmax_mhz | overlap_min_pct | kvco_rel_min | kvco_rel_max |
|---|---|---|---|---|---|
| tt_27C_1v80 | 280.0 | 1726.2 | 13.2 | 0.442 | 0.494 |
| ss_125C_1v71 | 213.1 | 1364.8 | 7.3 | 0.376 | 0.455 |
| ff_m40C_1v89 | 393.6 | 2327.5 | 18.4 | 0.464 | 0.552 |

Kvco/f stays inside 0.40 to 0.50 at tt only. It is low at ss (0.376, band 15, upper half of the window) and high at ff (0.552, band 0, upper half). The cause is the ring itself. At ss and 125 C the inverters are weaker against the V/R starving current, so the frequency follows the current less closely, and at ff and -40 C the opposite holds. Every gain in the control path tracks 1/R, so none of them can correct a transistor corner. The spread over all bands and corners is 0.376 to 0.552 (about ±19% around 0.46).

The end bands also keep their ends at mid-window (0.85 V). Band 0 runs at 467.7 MHz at ff_m40C_1v89 and band 15 at 1196.6 MHz at ss_125C_1v71.
