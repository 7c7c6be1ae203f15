# Fractional datapath

grainclk_frac (rtl/grainclk_frac.sv) holds the 16-bit accumulator, the divider ratio and the DTC code mapping, all clocked by the rising edge of fb_clk, the DTC output. The sampler's decision is no longer captured here: grainclk_lms takes it with the residue and fine count of the code in the DTC (edge_residue, edge_fine) on the falling reference edge. The tap comes from K and its reciprocal, which grainclk_reciprocal hands over together. Reset is asynchronous and active low, except the accumulator's, which takes F on the fb edges while reset is held.

## Ports

| Port | Direction | Width | Format | Description |
|---|---|---|---|---|
| fb_clk | input | 1 | | DTC output edge, rising edge active |
| rst_n | input | 1 | | asynchronous reset, active low |
| frac_en | input | 1 | | 0 selects integer mode |
| n_int | input | 5 | integer | N, 10 to 19 |
| f_frac | input | 16 | 0.16 | F, so α = F / 65536 |
| gain | input | 17 | 11.6 | DTC gain G/(N + α) in fine steps per output period, up to 2047.98 |
| k_ratio | input | 12 | 6.6 | K in use, fine steps per coarse tap, up to 63.98 |
| k_reciprocal | input | 8 | | floor((2^18 − 1)/K), handed over with K |
| ratio | output | 5 | integer | N or N + 1, to the divider |
| coarse | output | 5 | integer | coarse tap, 0 to 31 |
| fine | output | 6 | integer | fine count, 0 to 63 |
| edge_residue | output | 16 | 0.16 | residue of the code now in the DTC |
| edge_fine | output | 6 | integer | fine count of the same code |

The code path now has three stages after the accumulator (product, tap estimate, split with a one-step correction), and the accumulator runs four edges ahead with N and the carry delayed alike. For constant inputs and frac_en high from reset the ratio, coarse and fine on every fb edge are the same as those of the two-stage datapath that the section below describes (467 words, gains and K values, 221,400 edges, and every code at 259 values of K). A new word takes effect one edge later than it did there. The table below gives the two-stage timing, which the outputs keep.

## Timing

The divider takes the ratio just after its own output edge and uses it for the next period, and fb_clk follows that edge by 0.5 to 5 ns. The DTC loads its code at the falling edge out of its last tap, a few ns after fb_clk. So at fb edge j the logic must already present the ratio for period j+2 and the code for edge j+1. We run the accumulator three edges ahead and pipeline the code through a product register, which leaves one fb period for the multiply and one for the split.

| Register | Holds after fb edge j |
|---|---|
| accumulator | acc(j+3) |
| carry_ahead (ratio = n_int + carry_ahead) | carry of period j+2 |
| product, product_residue | acc(j+2) · gain, acc(j+2) |
| coarse, fine, code_residue | code of edge j+1, acc(j+1) |
| edge_residue, edge_fine | acc(j) and the fine count that edge j carried |

Here acc(k) = k·F mod 2^16, and period k (ending at divided edge k) holds N + carry(k) output cycles. Divided edge k is then early by r(k)·T_out with r(k) = acc(k) / 2^16, and the DTC delays it by exactly that.

- coarse and fine come straight from flops, so they settle within a clock-to-output delay.
- ratio is n_int plus a flop through a 5-bit incrementer. It can glitch for a few hundred ps after fb_clk, which is harmless because the divider samples it at least ten output cycles later.
- The sampler settles 0.15 to 0.5 ns after the reference edge, and the fb flops clock within a few ns of it in lock. Both are captured on the falling reference edge, 10 ns clear of either, so the sign and residue_captured belong to the same edge (design review of the architecture plan, R2).
- edge_residue and edge_fine cross into the reference domain without a synchroniser. They are valid only in lock, which is the only time LMS uses them.

## Code mapping

The code for an edge with residue r is c = r · gain, kept to 1/4096 fine step (11.12). It is split as follows:

- tap = floor(c / K), by a five-step restoring division. A product of 32 taps or more gives tap 31, and so does K = 0.
- fine = c − K · tap rounded to the nearest whole step, with a half step rounded up.
- The fine count clamps at 63. With K below 63.5 and the tap in range it never reaches the clamp.

No state is carried from one edge to the next. Where no clamp acts, the code K · tap + fine lies within half a fine step of c (above it by exactly half a step on a tie), so the code error moves by less than one fine step from one edge to the next.

We round instead of using error feedback because of the loop's per-period frequency row. It needs the deterministic detector error to move by less than about 3 ps from one reference edge to the next (grainclk architecture, Benches and rows). First-order error feedback keeps the running sum of the code error within one step, but the error of a single edge can then move by up to two fine steps between edges. That was one of the causes of the 5 to 20 ps steps found in the first transistor loop (design review of the first transistor loop, T6). With the DTC's fine step of about 1.8 ps at ff and 3 ps at tt, one step is within the row. At ss the step is about 5 ps, so quantisation alone can exceed the 3 ps there.

The price is that the quantisation error is no longer shaped. It repeats with the accumulator and shows up as fractional spurs. The model's spur sweep on its nominal band table, with a 3 ps fine step and K = 33, gives −51.4 dBc worst (N = 19, F = 0x7000, 3.125 MHz) with rounding, against −60.4 dBc with error feedback at the same step.

K and the half-step threshold are both multiples of 1/64 fine step, so the product bits below 1/64 step can never change the code. Yosys removes those six product flops, and no bench can detect them.

## Integer mode and band search

