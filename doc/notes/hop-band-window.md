# Hop: band steps wider than twice the hop window at ss

A hop keeps its band when the new target lies close enough to the band frequency
stored at the search vctrl (0.85 V), and reruns band search otherwise. The
model's hop settling takes the same decision for every 3 % hop up and down from
the word grid and for hops onto and off both ends of the range.

## Attempt 1: one window of 11 %

### What failed

The window was HOP_WINDOW on both sides, 11 % (the 15 % guaranteed half-span
less 4 %). The model bench at ss_125C_1v71 (`signoff sim signoff/grainclk.toml
model --corner ss_125C_1v71 --out build/signoff/model-ss`, model on the
schematic's band table) gave hop_settle_us = 12.12 us against the 3 us row. Six
of the 3 % hops reran band search. The worst is N = 17, F = 0x8000 (875 MHz) to
N = 18, F = 1638 (901.2 MHz). Search put 875 MHz in band 13, stored at
810.2 MHz, and 901.2 MHz lies 11.2 % above that, just outside the window. The
hop then costs a 10.24 us search and 1.9 us of acquisition.

At tt_27C_1v80 and ff_m40C_1v89 no 3 % hop reruns band search (hop_settle_us
1.22 us at tt).

### Cause

At ss the bands' frequencies at 0.85 V step by 19.4 % from band 13 (810.2 MHz)
to band 14 (967.7 MHz), read from the same run's band table. A word half-way
between them lies about 9 % from either stored frequency, so a 3 % hop away from
the stored one lands outside an 11 % window. A window of w holds every 3 % hop
only while adjacent bands lie less than 2 (w - 3 %), 16 %, apart. Band 13 itself
reaches 693 to 936 MHz over the control window at ss, so 901.2 MHz is inside
its span, about 1.05 V.

## Attempt 2: a window on each side, and the nearer band from search

### Band tables

We ran the oscillator bench at ss and ff for the band tables
(build/signoff/hop-osc-ss and build/signoff/hop-osc-ff, schematic) and took tt
from the model's typical table. Over the control window every band reaches
about the same fraction of its 0.85 V frequency at a corner, and more above than
below.

| Corner | Reach above, bands in the range | Reach below | Widest step between bands in the range |
|---|---|---|---|
| tt_27C_1v80 | 18.3 to 18.8 % | 14.8 to 15.7 % | 15.4 % (12 to 13) |
| ss_125C_1v71 | 15.1 to 16.0 % | 14.0 to 14.7 % | 19.4 % (13 to 14) |
| ff_m40C_1v89 | 20.8 to 21.3 % | 15.3 to 15.8 % | 10.6 % (7 to 8) |

### Band search rule

The RTL's band search ended on the fastest band below the target, so a word
could sit a whole band step above its band. The model chose the nearest band.
At 1.2 V at ss, band 12 stays 0.8 % below band 13's frequency at 0.85 V, and
band 13 stays 3.2 % below band 14's (936.8 against 968.1 MHz). A start at
937 to 968 MHz at ss would therefore take band 13 and need vctrl above the
control window. No logic run showed it, because the logic bench's ring has
bands 5.6 % apart. The search now takes the nearer of the two bands around the
target in log frequency, from the counts it already has (the last trial that
ran fast is always the next band up). The model and the RTL then choose the same
band, to within the resolution of the counts, and no word lies more than half a band step
from its band.

### Hop windows

No count at 0.85 V can tell how far a band reaches, and the logic cannot set
vctrl anywhere else without a circuit change. The windows are therefore set per
side from the band tables above:

- With the nearer band, the widest 3 % hops of the model's sweep land 12.37 %
  above band 13 (N = 17, F = 0xB000 to N = 18, F = 14295) and 11.08 % below
  band 14 (N = 17, F = 0xC000 to N = 17, F = 14254), both at ss. The stored
  count adds up to 0.8 %.
- HOP_WINDOW_UP is 13.5 % (8847) and HOP_WINDOW is 12.0 % (7864). The bands in
  the range reach at least 15.1 % above and 14.0 % below at every corner, so a
  kept target lies at least 1.6 % above and 2.0 % below inside the band's reach
  when the count is exact, and 0.8 % and 1.2 % when the count is one edge off.

The margin is smaller than the 4 % of attempt 1. The ss band table leaves no
more: half its 19.4 % step plus 3 % is 12.7 %, and band 13 reaches 15.6 %.

### Results

The logic bench (`tb/run_logic.sh`, build/logic) passed 312 of 312 checks with
reset_unknowns = 0, including the new cases on the ss band table. Hops of
11.2 % above band 13 and 9.6 % below band 14 kept the band, and hops past the
reach of bands 9, 13 and 14 reran band search and locked in the nearer band.
After every hop vctrl settled between 0.605 and 1.107 V. `make lms` ended with
failures = 0.

| Corner | Run | hop_settle_us | Worst hop | Hops that rerun band search |
|---|---|---|---|---|
| ss_125C_1v71 | build/signoff/hop-model-ss | 1.64 | N = 14, F = 0x6000 (718.75 MHz) to N = 13, F = 61850 (697.19 MHz) | 0 of 329 |
| tt_27C_1v80 | build/signoff/hop-model-tt | 1.22 | N = 16, F = 0x7000 (821.88 MHz) to N = 15, F = 61891 (797.22 MHz) | 0 of 329 |
| ff_m40C_1v89 | build/signoff/hop-model-ff | 0.90 | N = 19, F = 0xFFFF (1000.0 MHz) to N = 19, F = 26213 (970.0 MHz) | 0 of 329 |

Each figure is from the model with the corner's band table, pump unit and
filter measured on the schematic by the model bench (`signoff sim
signoff/grainclk.toml model --corner CORNER --out RUN`). The worst hop and the
count of searches are from `grainclk.model.hop_sweep` on the same run's band
table and loop values, which gives the same hop_settle_us.
