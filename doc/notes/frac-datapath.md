# Fractional datapath

grainclk_frac (rtl/grainclk_frac.sv) holds the 16-bit accumulator, the divider ratio, the DTC code mapping and the capture of the sampler's decision. Everything except the capture is clocked by the rising edge of fb_clk, the DTC output. The capture runs on the falling edge of ref_clk. Reset is asynchronous and active low in both domains.

## Ports

| Port | Direction | Width | Format | Description |
|---|---|---|---|---|
| fb_clk | input | 1 | | DTC output edge, rising edge active |
| ref_clk | input | 1 | | buffered reference, falling edge captures the sampler |
| rst_n | input | 1 | | asynchronous reset, active low |
| frac_en | input | 1 | | 0 selects integer mode |
| n_int | input | 5 | integer | N, 10 to 19 |
| f_frac | input | 16 | 0.16 | F, so α = F / 65536 |
| gain | input | 16 | 10.6 | DTC gain G/(N + α) in fine steps per output period, up to 1023.98 |
| k_ratio | input | 10 | 4.6 | K, fine steps per coarse tap, up to 15.98 |
| sign_in | input | 1 | | decision of the bang-bang sampler |
| ratio | output | 5 | integer | N or N + 1, to the divider |
| coarse | output | 5 | integer | coarse tap, 0 to 31 |
| fine | output | 15 | thermometer | fine[0] first, the number of ones is the fine count (0 to 15) |
| sign_captured | output | 1 | | sign_in at the last falling reference edge |
| residue_captured | output | 16 | 0.16 | residue of the fb edge that the captured sign judged |

## Timing

The divider takes the ratio just after its own output edge and uses it for the next period, and fb_clk follows that edge by 0.5 to 5 ns. The DTC loads its code at the falling edge out of its last tap, a few ns after fb_clk. So at fb edge j the logic must already present the ratio for period j+2 and the code for edge j+1. We run the accumulator three edges ahead and pipeline the code through a product register, which leaves one fb period for the multiply and one for the split.

| Register | Holds after fb edge j |
|---|---|
| accumulator | acc(j+3) |
| carry_next (ratio = n_int + carry_next) | carry of period j+2 |
| product, product_residue | acc(j+2) · gain, acc(j+2) |
| coarse, fine, code_residue | code of edge j+1, acc(j+1) |
| edge_residue | acc(j), the residue that edge j carried |

Here acc(k) = k·F mod 2^16, and period k (ending at divided edge k) holds N + carry(k) output cycles. Divided edge k is then early by r(k)·T_out with r(k) = acc(k) / 2^16, and the DTC delays it by exactly that.

- coarse and fine come straight from flops, so they settle within a clock-to-output delay.
- ratio is n_int plus a flop through a 5-bit incrementer. It can glitch for a few hundred ps after fb_clk, which is harmless because the divider samples it at least ten output cycles later.
- The sampler settles 0.15 to 0.5 ns after the reference edge, and the fb flops clock within a few ns of it in lock. Both are captured on the falling reference edge, 10 ns clear of either, so the sign and residue_captured belong to the same edge (design review of the architecture plan, R2).
- edge_residue crosses into the reference domain without a synchroniser. The pair is valid only in lock, which is the only time LMS uses it.

## Code mapping

The code for an edge with residue r is c = r · gain, kept to 1/4096 fine step (10.12). It is split as follows:

- tap = floor(c / K), by a five-step restoring division. A product of 32 taps or more gives tap 31, and so does K = 0.
- The rest, c − K · tap, is added to the error left by the previous edge. The fine count is the whole part of that sum and the fraction is kept for the next edge (first-order error feedback).
- The fine count clamps at 15. The fraction is kept even when it clamps, so the error state never exceeds one fine step.

Over any run without clamping, the sum of the codes stays within one fine step of the sum of the exact c, so the mean code error falls as 1/n.

## Integer mode and band search

With frac_en low, the accumulator holds its value, the ratio is n_int, and coarse, fine and the error state are 0. The pipeline is cleared, so the residue in flight is dropped. When frac_en returns, the first edge gets code 0 and the second gets the held accumulator, which is two F steps past the last residue applied before the pause.

Band search runs with the accumulator going and the DTC code at 0. That is frac_en high with gain 0, and no extra port is needed.

## Reset

rst_n clears every flop asynchronously, and the ratio then reads n_int. The parent must release reset synchronously to each clock (fb_clk and ref_clk) because the module does not synchronise it.

## Bench

tb/frac_tb.sv drives ref_clk at 50 MHz and places each fb edge within ±3 ns of its reference edge. The sampler's answer changes 0.1 to 1 ns after the reference edge. Both offsets come from a seeded $random. The bench runs 28 cases: N = 10, 15 and 19 with F = 0, 1, 0x4000, 0x8000, 0xF000, 0xFFFF and 655 (2048 edges each), a tap clamp, a fine clamp, K = 0, integer mode from reset, an integer-mode pause of 37 edges, and a reset asserted in the middle of a period. Every case starts from reset.

Its reference is computed with real arithmetic. After reset, fb edge k carries r(k) = frac((k − 2)α), and the period ending at edge k holds N + floor((k − 2)α) − floor((k − 3)α). Each case checks:

| Check | Rule |
|---|---|
| ratio against model | ratio after fb edge j equals N + carry(j+2) |
| residue against model | residue_captured at reference period m equals r(m) |
| ratio sum | every running sum of ratios from the second edge is within 1 of k(N + α) |
| fb phase | ratio(j−2) − N + (r(j) − r(j−1)) equals α exactly, from the third edge of each run |
| code against residue | coarse and fine after edge j equal the split of r(j+1) · gain with the bench's own error feedback |
| thermometer form | fine is ones from bit 0 with no gap |
| clamps | the clamp cases reach a clamp and the others never do |
| error feedback bound | the running sum of code − c stays in (−1, 0] fine steps |
| mean code | the mean code is within 1/16 fine step of the mean exact r · gain |
| integer mode | ratio N and code 0 on every integer-mode edge |
| accumulator held | after a pause the second edge carries the residue two F steps past the last one applied |
| sign pairing | sign_captured equals the sign driven for the same reference edge |
| unknowns and reset values | no X or Z on any output during and after reset, and reset values on every output |

The build and run commands, from the repository root:

```
mkdir -p build/rtl
iverilog -g2012 -Wall -o build/rtl/frac_tb.vvp rtl/grainclk_frac.sv tb/frac_tb.sv
vvp -n build/rtl/frac_tb.vvp
```

The last line is `374 passed, 0 failed` and the run takes about 5 s. On a failure vvp exits with status 1, and Icarus then prints its own two-line FATAL trailer after the result line.

The bench was also run against modified copies of the RTL, kept outside the repository, and caught each of them: the ratio taken one edge early (40 failures), no error feedback (62), the capture on the rising reference edge (129), no fine clamp (3), the accumulator running in integer mode (1), tap 30 in place of 31 on overflow (2), the product's last bit dropped (21), a reversed thermometer (22) and a missing reset on coarse (20).

## Notes on the tools

- Icarus 13 returns a wrong $isunknown for a concatenation. The bench gathers the outputs on one net and tests the XOR reduction against X.
- Icarus prints "constant selects in always_* processes are not fully supported" for part-selects of a variable assigned in always_comb. The error-feedback slices are continuous assigns for that reason.
- Yosys (read_slang, generic synth) takes the file with no warnings and gives 137 flops and about 2,300 generic gates, most of them in the 16 × 16 multiplier and the division. This is not a sky130 mapping, and the area must still be checked against the logic's share in the flow.
