# No operating point for the transistor loop at ff

## What was seen

At ff_m40C_1v89 the start run of the ten-cycle transistor loop (every block on
transistors, reference held low, pump code 0) did not finish. Its operating
point failed dynamic and true gmin stepping and then ran for more than 13
minutes. A trial with `option gminsteps=0` went straight to source stepping,
which also failed, and was stopped after 500 s. The same run converged at tt
(source stepping, about 80 s) and at ss (about 150 s for the whole start
run). The settling run, whose ring and divider are behavioural, converges at
ff. With the unary DTC the loop bench again ended at its 75-minute limit at ff
with no figure.

## Cause

Not found. The pfd alone reaches its operating point at ff only by source
stepping (seen on its own bench), and the divider's dynamic nodes make the
whole loop's operating point fragile (seen in the clock bench at every
corner). No run since has needed the whole loop's operating point, so the
cause was not pursued.

## Fix

Every transistor loop run (the ten-cycle run and loop_whole) now starts with
`uic`, so ngspice never looks for an operating point of the whole loop. The
supply is at vdd from the first step, and each block starts from its own state:

- the filter nodes from the preset, or from the settled settling run;
- the ring, its bias nodes and its clock buffer from one instant at the end of
  the preset's 2 us ring check run (benches/ring_check.sp);
- biasgen, the pump and the DTC's bias from an operating point of those blocks
  alone at pump code 0 (benches/loop_bias.sp), run at the start vctrl;
- the divider, detector, DTC and logic nodes from 0 V. They settle within the
  first nanosecond, before reset ends at 3 ns.

Three faults of this start were found on the way, in the start run at ff and
in scratch runs of the ring alone at ff started with uic (build/scratch):

- With the pump's internal nodes at 0 V, vctrl fell by 9 mV in the first
  15 ns as they charged from it. Set from the pump's operating point, they
  moved vctrl by less than 0.1 mV.
- With the ring's other nodes at 0 V (the sources of the control devices and
  the starving devices' drains), vctrl rose by 12 mV in the first nanosecond.
  Set from the check run, vctrl held within 0.1 mV.
- With biasgen's resistor ladder at 0 V, the bias filter node gf fell by
  1.2 mV between 2 and 10 ns, while the ladder charged, and then recovered
  with the filter's 88 ns time constant. The ring ran 2,800 ppm below the check
  run it was started from for the whole 60 ns. Each ring node was first taken
  as its mean over the last 100 ns of the check run, and is now taken at one
  instant. With both changes the ring ran at 996.08 MHz against the check run's
  996.02 MHz (band 10, vctrl 0.9276 V), and gf stayed within 15 uV of its start.

## Runs

| Run | Corner | Result |
|---|---|---|
| start run with uic, first form (build/signoff/loopfix-trial-ff) | ff_m40C_1v89 | 70 ns, 6,021 time points, 272 s; no operating point needed |
| loop bench (build/signoff/loopfix-ff) | ff_m40C_1v89 | every figure printed in 63 min; ten-cycle start run 5,995 points, 283 s, ten-cycle run 22,710 points, 947 s (loop-cost.md) |
