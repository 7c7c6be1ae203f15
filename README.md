# grainclk

grainclk is a fractional-N clock generator for the per-tile clocks of a many-core
processor, in SKY130 at 1.8 V. A tile's power manager writes a frequency word and
the tile clock moves between 0.5 and 1.0 GHz, derived from a shared 50 MHz
reference: f_out = 50 MHz × (N + F/65536), N from 10 to 19, F a 16-bit fraction.

It is a type-II charge-pump loop around a three-stage current-starved ring. A
first-order accumulator switches the divider between N and N+1, and a
digital-to-time converter (DTC) delays each divided edge by the accumulator
residue, so the phase detector sees almost none of the fractional error. A
bang-bang sampler gives the sign of what is left, for an LMS calibration of the
DTC gain.

```
ref_in -> pfd --up/dn--> chargepump --> loopfilter --vctrl--> vco --> clkbuf --> clk_out (200 fF)
           ^                 ^ code = N                        ^ band     |
           |  fb             |                                 |          | div_clk
           +---- dtc <-- divider (8 to 31) <-------------------+----------+
                  ^ code      ^ ratio
  bbpd (sign) ----+-----------+---- logic: accumulator, code, rounding (Icarus in the loop run)
```

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, hand-written on the kit's devices, and the top cell grainclk |
| benches/ | ngspice decks, one a block bench |
| rtl/, tb/ | the fractional datapath in SystemVerilog and its self-checking bench |
| grainclk/ | the loop script, the phase-domain model and the measurement code |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| doc/ | design review, notes on each design failure, plots |
| tests/ | pytest, with the project's own test inputs in tests/cases |

## Use

Two commands do the whole set-up on a machine with the project's tools:

- `make run` runs the main job: the whole closed loop on transistors at the
  typical corner (bench loop_whole), at N = 19, F = 0xF000 (996.875 MHz) from
  a 0.5 ns phase step, prints its lock figures and writes
  `doc/plots/lock_transient.png`. It takes about 70 minutes.
- `make test` builds the logic, runs its bench, pytest, the whole sign-off on
  every configuration in signoff/, and prints the list of open items. CI runs it
  through `.ci/run`.

While designing, `make BENCH` runs one bench at the typical corner (for example
`make delay`), and `make BENCH CORNER=ss_125C_1v71` at another.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine
(`signoff help`). It judges every figure against the specification's limits at
every corner. Its last line is the verdict, and only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that every item still failing is listed in
`signoff/pending` with its reason.

## Results

The table gives the worst figure of each row over the three corners
(tt_27C_1v80, ss_125C_1v71, ff_m40C_1v89, and 10 mismatch samples where the
row asks for them), on the schematic (transistors with estimated wire loads)
or from the model. No block has been drawn, so no figure comes from an
extracted layout. Rows not met, and parts not built, are listed in
`signoff/pending`. Each figure was read from a `signoff sim` run of the bench
named, on the cells as committed, unless the row says otherwise; `signoff run
signoff/grainclk.toml` in CI makes them all again.

| Row | Limit | Worst | Bench and source | Status |
|---|---|---|---|---|
| lock_typical_frequency | at most 100 ppm per reference period | 80.7 ppm (tt); mean of the last 16 periods 29.9 ppm | loop_whole: every block on transistors, datapath in Icarus, 0.5 ns step, 50 periods | met |
| lock_typical_phase | at most 200 ps | 43.7 ps (tt) | loop_whole, as above | met |
| lock_frequency, lock_phase, lock_count, lock_sign, model_agreement | | see `signoff/pending` | loop, two-run form: settling run with a fitted ring and divider, then ten cycles on transistors | pending |
| power | at most 22 mW | 3.25 mW (tt), analog supply of the whole transistor loop, logic not included | loop_whole at tt; the row itself reads the loop bench's ten transistor cycles at tt | met |
| output_low | at most 500 MHz | 393.6 MHz (ff) | oscillator, schematic | met |
| output_high | at least 1000 MHz | 1364.8 MHz (ss) | oscillator, schematic | met |
| band_overlap | at least 3 % | 7.27 % (ss) | oscillator, schematic | met |
| kvco_low, kvco_high | reported | 0.376 to 0.552 /V | oscillator, schematic | reported |
| reset_delay | at most 10 ns | 0.513 ns (ss) | detector, schematic | met |
| static_phase_error | at most 100 ps | 63.9 ps (ss, sample 8) | detector, schematic | met |
| duty_low, duty_high | 45 to 55 % | 48.54 (ss) to 51.48 % (ff) | clock, schematic, clkbuf with its output gate | met |
| divider_ratios | 0 wrong periods | 0 of 88 at each corner | divide, schematic | met |
| dtc_range | at least 2 ns | 2.41 ns (ff) | delay, schematic | met |
| dtc_fine_step | at most 15 ps | 6.00 ps (ss) | delay, schematic | met |
| dtc_fine_span | at least 1 | 1.53 (ff) | delay, schematic | met |
| dtc_glitches | 0 extra edges | 0 | delay, schematic | met |
| dtc_dnl | 3 ps, reported | 0.93 ps (tt), 0.67 ps (ff), 4.82 ps (ss) | delay, schematic | reported |
| sampler_sign | 0 wrong signs | 0 | sampler, schematic | met |
| sampler_trim | at least 110 ps | 116.2 ps (ff, mismatch) | sampler, schematic | met |
| bandwidth_low, bandwidth_high | 1 to 4 MHz | 1.39 to 3.76 MHz | model, fitted to block runs | met |
| phase_margin | at least 50 deg | 57.4 deg (tt) | model, fitted to block runs | met |
| hop_settle | at most 3 us | 1.64 us (ss) | model, band kept | met |
| frac_spur, jitter | -35 dBc, 15 ps | not measured | model | pending |
| logic and flow rows | | not built | | pending |

The clock figures are from clkbuf with its output gate. The oscillator,
divide, model and lock figures were made with clkbuf before the gate and the
tap's own restore stage; of those benches only the oscillator was run again,
at tt alone (notes, "clkbuf: clock gate on clk_out"). The detector and
sampler figures are from the previous cells of those blocks, which did not
change; the DTC and lock
figures are from the unary DTC and the rounded fine code. The whole loop's
lock transient against the model is in `doc/plots/lock_transient.png`.
