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
  bbpd (sign) ----+-----------+---- logic: accumulator, code, error feedback (Icarus in the loop run)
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

- `make run` runs the main job: the closed loop on transistors at the typical
  corner, at N = 19, F = 0xF000 (996.875 MHz), prints its lock figures and writes
  `doc/plots/lock_transient.png`.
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

RESULTS_TABLE
