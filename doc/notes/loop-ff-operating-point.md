# No operating point for the transistor loop at ff

## What was seen

At ff_m40C_1v89 the start run of the ten-cycle transistor loop (every block on
transistors, reference held low, pump code 0) did not finish. Its operating
point failed dynamic and true gmin stepping and then ran for more than 13
minutes. A trial with `option gminsteps=0` went straight to source stepping,
which also failed, and was stopped after 500 s. The same run converged at tt
(source stepping, about 80 s) and at ss (about 150 s for the whole start
run). The settling run, whose ring and divider are behavioural, converges at
ff.

## Cause

Not found yet. The pfd alone reaches its operating point at ff only by source
stepping (seen on its own bench), and the divider's dynamic nodes make the
whole loop's operating point fragile (seen in the clock bench at every
corner).

## Consequence and next step

The loop bench gives no figure at ff, so lock_phase and lock_count are
pending there, and the bench is limited to 60 minutes. The next step is a
start from a transient ramp of the supply (or node sets from the blocks' own
operating points), so that the loop never needs a DC solution of the whole
circuit.
