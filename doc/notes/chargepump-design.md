# Charge pump

The pump is a pair of cascoded current sources whose switches sit in the source of the cascodes, between each current source and its cascode. Each source runs all the time and is steered either to vctrl or to a dump node that a follower holds at vctrl, so the node between source and switches (xp, xn) stays where it is. The down source is a binary DAC of 5 uA units switched by cp[4:0], so Icp = code x 5 uA. A half-size replica of the whole up and down path runs all the time into vrep, and an amplifier moves the shared up gate (vbp) until vrep sits on vctrl. Up then equals down at the control voltage, whatever the code or vctrl.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdda, vssa | supply | 1.8 V analog |
| up, upb | input | from the pfd. upb low steers the up source to vctrl. up drives the dummy on the up side |
| dn, dnb | input | from the pfd. dn high steers the down source to vctrl. dnb drives the dummy on the down side |
| cp0 to cp4 | input | pump code, binary, cp0 is the LSB, CMOS levels. 10 to 19 in use |
| preset | input | high ties vctrl to vpre through a transmission gate |
| ib_cp | input | 20 uA sourced by biasgen into the pump's own reference of four DAC units |
| vpre | input | preset level from biasgen, 7/15 of vdda |
| vctrl | output | pump output and control voltage |

## Notes on the circuit

- The dump gates are made inside the pump by inverting upb and dn. The main switch therefore closes before the dump opens, whatever the skew between the pfd's complements.
- Dummies driven by up and dnb cancel the charge that the main switches leave on sp and sn. The down dummy was sized by the static-error runs.
- The up source and the down DAC are large (192 um2 and 4 um2 a unit) because random mismatch between output and replica is what remains after the replica loop.
- With code 0 both sources carry no current, and the pump is off. The preset gate has no effect on the sources, so the logic must hold the code at 0 or keep the pfd quiet while preset is high.
- The shared bias gates carry 1 pF of MIM each (vbn, ib_cp, vbpc). vbp carries none, because its 2.4 pF of gate already sets the replica loop's second pole.

## Figures

The detector testbench holds vctrl through 1 kOhm with 2.5 pF on the pump side, steps vctrl over 0.5, 0.85 and 1.2 V at codes 10 and 19, and integrates the charge per reference cycle at offsets 100 ps apart. t_rst_ns is taken with fb 1 ns late, from the fb edge to the later fall of up and dn (50% of vdd), which is the dn pulse width at the pfd outputs. icp_up_ua and icp_dn_ua are code 19 at 0.85 V, from the charge difference between 1 ns and 50 ps offsets. mismatch_max_pct is the largest difference of up and down over the six settings.

The rows below come from `signoff sim signoff/grainclk.toml detector --corner CORNER`, on the schematic, nominal and ten mismatch samples a corner.

| Figure | tt_27C_1v80 | ss_125C_1v71 | ff_m40C_1v89 |
|---|---|---|---|
| t_rst_ns, nominal | 0.390 | 0.513 | 0.294 |
| static_error_ps, nominal | 19.4 | 25.1 | 13.6 |
| static_error_ps, worst of 10 samples | 45.9 | 63.9 | 34.4 |
| icp_up_ua / icp_dn_ua, nominal | 97.9 / 98.9 | 78.6 / 77.9 | 123.7 / 127.0 |
| mismatch_max_pct, nominal | 1.6 | 4.9 | 3.1 |
| mismatch_max_pct, worst of 10 samples | 8.3 | 12.0 | 7.6 |

Icp follows ib_cp from biasgen, which is V/R and so moves against the loop filter resistor over the corners.

mismatch_max_pct is taken from 1 ns one-sided pulses, in which the 2.5 pF on vctrl moves by up to 30 mV and the replica amplifier follows it. At DC, with 5 uA into ib_cp and the dump held at vctrl, up and down agree within 0.5% over vctrl 0.5 to 1.2 V at every corner and at codes 10 and 19. At ss_125C_1v71 and 1.71 V the up source holds its current to within 0.5% up to vctrl 1.40 V (0.31 V across it) and the down source down to 0.35 V, so both keep it with 0.5 V across them over the whole window.

| DC at 1.71 V, ss_125C_1v71 | vctrl 0.5 V | 0.85 V | 1.2 V |
|---|---|---|---|
| code 19 up / down (uA) | 95.8 / 96.3 | 96.5 / 96.8 | 96.9 / 97.2 |
| code 10 up / down (uA) | 52.2 / 52.3 | 52.4 / 52.4 | 52.5 / 52.5 |

The pump draws 177 uA from vdda at code 19 and 111 uA at code 10 (tt_27C_1v80, DC). The cell holds 55 MOSFET instances (128 devices with the multipliers counted) and five 1 pF MIM caps (about 2,400 um2).
