# Charge pump: static phase error on the way to the first cut

The static phase error is the input offset (fb against ref_in at 50% of vdd) at which the net charge into vctrl per reference cycle is zero. Figures below come from the detector testbench on the schematic, at vctrl 0.85 V unless stated.

## Dump gates taken from the detector's complements

We first drove the dump switches from up and dnb, as the detector supplies them. With a stand-in detector that builds upb and dnb by one inverter from the flip-flop outputs, the first detector run at tt_27C_1v80 gave static_error_ps = 137 (code 10), with up and dn pulse widths that were plainly correct.

A pump-only run with ideal, aligned complements gave 5 ps, and skewing the complements by 25 ps moved it to 30 ps. The cause is break-before-make at turn-on. When dnb falls before dn rises, xn is pulled down while both switches are open, and the main switch then restores it from vctrl, so the down side gains the full current for the length of the gap.

- The dump gates are now generated inside the pump by one inverter from upb and from dn (upl, dnl). The main switch always closes before the dump opens, and any gap at turn-off is absorbed by the dump.
- up and dnb now drive only the dummies on sp and sn.

## Bias gates kicked by the cascode sources

In the same runs, vbp moved by 8 mV and the replica output by 18 mV after every pulse. sp and sn swing by about 0.35 V each time a switch opens, and the large cascodes couple that into vbpc and ib_cp through Cgs. The replica then drifts, and the servo pulls the up current for several nanoseconds. A 1 pF MIM cap was placed on each of vbn, ib_cp, vbpc and vbp, to its own rail.

## Dummy size on sn

With the project's detector, tt_27C_1v80 gave static_error_ps = 39 (code 10, 10 ps at code 19). The N dummy was half the main switch (W = 2), which left about 2 fC of net down charge per cycle. Runs of the detector testbench cut to code 10 and code 19 at 0.85 V, at tt_27C_1v80 with reltol 1e-4, gave:

| N dummy W (um) | code 10 (ps) | code 19 (ps) |
|---|---|---|
| 2 | 23 | 8 |
| 3 | 13 | 3 |
| 4 | 3 | 0 |

At W = 4 the same cut gave -5 and -14 ps at ss_125C_1v71, and 15 and 12 ps at ff_m40C_1v89, so W = 4 was kept. The P dummy stays at half of its main switch. Moving it between 2 and 6 um changed the result by less than 4 ps.
