# pfd reset delay

The detector holds two dynamic (TSPC-style) flip-flops with D tied high. Each is reset through the NOR of the two inverted flip-flop outputs (qb_up, qb_dn), followed by one delay inverter and the inverter that drives the four reset gates. The reset pulls the precharge node x low and cuts its precharge stack at the same time, so a reset that arrives while the clock is low never fights the precharge.

## Measuring t_rst

t_rst is taken from the later input edge at the pins to the falling edge of the later output, both at vdd/2, with nothing subtracted. With fb lagging ref_in by a fixed amount (we use 1 ns), the later input is fb and the later output is dn:

```
meas tran t_fb when v(fb)={vdd/2} rise=1 td=T0
meas tran t_dn when v(dn)={vdd/2} fall=1 td=T0
let t_rst_ns = (t_dn - t_fb)*1e9
```

T0 is any time after the first reference cycle and ahead of the fb edge being measured. Note that the detector starts from a DC point in the middle of its own reset loop (qb near 0.77 V). It settles within the first few ns and gives one joint up and dn pulse on the way. A measure counted from time zero therefore picks up an extra edge, which is why td is used. In the other order (ref_in later, up falling) the figure is 10 to 20 ps longer, because the NOR pulls up faster when qb_dn, on its inner transistor, arrives last.

## Results

Figures are from the schematic, in a scratch testbench run with plain ngspice on the corner's models. ref_in and fb are both driven through 1 kΩ and a kit inverter (sharp edges), every output carries 10 fF and refbuf carries 30 fF. The pulse width is that of the later output.

| Corner | t_rst, fb later (ns) | t_rst, ref_in later (ns) | Output pulse (ps) | ref_in to up (ps) | fb to dn (ps) | ref_in to refbuf (ps) |
|---|---|---|---|---|---|---|
| tt_27C_1v80 | 0.395 | 0.409 | 205 | 190 | 188 | 68 |
| ss_125C_1v71 | 0.519 | 0.533 | 266 | 249 | 252 | 85 |
| ff_m40C_1v89 | 0.298 | 0.314 | 161 | 141 | 137 | 50 |
| ss, −40 °C, 1.71 V | 0.531 | 0.541 | 280 | 244 | 250 | 92 |
| ff, 125 °C, 1.71 V | 0.376 | 0.396 | 193 | 187 | 181 | 67 |

The reset_delay row (t_rst at most 10 ns) holds with a wide margin at every corner. The design target of 0.3 ns (f_ref · 2 t_rst = 0.03) is met only at ff. At tt the figure is 0.40 ns (0.040), and at ss it is 0.53 ns (0.053). About half of t_rst is the latency from the pins to the outputs (two buffer stages, the flip-flop and the output stage). The other half is the output pulse that the pump sees.

## First cut

The first cut reset through a NAND of the buffered flip-flop outputs and two delay inverters of L = 0.5 µm. In the scratch testbench at tt_27C_1v80 it gave t_rst = 0.79 ns with ref_in later. The long inverters alone took 290 ps, on top of a path that already holds about ten gate delays from pin to output. We moved the gate to a NOR on qb, which takes one inverter out of the loop, and made the delay stage minimum length. That brought t_rst to 0.41 ns.

We kept the delay stage, even though dropping it (and driving rst from the NOR) would save about 80 ps. Without it the output pulse would shrink to roughly 0.1 ns at ff, which leaves little time for the pump's source-switched currents to settle, and a dead zone would be back at that corner.
