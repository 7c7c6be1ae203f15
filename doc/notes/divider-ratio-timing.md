# Divider: when the ratio is read

The divider is a chain of four TSPC 2/3 cells. Each cell holds three flops (divided clock, swallow, mod pulse), except cell 3, whose mod output is its divided clock. The output flop on clk is set by the mod pulse of cell 0 and cleared by that of cell 2. The ratio register (five TSPC flops) is clocked by out.

## Reads within a period

Counting clk edges from the one on which cell 2's mod pulse rises (edge 0), the cells read their ratio bits at these edges:

| Cell | Bit | Edge |
|---|---|---|
| 3 | p3 | 0 (only with p4 = 1) |
| 2 | p2 | 4 |
| 1 | p1 | 6 |
| 0 | p0 | 7 |

Each read sets the length of the period that started at edge 0. out rises on edge 7 and falls on edge R + 1, so it is high for R − 6 cycles and low for 6.

The logic changes the ratio 2 to 6 ns after out rises, and the cells read up to 6 cycles after out rises, so the live inputs cannot be read directly. The register takes them at the rising edge of out. Its new value appears two flop delays after edge 7, after cell 0 has read p0 on that edge and before cell 3 reads p3 at the next edge 0, which is at least 9 cycles later because every period is 16 or more cycles while cell 3 is in use. The value taken at edge k therefore sets the period from edge k+1 to edge k+2, which is the one-period latency that the fractional logic expects.

## Speed

We checked static and changing ratios on a scratch deck driven by a pulse source through two kit inverters (schematic, not kept in the repository):

| Corner | Clock | Result |
|---|---|---|
| tt_27C_1v80 | 1.8 GHz | every period right |
| ss_125C_1v71 | 1.6 GHz | every period right |
| ss_125C_1v71 | 2.0 GHz | 2 of 7 periods wrong |
| ff_m40C_1v89 | 2.2 GHz | every period right |

The ring's fastest band reaches 1.73 GHz at tt_27C_1v80 (oscillator bench, schematic), so 1.25 times that is 2.16 GHz, which the divider was not run at. The slowest path is from clk through three cells to cell 2's mod pulse, which the output flop samples. A late sample only moves the falling edge of out by one cycle, and it never moves the rising edge.

## Dynamic nodes

The register flops hold their values dynamically while out is high, for up to 25 cycles (50 ns at 0.5 GHz and ratio 31). Cell 3 keeps its clock while bypassed, so its held state is refreshed on every edge. Leakage over such holds at fast and hot crossings has not been simulated.
