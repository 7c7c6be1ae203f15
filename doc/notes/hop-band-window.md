# Hop: band steps wider than twice the hop window at ss

A hop keeps its band when the new target lies within HOP_WINDOW (11 %, the 15 %
guaranteed half-span less 4 %) of the band frequency stored at the search vctrl
(0.85 V), and reruns band search otherwise. The model's hop settling now takes
this decision for every 3 % hop up and down from the word grid and for hops onto
and off both ends of the range.

## What failed

The model bench at ss_125C_1v71 (`signoff sim signoff/grainclk.toml model
--corner ss_125C_1v71 --out build/signoff/model-ss`, model on the schematic's
band table) gave hop_settle_us = 12.12 us against the 3 us row. Six of the 3 %
hops reran band search. The worst is N = 17, F = 0x8000 (875 MHz) to N = 18,
F = 1638 (901.2 MHz). Search put 875 MHz in band 13, stored at 810.2 MHz, and
901.2 MHz lies 11.2 % above that, just outside the window. The hop then costs a
10.24 us search and 1.9 us of acquisition.

At tt_27C_1v80 and ff_m40C_1v89 no 3 % hop reruns band search (hop_settle_us
1.22 us at tt).

## Cause

At ss the bands' frequencies at 0.85 V step by 19.4 % from band 13 (810.2 MHz)
to band 14 (967.7 MHz), read from the same run's band table. A word half-way
between them lies about 9 % from either stored frequency, so a 3 % hop away from
the stored one lands outside an 11 % window. A window of w holds every 3 % hop
only while adjacent bands lie less than 2 (w - 3 %), 16 %, apart. Band 13 itself
reaches 693 to 936 MHz over the control window at ss, so 901.2 MHz is inside
its span, about 1.05 V.

## Fix

Not made yet. Either the window is set per side from the band's own span as
band search measures it, or the top bands are spaced closer than 16 % at ss.
The row hop_settle stays in the pending list until one of them is built and the
model bench at ss shows it.
