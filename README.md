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
| rtl/, tb/ | the control logic in SystemVerilog (grainclk_ctrl, with the fractional datapath and the DTC calibration), their self-checking benches and the behavioural loop of the logic bench |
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
`make delay`), and `make BENCH CORNER=ss_125C_1v71` at another. `make logic`
runs the logic bench (about 5 minutes), `make frac` the datapath's bench, `make
lms` the calibration's, and `make synth` checks that the logic synthesises in
Yosys. `make flow` takes the logic through synthesis and the OpenROAD flow on
sky130hd (flow/, work in build/flow), prints the flow bench's figures and
rewrites flow/logic_power.txt, the routed logic's power at 50 MHz. `make gate`
then runs the logic bench on the netlist that synthesis wrote, with the kit's
cell models and no timing.

The phase-domain model gives the lock time (reset to lock) and the random
jitter at any word, from the parameters that the model bench measured at the
typical corner (band table, pump unit, filter and noise levels):

```
$ python3 -m grainclk.model 19 0xF000
lock_time_us = 17.36
jitter_ps = 26.6767
```

N runs from 10 to 19 and F from 0 to 65535, in decimal or 0x hex. A word out
of range is refused with an error. From Python, `grainclk.model.word_figures(19,
0xF000)` returns the same two figures. The jitter is an estimate from device
noise and sensitivities: the ring's and the reference path's noise levels that
the model bench's noise runs measured at the typical corner on the schematic.

`make plots` draws the tuning curves at the three corners and the lock transient
into doc/plots/ from recorded runs (`make oscillator-runs` and `make run`), and
the drawn DTC (`doc/plots/dtc_layout.png`) from its GDS.

The DTC is the one drawn block. `make layout` writes `build/gds/dtc.gds` from
`layout/dtc.py`, and `make dtc-signoff` judges it with `layout/dtc.toml`: DRC,
LVS, extraction and the fine step on the extracted netlist at three corners.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine
(`signoff help`). It judges every figure against the specification's limits at
every corner. Its last line is the verdict, and only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that every item still failing is listed in
`signoff/pending` with its reason.

The corners that cross the sign-off pairings (slow and cold, fast and hot at
low supply, typical with both passives high or low) are run by hand from
`benches/crossings.toml`, which CI does not read, with `signoff sim
benches/crossings.toml BENCH --corner CORNER`. Their figures are in
doc/notes/crossings.md.

### Planted faults

After the clean run, the sign-off applies each `[[fault]]` patch of
`signoff/grainclk.toml` to a copy of the project and simulates the row that
must catch it, at that row's corners. Each patch under `tests/faults/` begins
by saying that it is a deliberate test bug. The figures below are from `signoff
sim` runs at tt_27C_1v80 on a copy with the patch applied.

logic_three_windows makes the lock detector declare lock after three equal
windows instead of four, and row logic_bench must catch it.

sampler_trim_reversed wires the sampler's trim bus to the bank's switches in
reverse bit order, so trim code 32 switches in one capacitor unit instead of
32. Under the fault the sampler bench gave a trim half span of 7.52 ps
(schematic), against the 110 ps of row sampler_trim and 198.9 ps on the cells
as committed. The same run also gave up to 3 wrong signs over its 10 mismatch
samples.

filter_pole_capacitor gives the loop filter's C2 six units instead of two
(7.60 pF in the model bench's filter fit), which moves the pole from 8 MHz to
about 3 MHz. Under the fault the model bench gave a least phase margin of
39.7 deg (model, fitted to the schematic's block runs), against the 50 deg of
row phase_margin and 58.1 deg on the cells as committed. The bandwidth
stayed inside its window (1.37 to 2.30 MHz). Its check runs the model bench at
all three corners, and the run at tt took 21 minutes beside other simulations.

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
| lock_typical_frequency | at most 100 ppm per reference period | 133.4 ppm (tt) at 40 periods; 101.3 ppm through 50 periods of the same cells | loop_whole: every block on transistors, datapath in Icarus, 0.5 ns step | pending |
| lock_typical_phase | at most 200 ps | 66.8 ps (tt) at 40 periods | loop_whole, as above | met |
| lock_frequency, lock_phase, lock_sign, model_agreement | | see `signoff/pending` | loop, two-run form: settling run with a fitted ring and divider, then ten cycles on transistors | pending |
| power | at most 22 mW | 3.37 mW (tt), analog supply of the ten transistor cycles, logic not included | loop, ten transistor cycles at tt | met |
| output_low | at most 500 MHz | 393.6 MHz (ff) | oscillator, schematic | met |
| output_high | at least 1000 MHz | 1364.8 MHz (ss) | oscillator, schematic | met |
| band_overlap | at least 3 % | 7.27 % (ss) | oscillator, schematic | met |
| kvco_low, kvco_high | reported | 0.376 to 0.552 /V | oscillator, schematic | reported |
| reset_delay | at most 10 ns | 0.513 ns (ss) | detector, schematic | met |
| static_phase_error | at most 100 ps | 65.6 ps (ss, sample 8) | detector, schematic | met |
| duty_low, duty_high | 45 to 55 % | 48.54 to 51.48 %, with the gate in clkbuf | clock, schematic | met |
| divider_ratios | 0 wrong periods | 0 of 88 at each corner | divide, schematic | met |
| dtc_range | at least 2 ns | 2.41 ns (ff) | delay, schematic | met |
| dtc_fine_step | at most 15 ps | 6.00 ps (ss) | delay, schematic | met |
| dtc_fine_span | at least 1 | 1.53 (ff) | delay, schematic | met |
| dtc_glitches | 0 extra edges | 0 | delay, schematic | met |
| dtc_dnl | 3 ps, reported | 0.93 ps (tt), 0.67 ps (ff), 4.82 ps (ss) | delay, schematic | reported |
| sampler_sign | 0 wrong signs | 0 | sampler, schematic | met |
| sampler_trim | at least 110 ps | 116.2 ps (ff, mismatch) | sampler, schematic | met |
| bandwidth_low, bandwidth_high | 1 to 4 MHz | 1.35 to 3.49 MHz | model, fitted to block runs | met |
| phase_margin | at least 50 deg | 58.1 deg (tt) | model, fitted to block runs | met |
| hop_settle | at most 3 us | 1.64 us (ss), 1.22 us (tt), 0.90 us (ff), no 3 % hop reruns band search | model with the band decision, a window on each side of the band | met |
| frac_spur | at most -35 dBc | -46.4 dBc (ss) with the schematic's DTC INL | model; the specification asks for the extracted layout's INL, and the DTC is not drawn yet | met on the schematic |
| lock_count | 0 wrong periods | 0 of 10 at tt, ss and ff | loop, ten transistor cycles | met |
| lock_time | reported | 17.36 us at every corner | model | reported |
| dtc_gain_error_before, dtc_gain_error_after | reported | 57.9 % to -0.034 % (ss), 1.17 % to 0.012 % (tt), -37.2 % to 0.006 % (ff) | model, LMS from the register's start against the measured fine step | reported |
| jitter | at most 15 ps | 26.68 ps (tt), ring 26.64 ps | model, from .noise at held bias points and the ring's impulse sensitivity on the schematic (estimate) | pending |
| noise_crossing | reported | 23.3 MHz (tt), lowest word | model, from the same noise runs | reported |
| logic_bench | 0 failed checks | 0 of 312 | logic: RTL in Icarus around a behavioural loop | met |
| logic_reset | 0 outputs X or Z after reset | 0 | logic, as above | met |
| flow_setup | no negative slack at ss and ff with a 5 % derate | −7.75 ns (ss) after global routing, −6.39 ns after the clock tree, LMS replica | flow/run.sh in build/flow-b, not through signoff; placed and globally routed design with estimated wires | pending |
| flow_hold | no negative slack at ss and ff | +0.14 ns after global routing | flow, as above | pending (judged on the routed design) |
| flow_route | 0 violations | not measured, no run has finished routing | flow | pending |
| logic_area | reported | 270,763 µm² core, 155,130 µm² of cells after placement | flow | reported |

The detector and model figures are from the pump bias that takes a whole
copy of the biasgen master into a four-unit reference in the pump
(note "Charge pump: unit current above 5 uA"), and the clock and oscillator
figures from clkbuf with its clock gate. The divide, delay and sampler figures
are from those blocks' cells, whose bias currents did not change. The lock
figures of loop_whole are from the cells as committed (attempt 3 in the note
on the loop's frequency error); those of the two-run loop bench are from the
runs named in `signoff/pending`, before the pump was centred. The whole loop's
lock transient against the model is in `doc/plots/lock_transient.png`.
The phase noise by source at 1 GHz, from the model bench's noise runs at tt,
is in `doc/plots/phase_noise.png`, which `make plots` draws again from the
model run of `signoff run` (or from `NOISE_RUN=folder`).
