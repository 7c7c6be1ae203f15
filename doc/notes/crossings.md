# Range crossings

The sign-off corners pair the slow process with heat, low supply and high passives, and the fast process with cold, high supply and low passives. The specification's ranges (1.8 V ±5 %, −40 to 125 °C) also allow corners that cross these pairings. Before the corners close, each block's shortest bench was run once at four of them, on the schematic, outside CI:

| Corner | Process | Supply | Temperature | R and C |
|---|---|---|---|---|
| ss_m40C_1v71 | ss | 1.71 V | −40 °C | high |
| ff_125C_1v71 | ff | 1.71 V | 125 °C | low |
| tt_27C_1v80_rchigh | tt | 1.80 V | 27 °C | high |
| tt_27C_1v80_rclow | tt | 1.80 V | 27 °C | low |

The slow crossing keeps the high passives of the slow corner, and the fast one the low passives of the fast corner, as in the design review's case R8.

## Running them

The corners are held in benches/crossings.toml, a configuration of kind cells with the same cells and block benches as the sign-off configuration, the model bench's two DTC decks besides, and no limits. It is kept out of signoff/ because CI runs every configuration there. Each run was one bench at one corner on one core:

```
signoff sim benches/crossings.toml BENCH --corner CORNER -j 1 --out build/signoff/crossings-BENCH-CORNER
```

Because the file holds no rows, signoff prints the figures and judges none of them. The table below holds them against the specification's rows. No mismatch samples were run, so the rows that ask for 10 samples (static_phase_error, duty_low, duty_high, sampler_sign) are read at the nominal sample alone.

## DTC step deck

The delay bench takes about 65 minutes a corner when the machine is quiet. In its place the DTC step deck of the loop preset (benches/dtc_steps.sp) ran at every crossing, with the codes set by the corner's parameters. It reads the delay d(tap, fine) at (0, 0), (31, 0), (15, 0) and (15, 63), each on the second input pulse after the code is loaded. We take:

- dtc_range as d(31, 0) − d(0, 0), which is the delay bench's own definition,
- the mean coarse step as that range over 31, and the mean fine step as (d(15, 63) − d(15, 0))/63,
- the fine span as d(15, 63) − d(15, 0) over the mean coarse step.

The rows dtc_fine_step and dtc_fine_span use the largest fine step and the largest coarse step, which this deck does not see. Its figures for those two rows are therefore estimates, and the largest coarse step is estimated below from the INL deck. Neither deck gives a glitch count or a DNL.

## Results

Schematic, one nominal sample, each figure from the run folder build/signoff/crossings-BENCH-CORNER of its bench and corner.

