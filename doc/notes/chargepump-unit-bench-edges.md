# chargepump: the model bench's pump figures move with the last digit of an edge time

The model bench takes the pump's unit current and its up-down mismatch from four
pulses on the pump deck (benches/pump_unit.sp), at code 19 and vctrl 0.85 V. Each
current is the charge of a 0.75 ns pulse less that of a 0.25 ns pulse, over
0.5 ns. When the deck was moved out of the Python script, the same pulses gave a
different mismatch depending only on how the edge times were written.

## What was seen

Every run below is the same deck at tt_27C_1v80 on the schematic, with the header,
cells and ngspice start-up file of the model bench run decks-model-tt-before,
run one at a time in build/signoff/decks-scratch. Each form of the deck gave the
same figures on every repeat, so the spread is not run-to-run noise.

| Edge times written as | Start-up file | Up (µA) | Down (µA) | Unit (µA) | Mismatch (%) |
|---|---|---|---|---|---|
| e-notation (1.0004e-07), as the model bench writes them | the run's | 107.314 | 109.303 | 5.7004 | -1.836 |
| sums of .param values (settle + slot + width + edge) | the run's | 107.314 | 109.349 | 5.7017 | -1.878 |
| n suffix (100.04n) | the run's | 107.468 | 109.349 | 5.7057 | -1.735 |
| e-notation | none | 107.468 | 109.303 | 5.7045 | -1.693 |

The first row matches the model bench run decks-model-tt-before exactly. In the
others a single pulse charge moves, by up to 0.35 % for the narrow up pulse
(2.20106e-14 C against 2.19335e-14 C). The sums of parameters land one unit in
the last place away from the decimal times (checked in double precision), so an
edge that far off is enough to move a current by 0.15 %.

## Cause

Not found yet. The figures follow the exact binary value of the edge times, and
how the solver's time steps turn that into a change of a few tenths of a percent
in a pulse charge has not been traced.

## What the bench does now

The deck keeps the edge times in e-notation, which reproduces the model bench's
figures before the move. The unit current is good to about 0.1 %, which is far
below what the model needs. The mismatch is a difference of two near-equal
currents, so it is good to about 0.2 percentage points only (-1.69 % to -1.88 %
over the four forms above). Tighter tolerances or a charge read over more pulses
would be the next step if the mismatch figure is to be used for more than a
check.
