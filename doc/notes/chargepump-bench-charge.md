# Detector testbench: measuring the charge per cycle

The detector testbench finds the static phase error from the charge that the pump puts into vctrl in one reference cycle, at two offsets 100 ps apart, and interpolates to zero charge. The charge at the lock point is a few femtocoulombs, so the measurement has to be good to about 0.2 fC (2 ps at 95 uA). Three problems showed up while the bench was brought up.

## Ideal hold of vctrl

At first vctrl was held directly by an ideal source, and the charge was the integral of that source's current. At tt_27C_1v80, code 19, the current rang by about 55 uA from one time step to the next for several nanoseconds after each pulse, and single-step spikes of 15 uA appeared at unrelated breakpoints. This is the trapezoidal rule on capacitors tied straight to an ideal source. The integral then depended on where the window edges fell, and Q against offset was not monotonic (-11.9 fC at -6 ps, -9.0 fC at 44 ps, -0.1 fC at 94 ps).

vctrl now carries 2.5 pF (as C2 of the loop filter does) and drains through 1 kOhm into the held source. The meter current is a resistor current and is smooth, and with a 2.5 ns time constant every pulse settles well inside its cycle.

## Window across a step

With the hold in place, the dn current read at tt_27C_1v80 came out as 113 uA at code 10 and 48 uA at code 19. The last window of each setting ran 2 ns past the step of vctrl and code to the next setting, so it caught the charging of the 2.5 pF. The steps now come 8 ns into a block, after that window has closed.

## Tolerance

With the default reltol of 1e-3, the static error at tt_27C_1v80 differed by up to 13 ps from the same run at reltol 1e-4 (35 against 23 ps, code 10, N dummy at 2 um), and a sweep of dummy widths was not monotonic. At reltol 1e-4 the whole bench gave 14.7, 14.8 and 15.0 ps with a maximum step of 100, 250 and 400 ps. The bench therefore sets reltol 1e-4 and a 400 ps step (50 points a cycle), which holds a corner to about one minute.
