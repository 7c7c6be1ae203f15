# Cost of the transistor loop

Before building on the whole transistor loop we ran a 200 ns trial of it at
tt_27C_1v80 (N = 19, F = 0xF000, `grainclk/loop.py --trial 200e-9`), with
every block on transistors, 737 MOSFETs in all, and the fractional datapath in
Icarus through d_cosim.

| Run | Simulated | Time points | Wall time | Per point |
|---|---|---|---|---|
| start run, reference held low | 45 ns | 2,335 | 184 s | 79 ms |
| trial from the first reference edge | 224 ns | 10,786 | 523 s | 48 ms |

The machine was running eight other ngspice jobs at the time, so these are
upper bounds. The ring at 1 GHz sets the step, at about 48 points a
nanosecond. The whole settling from a 2 ns phase error, 60 reference periods or
1.2 us, is then about 58,000 points, 45 to 50 minutes a corner. That is over
the 25 minutes we allow a corner, so the loop bench uses two runs:

- a settling run in which the ring is a d_osc fitted to the oscillator's
  frequency at eleven control voltages of the chosen band at that corner, and
  the divider is a behavioural model of its ratio contract, with the biasgen,
  pfd, chargepump, loopfilter, dtc and bbpd on transistors;
- ten reference cycles on transistors alone, started from the settled filter
  voltages and phase.

The whole transistor loop stays available as `python3 -m grainclk.loop --whole`
(`make loop-whole`).

## Solver settings

The settling run's accuracy was checked against a run with a 10 ps maximum
step. With trtol at the XSPICE default of 1, reltol 1e-4 and a 200 ps maximum
step, the first DTC edge landed 0.7 ps from the reference run with a sixth of
its time points. Raising trtol to 7 or leaving reltol at 1e-3 moved it by 11 to
80 ps, which is far more than the loop's per-period frequency figure can stand
(a 1 ps error at the detector is about 30 ppm over one reference period).

KLU took the operating point in a quarter of the iterations that the default
solver needed (gmin stepping), and the transient cost was the same, so every
loop deck sets `option klu`.
