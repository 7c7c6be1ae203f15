# pfd path matching

The reference and feedback paths are built alike: a 5/5 µm input inverter, a 4/8 µm driver, the flip-flop and the output stage. The reference driver output is refbuf itself, which also clocks the sampler and the logic. The feedback driver carries a 30 fF MIM dummy in place of that load. Each flip-flop output gives up (dn) through a pass gate and one inverter, and upb (dnb) through two inverters. The pass gate stands in for the first inverter, so both outputs switch together.

Figures below are from the schematic, in a scratch testbench run with plain ngspice, with 10 fF on every output and 30 fF on refbuf. The offset is the input skew (fb minus ref_in at the pins) at which the up and dn pulses are equally wide.

## Results

| Corner | Offset, sharp inputs (ps) | Offset, 200 ps reference edge (ps) | Worst up/upb or dn/dnb skew (ps) |
|---|---|---|---|
| tt_27C_1v80 | −1.8 to 0.0 | −11.2 to −9.3 | 2.7 |
| ss_125C_1v71 | +2.8 to +6.1 | −10.0 to −6.6 | 4.9 |
| ff_m40C_1v89 | −4.7 to −3.6 | −5.9 to −4.7 | 1.9 |
| ss, −40 °C, 1.71 V | +5.1 to +6.5 | not run | 4.7 |
| ff, 125 °C, 1.71 V | −6.8 to −3.2 | not run | 1.3 |

The range covers phase errors from −5 ns to +5 ns. Across zero the width difference follows the input skew with a gain of 1.02 at tt_27C_1v80 (−11.0, −0.6 and 9.6 ps out for −10.1, 0 and 10.1 ps in), so there is no dead zone. At ss and ff the offset follows the MIM dummy, which moves with the cap corner while the testbench load on refbuf stays at 30 fF. In the chip the load on refbuf is gate and wire capacitance, and a difference of 1 fF between it and the dummy shifts the offset by about 0.9 ps.

Frequency detection was run with ref_in at 50 MHz and fb at 45 MHz and at 55 MHz over 0.8 µs. The mean of (up − dn)/vdd was +0.535 and −0.494 at tt_27C_1v80, +0.535 and −0.424 at ss_125C_1v71, and +0.535 and −0.494 at ff_m40C_1v89, so the sign is right at every corner.

Each input presents 13 fF at tt_27C_1v80 (charge drawn on a 50 ps edge).

## Slow reference edges

ref_in comes from outside with edges of up to a few hundred ps, while fb has sharp CMOS edges. With a 1.5/3 µm input inverter and a 3/6 µm driver, a 200 ps (10 to 90%) reference edge through 1 kΩ gave an offset of −30 ps at tt_27C_1v80. The slow edge keeps the first inverter in its linear region for longer, so refbuf rose 30 ps later than with a sharp edge. We widened the input inverter to 5/5 µm and the driver to 4/8 µm. The wider inverter drives its load harder, so its output follows the input ramp more closely, and the equal widths move its threshold down, which helps the rising edge that the detector uses. The offset dropped to −11 ps.

| Reference edge, 10 to 90% (ps) | ref_in to refbuf, first cut (ps) | ref_in to refbuf, now (ps) |
|---|---|---|
| sharp (kit inverter) | 87 | 68 |
| 80 | 93 | 66 |
| 200 | 117 | 77 |
| 320 | 132 | 83 |
| 480 | 147 | 86 |

## Output skew

In the first cut the pass gate and the output inverter were faster than the two inverters, and upb fell 35 ps after up rose (tt_27C_1v80). We widened the PMOS of the first inverter (2.6 µm) and narrowed the pass gate (0.8/1.6 µm). The skew is now within 3 ps at tt and within 5 ps at every corner that was run.

## Gain near zero

With a 3 µm pull-up in the reset NOR, the offset moved from −0.5 ps (fb leading) to +3.4 ps (ref leading) at tt_27C_1v80. The pull-up gate hangs on qb. When the other flip-flop has already fired, that gate switches into inversion as qb falls, so the flip-flop that fires second sees more load and runs 2.6 ps slower. At 1.5 µm the shift is 1.8 ps, and the extra reset delay is absorbed by t_rst.
