# Divider: rejoining the bypassed fourth cell

## What goes wrong

Ratios 8 to 15 bypass the fourth 2/3 cell (p4 = 0). In the usual extension, cell 2 takes a forced mod input while cell 3 keeps dividing its own clock. When p4 returns, cell 3 rejoins the chain in whatever state it has drifted to, so the first period after rejoining can end after about half of its 16 or more cycles. In the loop this recurs at every 15/16 boundary, which every fractional word between 750 and 800 MHz crosses, and each time the detector sees an error of about 10 ns.

## What the cell does instead

Cell 3's mod output is its own divided clock (fo3), as for any last cell of the chain. While p4 is 0, the cell keeps counting until fo3 goes high and then holds it high on every clock edge that follows. A held fo3 is a mod input of 1 for cell 2, so no separate forcing gate is needed. The held state (fo3 high, no swallow pending) is exactly the state the cell is in just before the edge on which cell 2 fires in normal operation. When p4 returns, the next edge of fo2 is the one on which cell 2 fires, and cell 3 leaves the held state there as it would have in normal running, so the first long period is already right.

Entering the bypass is just as clean. p4 is taken by the ratio register at the rising edge of out, which comes seven clock cycles after cell 3 has read p3 for the current period. The cell finishes that period, including a pending swallow, before it reaches the held state, because the hold only acts once fo3 is high.

The next-state functions of cell 3 are:

| Flop | Next state |
|---|---|
| fo3 | NOR(fo3 AND p4, sw3) |
| sw3 | fo3 AND p3 AND p4 |

The clock keeps running while the cell is bypassed, so the held state is refreshed on every edge and never depends on a dynamic node holding its charge.

## How it is checked

A cycle model of the flop equations was run first over every ratio pair, with the ratio changing 2 to 7 clock cycles after each rising edge of out, and from 300 random starting states. It found no wrong period.

The divide bench checks the transistor schematic at every corner. Its ratio list holds the 15/16 sequence 15, 15, 16, 16, 15, 16, 15, which crosses the boundary in both directions, alone and after a repeat, and the 8/31 sequence 8, 8, 31, 31, 8, which enters and leaves the bypass with the largest change of cell 3's count. Both run once in band 15 at 1.2 V and once at about 1.0 GHz. Any period that differs from the ratio on the pins at the rising edge before it is a miscount.

On a 14-entry list (16, 16, 8, 31, 8, 8, 15, 16, 16, 15, 15, 16, 20, 19) at tt_27C_1v80, schematic, all 28 periods were right: 14 in band 15 at 1.2 V (1725 MHz) and 14 at 1011 MHz. That list crosses 15/16 in both directions and enters and leaves the bypass at 8/31. The 44-entry list in the deck has not yet finished a run.
