# Charge pump: misses in the mismatch samples

The nominal corners met the static phase error row with room to spare, and the mismatch samples then showed four problems in turn. Figures are from the detector testbench on the schematic, sample 1 unless stated, with the static error worst over vctrl 0.5, 0.85 and 1.2 V and codes 10 and 19.

## Dump follower out of range at vctrl 0.5 V

tt_27C_1v80 gave static_error_ps = 39 and mismatch_max_pct = 12, and ff_m40C_1v89 gave mismatch_max_pct = 11. The dump node sat at 0.29 V (tt) and 0.38 V (ff) with vctrl at 0.5 V, and the tail of the follower was at 0.02 V. The NMOS input pair of the follower needs about 0.45 V of Vgs when cold, so at vctrl 0.5 V its tail was in deep triode and the follower could not source the up-down mismatch current. The down dump cascode then left saturation and xn moved between dump and vctrl.

The follower now has a PMOS input pair (low-Vt, weak inversion) with its tail copied from xm5. At vctrl 1.2 V the tail keeps 0.18 V at ss_125C_1v71 and 0.2 V at ff_m40C_1v89, and dump stays within 90 mV of vctrl at every setting.

## Random mismatch between output and replica

With the follower fixed, tt_27C_1v80 sample 1 still showed 85.7 uA up against 90.8 uA down at code 19. The replica makes its own halves equal, and what is left is the random mismatch between the output and the replica. The up source was W/L = 48/1 against 24/1 (low-Vt PMOS, 10.9 mV um), and a DAC unit was 2/0.5. Both were made four times larger at the same W/L (up source 96/2, unit 4/1).

## Replica loop too slow for the larger gate

After that change, vbp carried 2.4 pF of gate and 1 pF of decoupling against a 0.2 pF Miller cap, and the second pole fell below the crossover. At ss_125C_1v71, vrep was 145 mV from vctrl 40 ns after a step and still moving in the measured cycles, and static_error_ps rose to 132. The decoupling on vbp was removed, the Miller cap raised to 1 pF and the amplifier tail to 10 uA, and the testbench now gives each setting six cycles to settle. vrep is then within 5 mV of vctrl before the first measured cycle.

## Up cascode in triode at vctrl 1.2 V

The worst setting was then code 10 at 1.2 V: 46 ps at tt_27C_1v80 nominal and 127 ps at ss_125C_1v71 sample 1, against 5 to 18 ps elsewhere. The P cascode bias gave the up source 0.43 V and left the cascode 0.03 V at ss, code 10 and vctrl 1.2 V. The copies of source and cascode (xm5 at L = 2, xm4 at L = 0.35) differ in Vt by about 0.17 V, which adds to the drop across rbp. rbp was cut from 50 to 10 kOhm. The operating point then gives:

| Corner | Code | Up source Vds (V) | Up cascode Vsd at 1.2 V (V) |
|---|---|---|---|
| tt_27C_1v80 | 19 | 0.24 | 0.31 |
| tt_27C_1v80 | 10 | 0.31 | 0.26 |
| ss_125C_1v71 | 19 | 0.24 | 0.21 |
| ss_125C_1v71 | 10 | 0.32 | 0.16 |
| ff_m40C_1v89 | 19 | 0.26 | 0.39 |
| ff_m40C_1v89 | 10 | 0.32 | 0.35 |

The same runs then gave 19 ps (tt nominal) and 39 ps (ss sample 1).
