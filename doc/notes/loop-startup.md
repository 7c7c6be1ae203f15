# Loop start-up in the transistor runs

## What was seen

The first settling runs at tt_27C_1v80 (N = 19, F = 0xF000) did not start
from the 2 ns phase error they were given.

- In the 200 ns trial of the whole transistor loop the second divided period
  lasted 8 output cycles instead of 19. The ratio register of the divider
  powers up holding whatever the operating point leaves in it, and the period
  after the first edge uses it. The detector then saw fb 10 ns early and the
  loop spent the whole trial recovering.
- With the behavioural divider reset to a fixed ratio, the detector error ran
  2.0, 1.04, then 0.08 ns over the first three edges. The datapath's first two
  edges after reset are not the accumulator's: the period ending at edge 2 uses
  the ratio on the bus during reset (N), while the residue of edge 2 assumes
  the accumulator's ratio. The 2 ns step became a 76 ps one, and the model
  comparison failed (58 to 68 %).
- In the ten-cycle run the same start-up threw the loop out of lock, so that
  run showed 11 ns of phase error in its ten cycles.

## Cause

The loop deck started the pump with the first reference edge, before the
divider and the datapath had passed their start-up edges. In the product the
start-up sequence runs band search and acquisition before lock, so these edges
never meet a locked loop.

## Fix

- The pump code is held at 0 until 5 ns after the second reference edge, and
  the reference is placed so that the error at that edge, the first that the
  accumulator governs, is the phase error asked for (2 ns for the settling
  run, the settled error for the ten-cycle run).
- The behavioural divider loads the bus while reset is asserted. The
  transistor divider's register needs no preset, because the edges it spoils
  pass before the pump turns on. An initial condition of N on that register
  was tried first: the operating point then failed every method at tt and ff
  (gmin and source stepping) and the start run did not finish in 14 minutes.
- The model is compared from that edge, started from the filter voltages
  measured there.

A first version turned the pump on 1 ns before the step. The pump's DAC
mirrors need several nanoseconds to come up from code 0, so the first two
corrections were weak, the error stayed near 2 ns for two more periods, and
the model comparison gave 44 to 62 %. The pump now turns on a whole period
earlier.
Turned on a period early, the DAC still gives only about a third of its
current on the first pulse of the step (vctrl rose 27 mV where 76 mV were due
at tt), because its 1 pF bias nodes charge from 5 uA units. The model is
therefore compared from the second edge after the step, where the run and the
model start from the same error and filter voltages.

## The pump's bias at the step

The pump's code still stepped from 0 to N only 15 ns before the first governed
edge. At tt the up source's bias (vbp) was still 1.27 V 18 ns after the step,
against 1.037 V settled, so the first correction was lost and part of the next
two arrived late. That charge is not in the model, and it leaves only through
the filter's zero, which lengthened the tail and widened the model error
(design review U1).

The reference now runs at rest before it steps. It is placed so that the
detector sees its own static offset (from the detector bench's deck at the
corner, at code N and the preset vctrl) at the first governed edge, and the
pump's code steps to N 5 ns after the reference edge before that one, as
before. Six reference periods later every reference edge comes 0.5 ns early,
by a second pulse source in series with the first, so the step reaches a loop
whose pump has been at code N for more than 120 ns. The model is compared from
the step edge itself. The run prints the detector error at the last edge at
rest (rest_error_ps) and at the step edge (step_error_ps).
