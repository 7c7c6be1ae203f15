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
           ^                 ^ code N, 0 off                   ^ band     |
           |  fb             |                                 |          | div_clk
           +---- dtc <-- divider (8 to 31) <-------------------+----------+
                  ^ code      ^ ratio
  bbpd (sign) ----+-----------+---- logic: accumulator, code, rounding (Icarus in the loop run)
```

## Results

The table gives the worst figure of each row of the specification over the
three corners (tt_27C_1v80, ss_125C_1v71, ff_m40C_1v89, and the mismatch
samples where the row asks for them), with the bench that made it. It is
written by `make results` from the sign-off's own table
(build/signoff/grainclk/spec/table.md) of the last whole run of `signoff run
signoff/grainclk.toml`. Block benches run on transistors from the schematic,
except the DTC: every row whose bench holds it (the delay rows, the model rows
and the loop rows) simulates the DTC extracted from its drawn layout
(`make extracted`, doc/notes/dtc-layout.md). The sign-off labels a run "on
the schematic" as soon as one of its blocks is a schematic, so the Status
column says so for those rows too, and the source column names the extracted
DTC. The drawn DTC is also judged on its own in signoff/dtc.toml. The loop
rows read loop_whole, the whole transistor loop, which rests twelve reference
periods with every block at its own operating point before a 0.5 ns phase
step and runs 60 periods after it. The model rows come from the phase-domain
model fitted to block runs at each corner. Rows not met, with their best
figures and reasons, are listed in `signoff/pending`.

The table below is from `.ci/run` on a clean clone of commit 74ffa5a with an
empty HOME, which took 80 minutes (doc/notes/ci-cost.md gives the start and
length of every run). The commits after it change documents and the pending
list's text only, none of the benches, cells or layout. The power row has no
figure because the routed logic's power does not exist yet (pending).

<!-- results: written by python3 -m grainclk.results; do not edit by hand -->
| Row | Limit | Worst (where) | Run and source | Status |
|---|---|---|---|---|
| lock_typical_frequency | at most 100 ppm | 70.371 ppm (tt_27C_1v80) | loop_whole bench, every block on transistors (dtc extracted, every other block from its schematic) | met on the schematic |
| lock_typical_phase | at most 200 ps | 33.562 ps (tt_27C_1v80) | loop_whole bench, every block on transistors (dtc extracted, every other block from its schematic) | met on the schematic |
| lock_frequency | at most 100 ppm | 134.4 ppm (ff_m40C_1v89) | loop_whole bench, every block on transistors (dtc extracted, every other block from its schematic) | missed on the schematic |
| lock_phase | at most 200 ps | 51.681 ps (ss_125C_1v71) | loop_whole bench, every block on transistors (dtc extracted, every other block from its schematic) | met on the schematic |
| lock_count | at most 0 | 0 (tt_27C_1v80) | loop_whole bench, every block on transistors (dtc extracted, every other block from its schematic) | met on the schematic |
| lock_sign | at most 0 | 0 (tt_27C_1v80) | loop_whole bench, every block on transistors (dtc extracted, every other block from its schematic) | met on the schematic |
| model_agreement | at most 20 % | 16.188 % (ff_m40C_1v89) | loop_whole bench, every block on transistors (dtc extracted, every other block from its schematic) | met on the schematic |
| power | at most 22 mW |  | loop_whole bench, every block on transistors (dtc extracted, every other block from its schematic) | not measured |
| flow_route | at most 0 |  | flow bench, OpenROAD on sky130hd | not measured |
| flow_setup | at least 0 ns |  | flow bench, OpenROAD on sky130hd | not measured |
| flow_hold | at least 0 ns |  | flow bench, OpenROAD on sky130hd | not measured |
| logic_bench | at most 0 | 0 | logic bench, RTL in Icarus around a behavioural loop | met |
| logic_reset | at most 0 | 0 | logic bench, RTL in Icarus around a behavioural loop | met |
| dtc_range | at least 2 ns | 3.1603 ns (ff_m40C_1v89) | delay bench, transistors (dtc extracted, every other block from its schematic) | met on the schematic |
| dtc_fine_step | at most 15 ps | 6.758 ps (ss_125C_1v71) | delay bench, transistors (dtc extracted, every other block from its schematic) | met on the schematic |
| dtc_fine_span | at least 1 | 1.2764 (ff_m40C_1v89) | delay bench, transistors (dtc extracted, every other block from its schematic) | met on the schematic |
| dtc_glitches | at most 0 | 0 (tt_27C_1v80) | delay bench, transistors (dtc extracted, every other block from its schematic) | met on the schematic |
| dtc_dnl | at most 3 ps | 3.6357 ps (ss_125C_1v71) | delay bench, transistors (dtc extracted, every other block from its schematic) | missed on the schematic (stretch) |
| bandwidth_low | at least 1 MHz | 1.4869 MHz (ss_125C_1v71) | model fitted to block runs at the corner (dtc extracted, every other block from its schematic) | met on the schematic |
| bandwidth_high | at most 4 MHz | 3.4693 MHz (ff_m40C_1v89) | model fitted to block runs at the corner (dtc extracted, every other block from its schematic) | met on the schematic |
| phase_margin | at least 50 deg | 52.427 deg (ss_125C_1v71) | model fitted to block runs at the corner (dtc extracted, every other block from its schematic) | met on the schematic |
| frac_spur | at most -35 dBc | -42.62 dBc (ss_125C_1v71) | model fitted to block runs at the corner (dtc extracted, every other block from its schematic) | met on the schematic |
| frac_spur_stretch | at most -40 dBc | -42.62 dBc (ss_125C_1v71) | model fitted to block runs at the corner (dtc extracted, every other block from its schematic) | met on the schematic (stretch) |
| jitter | at most 15 ps | 10.642 ps (tt_27C_1v80) | model fitted to block runs at the corner (dtc extracted, every other block from its schematic) | met on the schematic |
| jitter_stretch | at most 12 ps | 10.642 ps (tt_27C_1v80) | model fitted to block runs at the corner (dtc extracted, every other block from its schematic) | met on the schematic (stretch) |
| hop_settle | at most 3 us | 1.64 us (ss_125C_1v71) | model fitted to block runs at the corner (dtc extracted, every other block from its schematic) | met on the schematic |
| noise_crossing | no limit | 13.283 MHz (tt_27C_1v80) | model fitted to block runs at the corner (dtc extracted, every other block from its schematic) | measured on the schematic (stretch) |
| dtc_gain_error_before | no limit | 9.0716 % (tt_27C_1v80) | model fitted to block runs at the corner (dtc extracted, every other block from its schematic) | measured on the schematic (stretch) |
| dtc_gain_error_after | no limit | 0.0158 % (tt_27C_1v80) | model fitted to block runs at the corner (dtc extracted, every other block from its schematic) | measured on the schematic (stretch) |
| lock_time | no limit | 17.36 us (tt_27C_1v80) | model fitted to block runs at the corner (dtc extracted, every other block from its schematic) | measured on the schematic (stretch) |
| divider_ratios | at most 0 | 0 (tt_27C_1v80) | divide bench, transistors (schematic) | met on the schematic |
| output_low | at most 500 MHz | 373.36 MHz (ff_m40C_1v89) | oscillator bench, transistors (schematic) | met on the schematic |
| output_high | at least 1000 MHz | 1224.8 MHz (ss_125C_1v71) | oscillator bench, transistors (schematic) | met on the schematic |
| band_overlap | at least 3 % | 13.742 % (ss_125C_1v71) | oscillator bench, transistors (schematic) | met on the schematic |
| kvco_low | no limit | 0.49301 1/V (tt_27C_1v80) | oscillator bench, transistors (schematic) | measured on the schematic (stretch) |
| kvco_high | no limit | 0.53846 1/V (tt_27C_1v80) | oscillator bench, transistors (schematic) | measured on the schematic (stretch) |
| reset_delay | at most 10 ns | 0.5128 ns (ss_125C_1v71) | detector bench, transistors (schematic) | met on the schematic |
| static_phase_error | at most 100 ps | 65.646 ps (ss_125C_1v71 sample 8) | detector bench, transistors (schematic) | met on the schematic |
| duty_low | at least 45 % | 48.915 % (ss_125C_1v71 sample 5) | clock bench, transistors (schematic) | met on the schematic |
| duty_high | at most 55 % | 51.346 % (ff_m40C_1v89 sample 4) | clock bench, transistors (schematic) | met on the schematic |
| sampler_sign | at most 0 | 0 (tt_27C_1v80 sample 1) | sampler bench, transistors (schematic) | met on the schematic |
| sampler_trim | at least 110 ps | 124.41 ps (ff_m40C_1v89) | sampler bench, transistors (schematic) | met on the schematic |
| dtc_area | no limit | 53369 um2 (the bounding box of dtc) | LVS of the drawn DTC (configured) | measured (stretch) |
| logic_area | no limit |  | flow bench, OpenROAD on sky130hd | not measured (stretch) |
<!-- end of results -->

## Use

Two commands do the whole set-up on a machine with the project's tools:

- `make run` runs the main job: the whole closed loop on transistors at the
  typical corner (bench loop_whole), at N = 19, F = 0xF000 (996.875 MHz) or
  at the word given as `make run N=10 F=0xE000`. The loop rests for twelve
  reference periods with the pump at code N, takes a 0.5 ns phase step and
  runs 60 periods after it. The command prints its lock figures and writes
  `doc/plots/lock_transient.png`. It takes about an hour
  (doc/notes/loop-cost.md gives its time and figures at six words).
- `make test` builds the logic, runs its bench, pytest, draws the DTC, runs the
  whole sign-off on every configuration in signoff/, and prints the list of
  open items. CI runs it
  through `.ci/run`.

`make presets` runs the loop's preset alone (band search and the ring checks
that set vctrl) at six words over the range and at the three corners, about a
minute each.

While designing, `make BENCH` runs one bench at the typical corner (for example
`make delay`), and `make BENCH CORNER=ss_125C_1v71` at another. `make logic`
runs the logic bench (about 7 minutes), `make frac` the datapath's bench, `make
lms` the calibration's, and `make synth` runs the flow's synthesis alone, with
the cells by module and the timing before placement (about 3 minutes). `make flow` takes the logic through synthesis and the OpenROAD flow on
sky130hd (flow/, work in build/flow), prints the flow bench's figures and
rewrites flow/logic_power.txt, the routed logic's power at 50 MHz. `make gate`
then runs the logic bench on the netlist that synthesis wrote, with the kit's
cell models and no timing; its probes still name the logic before the rebuild.

`make top_gate` (with `CORNER=` as above) runs the whole top cell on
transistors in the state that the logic holds through band search: pump code
0, preset on, the fastest band, and the tile gate closed for 40 ns, then
opened. It prints the clk_out and div_clk edges counted in each span. No row
reads it, so CI does not run it. It needs the extracted DTC (`make
extracted`), or `signoff sim signoff/grainclk.toml top_gate --corner CORNER
--schematic` for the DTC's schematic.

The phase-domain model gives the lock time (reset to lock) and the random
jitter at any word, from the parameters that the model bench measured at the
typical corner (band table, pump unit, filter and noise levels):

```
$ python3 -m grainclk.model 19 0xF000
lock_time_us = 17.36
jitter_ps = 11.1921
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
`layout/dtc.py`, and `signoff/dtc.toml` judges it: DRC, LVS, extraction, the
fine step on the extracted netlist at three corners, and a planted layout
fault that LVS must catch. `make test` runs it at the lowest priority beside the whole generator's
configuration and prints its verdict after the main one, and `make
dtc-signoff` runs it alone.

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
`signoff/grainclk.toml` and `signoff/dtc.toml` to a copy of the project and
runs the row or check that must catch it, at that row's corners. Each patch under `tests/faults/` begins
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

dtc_layout_open_unit is the fault of signoff/dtc.toml: the drawn DTC's f0
fine unit loses its via1 cuts, so its switch is cut off from g0 and from its
plate, and LVS must fail on the patched copy's layout (393 nets against 391
in the schematic, g0 unmatched, in a check of a patched copy).

filter_pole_capacitor gives the loop filter's C2 six units instead of two
(7.60 pF in the model bench's filter fit), which moves the pole from 8 MHz to
about 3 MHz. Under the fault the model bench gave a least phase margin of
39.7 deg (model, fitted to the schematic's block runs, before the model held
the loop's delay), against the 50 deg of row phase_margin and 58.1 deg on
the same cells without the fault. With the delay the clean cells give 55.0 deg at tt. The bandwidth
stayed inside its window (1.37 to 2.30 MHz). This patch is not an entry of
the sign-off yet: its check runs the model bench at all three corners after
the clean run, which CI's time cannot hold, so it stands in the pending list
(fault_circuit_model) and was run by hand.