With frac_en low, the accumulator holds its value, the ratio is n_int, and coarse and fine are 0. The pipeline is cleared, so the residue in flight is dropped. When frac_en returns, the first edge gets code 0 and the second gets the held accumulator, which is two F steps past the last residue applied before the pause.

Band search runs with the accumulator going and the DTC code at 0. That is frac_en high with gain 0, and no extra port is needed.

## Reset

rst_n clears every flop asynchronously, and the ratio then reads n_int. The parent must release reset synchronously to each clock (fb_clk and ref_clk) because the module does not synchronise it.

## Bench

tb/frac_tb.sv drives ref_clk at 50 MHz and places each fb edge within ±3 ns of its reference edge. The sampler's answer changes 0.1 to 1 ns after the reference edge. Both offsets come from a seeded $random. Every case starts from reset.

The gains and K values follow the DTC at each corner. The word cases take G = 6667, 11111, 4000 and 8000 fine steps per reference period (a 3 ps step at tt, 1.8 ps at ff, 5 ps at ss, and one between ff and tt) with K = 33.25, 39.5, 30.75 and 36.0 in turn, and gain = G/(N + α).

| Case | Word | gain (steps) | K (steps) | Edges |
|---|---|---|---|---|
| word cases (21) | N = 10, 15 and 19 with F = 0, 1, 0x4000, 0x8000, 0xF000, 0xFFFF and 655 | G/(N + α) | as above | 2048 |
| tap clamp | N = 10, F = 0xF000 | 2047.98 | 40.0 | 1024 |
| fine clamp | N = 14, F = 0x828F | 1100 | 63.98 | 1024 |
| zero tap ratio | N = 12, F = 0x4000 | 200 | 0 | 256 |
| half-step ties | N = 19, F = 0x4000 | 334 | 33.0 | 256 |
| integer mode from reset | N = 15, F = 655 | 444 | 33.0 | 256 |
| integer mode pause (37 edges from edge 300) | N = 19, F = 655 | 350 | 33.25 | 1024 |
| reset in mid period | N = 17, F = 0xF000 | 223 | 30.0 | 1024 |

In the half-step case two of every four residues put c − K · tap exactly half-way between two steps (17.5 and 19.5 steps).

The reference is computed with real arithmetic. After reset, fb edge k carries r(k) = frac((k − 2)α), and the period ending at edge k holds N + floor((k − 2)α) − floor((k − 3)α). Each case checks:

| Check | Rule |
|---|---|
| ratio against model | ratio after fb edge j equals N + carry(j+2) |
| residue against model | residue_captured at reference period m equals r(m) |
| ratio sum | every running sum of ratios from the second edge is within 1 of k(N + α) |
| fb phase | ratio(j−2) − N + (r(j) − r(j−1)) equals α exactly, from the third edge of each run |
| code against residue | coarse and fine after edge j equal the bench's split of r(j+1) · gain with round-to-nearest |
| clamps | the clamp cases reach a clamp and the others never do |
| code error within half a step | on every edge where no clamp acts, K · coarse + fine − c lies in (−½, ½] fine step |
| code error step | between consecutive unclamped edges the code error moves by at most one fine step |
| integer mode | ratio N and code 0 on every integer-mode edge |
| accumulator held | after a pause the second edge carries the residue two F steps past the last one applied |
| sign pairing | sign_captured equals the sign driven for the same reference edge |
| fine count pairing | fine_captured at reference period m equals the fine count edge m carried |
| unknowns and reset values | no X or Z on any output during and after reset, and reset values on every output |

Each case line of the log gives the largest code error and the largest edge-to-edge step it saw.

The build and run commands, from the repository root:

```
mkdir -p build/rtl
iverilog -g2012 -Wall -o build/rtl/frac_tb.vvp rtl/grainclk_frac.sv tb/frac_tb.sv
vvp -n build/rtl/frac_tb.vvp
```

The last line is `395 passed, 0 failed` and the run takes about 5 s. On a failure vvp exits with status 1, and Icarus then prints its own two-line FATAL trailer after the result line. In that run the largest code error was 0.5 step (on ties) and the largest edge-to-edge step 0.994 step.

The bench was also run against modified copies of the RTL, kept outside the repository:

| Modified copy | Failed checks |
|---|---|
| ratio taken one edge early (carry of the adder in place of carry_ahead) | 42 |
| fine count not clamped | 3 |
| capture on the rising reference edge | 143 |
| fine part rounded down | 42 |
| fine part rounded half down | 14 |
| first-order error feedback kept | 65 |
| accumulator running in integer mode | 1 |
| tap 30 in place of 31 on overflow | 2 |
| gain bit 16 ignored | 8 |
| product cut to 1/32 step | 2 |
| missing reset on coarse | 20 |
| product's last bit dropped | 0 |
| product cut to 1/64 step | 0 |

The last two cannot change any output, for the reason given under code mapping.

A later copy that captured the fine count one edge early (fine in place of edge_fine) failed the fine count pairing check in 24 of the 28 cases and no other check. The error-feedback copy moved its code error by up to 1.99 fine steps between edges.

## Notes on the tools

- Icarus 13 returns a wrong $isunknown for a concatenation. The bench gathers the outputs on one net and tests the XOR reduction against X.
- Icarus prints "constant selects in always_* processes are not fully supported" for part-selects of a variable assigned in always_comb. The rounding slices are continuous assigns for that reason.
- Yosys 0.69 (read_slang, generic synth) takes the file with no warnings from the front end. ABC prints "The network is combinational", which is informational. The run gives 122 flops and 2,165 generic gates, most of them in the 16 × 17 multiplier and the division. This is not a sky130 mapping, and the area must still be checked against the logic's share in the flow.
