# dtc: fine stage bias and spread

The fine stage is an inverter starved from vdda by a PMOS mirror. Its output idles low and rises on the divided edge, and it carries 15 switched 2.6 fF MIM units. Because the node idles low, the plate of an open unit is never pushed below ground. A MIM unit cannot be made smaller, so a step of about 8 ps needs about 350 uA of ramp current.

## vbp ripple

First cut, tt_27C_1v80 (schematic): vbp moved between 0.38 and 0.47 V on every edge, through the gate-drain capacitance of the 23 um starving device, so the fine current of one period depended on the one before. A 1 pF MIM from vbp to vdda holds the ripple to about 9 mV in the same run.

## Current limited by the switch

In short runs at ss_125C_1v71 (schematic) the fine range was 206 ps against a 120 ps coarse step (ratio 1.72), while ff_m40C_1v89 gave 75 ps against 68 ps (ratio 1.09). At 350 uA the 3 um series PMOS was close to its own saturation current at ss. With 8 um the slow corner dropped to 154 ps, but every corner dropped with it: the range still spreads 2.7 times from ff to ss, while the coarse step spreads 1.75 times. Passive corners account for 1.8 times (res_high_po 1.46, MIM 1.25).

That spread leaves no setting that gives both a 12 ps step at ss and a span of 1.3 coarse steps at ff. We kept the 3 um switch and a 34 um starving device. The delay testbench (schematic) then gives:

| Corner | fine_step_ps | fine_span_ratio |
|---|---|---|
| tt_27C_1v80 | 9.18 | 1.34 |
| ss_125C_1v71 | 14.96 | 1.53 |
| ff_m40C_1v89 | 5.49 | 1.015 |

Both rows hold at every corner, but with almost no margin at the two extremes.

The next step is to find the rest of the spread in the fine stage, and to move the fine loads to an NMOS-starved node on the tap bias, so that the fine and coarse steps share their current source.