| Bench | Row | Limit | ss_m40C_1v71 | ff_125C_1v71 | tt_27C_1v80_rchigh | tt_27C_1v80_rclow |
|---|---|---|---|---|---|---|
| oscillator | output_low (MHz) | at most 500 | 173.8 | 404.8 | 223.8 | 358.0 |
| oscillator | output_high (MHz) | at least 1000 | 1259.6 | 2028.2 | 1614.4 | 1867.8 |
| oscillator | band_overlap (%) | at least 3 | 17.07 | 8.94 | 10.90 | 14.71 |
| oscillator | kvco_low to kvco_high (1/V) | reported | 0.502 to 0.608 | 0.315 to 0.414 | 0.462 to 0.528 | 0.409 to 0.457 |
| detector | reset_delay (ns) | at most 10 | 0.525 | 0.372 | 0.395 | 0.386 |
| detector | static_phase_error (ps) | at most 100 | 14.5 | 27.3 | 29.1 | 10.2 |
| clock | duty_low (%) | at least 45 | 48.73 | 49.34 | 49.89 | 50.00 |
| clock | duty_high (%) | at most 55 | 48.76 | 49.34 | 49.91 | 50.02 |
| divide | divider_ratios (wrong periods) | 0 | 1 of 88 (0 of 88 with the bench's run length fixed) | 0 of 88 | not run | not run |
| dtc_steps | dtc_range (ns) | at least 2 | 3.969 | 2.896 | 3.146 | 3.048 |
| dtc_steps | mean fine step (ps), for dtc_fine_step | at most 15 | 4.89 | 2.08 | 4.75 | 1.87 |
| dtc_steps | fine span over the mean coarse step, for dtc_fine_span | at least 1 | 2.41 | 1.40 | 2.95 | 1.20 |
| dtc_inl | fine span over the largest coarse step, dtc_fine_span | at least 1 | 2.33 | 1.35 | 2.82 | 1.16 |
| sampler | sampler_sign (wrong signs) | 0 | 0 | 0 | 0 | 0 |
| sampler | sampler_trim (ps) | at least 110 | 399.9 | 140.1 | 259.1 | 148.3 |

Other figures of the same runs:

| Figure | ss_m40C_1v71 | ff_125C_1v71 | tt_27C_1v80_rchigh | tt_27C_1v80_rclow |
|---|---|---|---|---|
| pump current up and down at code 19 (µA) | 80.0, 80.7 | 98.8, 98.4 | 81.8, 81.9 | 107.0, 108.7 |
| clock gate: runts, moves, openings, closings | 0, 16, 8, 8 | 0, 16, 8, 8 | 0, 16, 8, 8 | 0, 16, 8, 8 |
| clk_out rise and fall (ps) | 91.7, 70.1 | 82.9, 77.1 | 79.0, 67.4 | 78.0, 67.1 |
| DTC delay at code 0 (ns) | 2.351 | 1.472 | 1.858 | 1.536 |
| DTC mean coarse step (ps) | 128.0 | 93.4 | 101.5 | 98.3 |
| sampler offset with no trim (ps) | −116.4 | 44.1 | −53.3 | 43.1 |

Every block works at every crossing it was run at, and every figure that was measured meets its row. The divide bench missed one period at ss_m40C_1v71 until its run length was fixed.

## Miss: divide at ss_m40C_1v71

The divide bench counted 1 wrong period of 88 at ss_m40C_1v71 (87 periods checked). The run at 1.0 GHz (case 1) checked all 44 of its periods with none wrong, so the miss is one entry of the fastest-band run (case 0), which reached 1261.5 MHz there. The run prints `case 0: 45 edges 43 periods checked 0 wrong`, so every period that was checked was right, and the last entry's period never came before the run ended.

The bench counts an entry whose period never came as wrong, and the 44th entry's period needs a 46th edge of out. The fastest-band run is sized for a 1.4 GHz band (905 cycles of 1/1.4 GHz, with 3 % spare), and at 1261.5 MHz that length holds about 840 ring cycles. The ratio list alone needs 835, and the periods before the first entry come on top. At ss_125C_1v71 the fastest band reaches 1364.8 MHz (oscillator bench), and the sign-off results record all 88 periods checked there. The run was made twice with the same figures, and the folder holds the second.

The fix is in the bench, not in the divider: the fastest-band run is now sized for 1.2 GHz in place of 1.4 GHz, below the fastest band at every sign-off corner and crossing that was run. Rerun at ss_m40C_1v71 with that length (`signoff sim benches/crossings.toml divide --corner ss_m40C_1v71`, build/signoff/divide-ss_m40C), the bench checked all 88 periods and counted 0 wrong.

## Narrow fine span at tt with low passives

The fine span is 1.20 mean coarse steps at tt_27C_1v80_rclow and 1.40 at ff_125C_1v71, against 2.95 at tt_27C_1v80_rchigh. From R and C high to low at tt, the fine span falls from 299.5 to 117.6 ps while the mean coarse step moves only from 101.5 to 98.3 ps, so the low-passive corners narrow it. The row divides by the largest coarse step, which is longer than the mean where the selection tree adds its part.

To bound that step, the DTC INL deck of the model bench (benches/dtc_inl.sp) was run at every crossing with codes (0, 0), (31, 0), (15, 0), (15, 63), (16, 0) and (0, 63). It reads every tap node of the line, and the selection tree's part is added from taps 16 and 31 as the model bench does. Its first four delays equal those of the step deck to the printed digits.

| Figure | ss_m40C_1v71 | ff_125C_1v71 | tt_27C_1v80_rchigh | tt_27C_1v80_rclow |
|---|---|---|---|---|
| node steps along the line (ps) | 127.93 to 128.08 | 93.32 to 93.46 | 101.43 to 101.51 | 98.27 to 98.37 |
| largest coarse step with the tree's part (ps), tap 15 to 16 | 132.22 | 96.90 | 106.12 | 101.35 |
| fine span over the largest coarse step | 2.33 | 1.35 | 2.82 | 1.16 |

The split of the tree's part between its levels is an estimate. It predicts d(15, 0) − d(0, 0) within 1.8 ps of the measured delay at ff_125C_1v71 and tt_27C_1v80_rclow (2.3 ps at ss_m40C_1v71 and 2.8 ps at tt_27C_1v80_rchigh), and an error of 1.8 ps on the largest step moves the ratio there by about 0.02. The row is met on this estimate at tt_27C_1v80_rclow, with less margin than at any sign-off corner (the least there is 1.53, at ff_m40C_1v89).

## Not run

- The delay bench at the crossings. A run at ff_125C_1v71 (crossings-delay-ff_125C_1v71) was stopped after 19 minutes with no figures. At the step deck's pace under the same load (152 ns of simulated time in about 6 to 9 minutes), its 2022 ns would have taken about two hours. dtc_fine_step is therefore read from the mean step, dtc_fine_span from the estimated largest coarse step, and dtc_glitches and dtc_dnl have no figure at any crossing.
- The divide bench at tt_27C_1v80_rchigh and tt_27C_1v80_rclow.
- Mismatch samples at any crossing.
- The model and loop benches, which are not block benches.
