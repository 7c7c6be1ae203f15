# Charge pump: DAC current 10% low

A DC sweep of the pump alone at tt_27C_1v80, code 19, with an ideal 5 uA into ib_cp, gave 85.8 uA up and 86.2 uA down against 95 uA wanted. Up and down still matched within 0.5% over vctrl 0.4 to 1.25 V, so the replica was doing its job and the error was in the down DAC.

Each DAC unit has its cp switch in its source. The switch drops 5.5 mV at 7.5 uA (the unit and its replica half), and at this current density that lowers the unit current by about 10%. The reference unit had no switch under it.

A closed copy of the DAC switch (xm6, W = 0.67 um, so it carries 5 uA at the same drop) was placed under the reference unit. The same sweep then gave 95.8 uA up and 96.3 uA down at code 19.
