# Logic: size against its budget

The control logic was rebuilt at commit 53cc27b: LMS, replica, trim and the K reciprocal on the falling
reference edge behind the kit's clock gate and clocked only in bursts and band search, the gain formed
bit-serially in the word path and sent with N and F, the hop window edges registered bit-serially with a
valid bit, and no divide at the edge rate. It passes every case of the logic bench, the datapath bench
and the LMS bench. It does not yet fit the size that the architecture gives it.

## Figures

From flow/synth.sh (the flow's own mapping at ss_100C_1v60, flattened), on the RTL of 53cc27b with the
top of the commit that records this note:

| Item | Rebuilt logic | Budget | Logic before the rebuild (9e1aba3) |
|---|---|---|---|
| Cells | 6,262 | 6,000 | 18,319 |
| Cell area | 51,008 um2 | 30,000 um2 | 145,645 um2 |
| Flip-flops | 599 | 500 | 1,206 |
| Flip-flops clocked in lock outside a burst | 182 (logic bench, W1) | 300 | 1,206 |
| Worst setup slack before placement, ss_100C_1v60 | −1.55 ns (fb domain, code product) | 0 | −30.09 ns |
| Worst setup slack before placement, ff_n40C_1v95 | +5.60 ns | 0 | −7.86 ns |

The same mapping with the hierarchy kept (flow/module_stat.tcl) splits it as below. Its sum is 61,383
um2, because flattening lets the mapper share and resize across the module edges.

| Block | Cells | Area (um2) | Flip-flops | Clocked in lock outside a burst |
|---|---|---|---|---|
| fractional datapath (grainclk_frac) | 2,851 | 27,052 | 106 | 106 |
| LMS, replica, trim, capture | 1,693 | 14,153 | 150 | 0 |
| K reciprocal | 206 | 2,496 | 52 | 0 |
| sequencer and lock detection | 1,068 | 8,267 | 87 | 36 |
| registers | 285 | 3,753 | 83 | 4 |
| word path and its handshake | 456 | 4,468 | 87 | 2 |
| counters, synchronisers, top | 73 | 1,194 | 33 | 33 |

## Causes

- The code c = r·gain is an exact 16 × 17 product at the edge rate. The transistor loop's figures in the
  sign-off were made with the datapath's codes, so the rebuilt datapath gives the same ratio and code on
  every fb edge from reset as the one before (shown over 221,400 edges at 467 words, gains and K values).
  That product, in four pipeline stages with the tap estimate and the split, is about 19,000 um2 when
  the datapath is mapped alone, and it also sets the slow corner's worst path (the gain register through
  the product stage, 11.06 ns against 9.5 ns, with the DTC-off gate in front of it).
- The LMS keeps one update a reference period with two second-order replicas, two shifted steps with
  clamps and the gear schedule, about 14,000 um2.
- Flip-flops: the 38-bit word is held three times (running word, the word path's source, the fb side),
  and the reciprocal holds K twice.

## Attempts

1. The rebuild itself (53cc27b): from 145,645 to 51,008 um2 and from 1,206 to 599 flip-flops; the LMS
   decorrelation slope was left out (about 10 flip-flops and 250 cells), and the hop windows keep 14
   bits.
2. The DTC-off gate moved from the gain to the code outputs, to take it out of the product's stage: the
   slack at ss went from −1.55 to −1.00 ns, but the eight-residue case at 4.75 ps then ended 1.01 %
   off (limit 1 %) where it had read 0.23 %, because G and K at that word drift along the direction the
   word does not observe and land elsewhere with any change of the start. It was not kept.
3. abc's delay target in flow/synth.tcl from 10 to 8 ns: the same netlist to the cell.

The size stays on the pending list as logic_budget. What is left to try: a code product that is
formed incrementally (the code moves by F·gain a period, less the gain at a carry, with F·gain formed
in the word path), which needs the code re-formed bit-serially whenever the gain changes; one shared
update path for G and K on alternate decisions; and one copy fewer of the word.
