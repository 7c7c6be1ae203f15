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

## Whole transistor loop at tt

The rows lock_typical_frequency and lock_typical_phase read the bench
loop_whole, which runs benches/loop.sp with every block on transistors and the
datapath in Icarus at tt_27C_1v80 alone. With the unary DTC the loop holds
about 1,000 MOSFETs.

| Run | Simulated | Time points | ngspice time | Per point |
|---|---|---|---|---|
| trial from the first reference edge | 224 ns | 14,734 | 640 s | 43 ms |
| start run, pump off, operating point by source stepping | 70 ns | 5,177 | 290 s | |
| loop_whole, 0.5 ns step and 50 reference periods | 1,002 ns | 75,903 | 3,368 s | 44 ms |

The machine carried three to five other ngspice runs during these. The whole
bench took 67 minutes from its first preset run to its figures: about 5
minutes of presets (band search on the ring, two 2 us ring checks, the DTC's
steps), 5 minutes of start run and 56 minutes of loop. Its limit in
signoff/grainclk.toml is 100 minutes, for a fully loaded machine.

Fifty periods are needed, not fewer, because the tail of the step's settling
still moves the output by 40 to 50 ppm a period 30 to 40 periods after the
step (doc/notes/loop-frequency.md).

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

## Two-run loop bench with the unary DTC

With the unary DTC every divided edge runs through all 32 taps and the
selection tree, so the settling run, whose ring and divider are behavioural,
is no longer cheap. Its 70 ns start run took 270 to 430 s at each corner and
its 1 us run more than 50 minutes, with 6 to 14 runs on the eight cores. In CI
the loop bench's three corners start about half an hour in, behind the block
benches, so the settling run is held to 20 periods after its 2 ns step and the
bench to 75 minutes. The rows it feeds stay pending until it runs to the end.

At ff the ten transistor cycles found no operating point. Gmin and source
stepping failed, and ngspice then started its transient operating point,
which runs a 10 us transient from the initial conditions. With the ring
oscillating that never ended in useful time, so the ff job ended at the
bench's limit, as the first loop's CI run had with a 60-minute limit.

## Start with uic

Every transistor loop run now starts with uic from each block's own state
(doc/notes/loop-ff-operating-point.md), so no run needs the whole loop's
operating point. The preset gained a third 2 us check run for the secant
correction (doc/notes/loop-frequency.md) and the pump, filter and bias decks.

| Step, loop bench at ff_m40C_1v89 (build/signoff/loopfix-ff) | Wall time |
|---|---|
| band search, eight 40 ns runs | 45 s |
| three ring check runs, one after the other | 3 min each |
| DTC steps, pump and filter decks, beside the check runs | 6 min, 4 s, 4 s |
| bias operating point | 20 s |
| whole preset | 10 min |
| settling start run, 70 ns, 3,199 time points | 339 s |

The machine carried 11 to 13 running processes on its eight cores during
these runs.

loop_whole takes the same start. It was not run whole with it. Instead its
start was run at tt_27C_1v80 in a scratch run (build/scratch/whole-tt), on the
cells and preset of the loop_whole run that gave 80.7 ppm and 43.7 ps (band 13,
vctrl 0.79707 V), followed by 5.5 reference periods from the 0.5 ns step:

| | Earlier start (DC operating point) | Start with uic |
|---|---|---|
| start run, 70 ns | 5,177 points, 290 s | 5,208 points, 420 s |
| detector error at the first five governed edges (ps) | 1429.0, 496.1, 535.4, 562.8, 475.8 | 1437.7, 497.0, 526.9, 544.6, 449.5 |
| vctrl at those edges (V) | 0.79706, 0.79648, 0.79357, 0.79575, 0.80453 | 0.79707, 0.79648, 0.79358, 0.79577, 0.80429 |
| output cycles in the first four periods against N (ppm) | -437, -2084, -1270, 5060 | 83, -1578, -755, 5347 |

The two starts agree within 9 ps over the first three edges and within 26 ps by
the fifth. The ring of the new start ran about 500 ppm faster in each of the
first three periods. It matches its 2 us check run (doc/notes/loop-ff-operating-point.md),
while the earlier start set the plates by .ic against ring nodes held at their
balance point. The trial's 120 ns took 9,080 points in 567 s (62 ms a point
under the load above). At that rate loop_whole's 76,000 points, with its
preset and start, would take about 95 minutes, close to its 100-minute limit. Its figures (80.7 ppm,
43.7 ps) are from the earlier start and were not made again.

## Loop bench runs with the uic start

Loop bench (`python3 -m grainclk.loop --periods 20`), schematic, N = 19,
F = 0xF000, 2 ns step, settling run held to 20 periods.

| | ff_m40C_1v89 | ss_125C_1v71 |
|---|---|---|
| run folder | build/signoff/loopfix-ff | build/signoff/loopfix-ss |
| settling start run | 3,199 points, 339 s | 2,849 points, 161 s |
| settling run | 29,617 points, 1,512 s | 26,401 points, 1,226 s |
| ten-cycle start run, uic | 5,995 points, 283 s | 4,692 points, 194 s |
| ten-cycle run, uic | 22,710 points, 947 s | 18,440 points, 698 s |
| whole bench, wall time | 63 min | 52 min |
| freq_error_ppm, freq_error_mean_ppm | 34,407, 5,535 | 20,797, 7,014 |
| phase_error_ps | 1137.5 | 1704.5 |
| model_error_pct | 20.2 | 22.1 |
| count_errors, sign_errors (10 cycles) | 0, 3 | 0, 3 |
| cycles_phase_error_ps, cycles_freq_error_ppm | 145.6, 2,014 | 313.1, 4,532 |
| power_mw | 3.88 | 2.83 |

The ff job now ends with its figures, inside the 75-minute limit. The settling
run's figures show a loop still far from settled after 20 periods. The
ten-cycle runs start from its last period, where the mean vctrl lay 5.3 mV (ff)
and 10.7 mV (ss) below the C1 node, so with the pump still off vctrl rose
towards it and the ring ran 2,400 ppm (ff) and 2,800 ppm (ss) fast before the
first correction. tt was not run.

## Whole loop at every corner

The two-run loop bench is retired, and every lock row reads loop_whole at
every corner. A run now has three parts, each in its own folder under the
corner's run folder:

- the preset: band search on the ring alone, three 2 us check runs of the
  ring one after the other, and beside them the DTC's steps, the pump at code
  N (at the search vctrl and at the preset vctrl), the filter fit, the
  detector deck for its static offset, and the bias operating point;
- the start run, pump off and reference held low, which finds the first
  feedback edges of the word (its length comes from the word, see
  start_window in grainclk/loop.py);
- the loop: two start-up edges, six periods at rest with the pump at code N,
  the 0.5 ns step and the periods after it.

First runs, 28 periods after the step (36.5 reference periods from the first
reference edge), `signoff sim signoff/grainclk.toml loop_whole --corner ...`,
schematic, with the three corners side by side and at times one or two model
bench runs beside them (load average 3 to 10 on eight cores):

| | tt_27C_1v80 | ss_125C_1v71 | ff_m40C_1v89 |
|---|---|---|---|
| preset, wall time | 11.0 min | 10.5 min | 12.5 min |
| start run, 78.5 ns | 6,166 points, 295 s | 5,466 points, 256 s | 6,962 points, 324 s |
| loop, 739.7 ns | 57,066 points, 1,981 s | 50,380 points, 1,717 s | 64,504 points, 2,216 s |
| per point | 34.7 ms | 34.1 ms | 34.3 ms |
| whole bench, wall time | 49 min | 44 min | 55 min |

The cost of a point is the same at every corner, and ff takes longer only
because its faster edges take more points. The preset is over the budget's 5
minutes: its three 2 us check runs must follow one another, because each
corrects the vctrl of the next, and they are 2 us long because the band
bank's open plates drift for microseconds (note "vco: open band-bank plates
drift for microseconds"). Running the second check beside the first, 10 mV
above it, was tried: the secant through two points both far from the target
(the band search's reading is 1.0 % to 2.4 % off) left 55 to 733 ppm at the
preset, against 3 to 8 ppm for the sequential form, so it was dropped.

The rows need more periods than that: from the 0.5 ns step the comparison
model at each corner's values needs 31 (tt), 34 (ss) and 36 (ff) periods
before its last 16 meet 100 ppm. The runs were therefore made with 40 periods
after the step (48.5 from the first reference edge), with the reference
placed 75 ps earlier than in the first runs (note "Model of the loop run"),
same conditions:

| | tt_27C_1v80 | ss_125C_1v71 | ff_m40C_1v89 |
|---|---|---|---|
| preset, wall time | 9.4 min | 8.8 min | 9.8 min |
| start run, 78.5 ns | 6,166 points, 5.0 min | 5,466 points, 4.0 min | 6,962 points, 6.0 min |
| loop, 979.7 ns | 75,542 points, 2,935 s | 66,740 points, 2,494 s | 85,444 points, 3,258 s |
| whole bench, wall time | 63.5 min | 54.5 min | 70.2 min |

Every run is over the budget's 50 core-minutes a corner, by 5 to 20. The
excess is the preset's three check runs and the periods of start-up, rest
and tail beyond the 16 that the rows read; the band plates' bias would cut the
first, and nothing in this bench cuts the second.

The sign-off does not start this bench first. It starts its runs in the order
of the rows in the limits, where the loop rows follow the block and model
rows, so in a clean-clone run loop_whole had not started 21 minutes into the
sign-off, with the 99 sample runs of the clock, detector and sampler benches
and the model bench ahead of it. At 40 periods its ff run would then end past
CI's 120 minutes, so the bench is held to 28 periods after the step, the
length of the first runs. Its figures at 28 periods, read from the 40-period
runs' waveforms cut at the 28-period stop (the runs are the same up to it):

| | tt_27C_1v80 | ss_125C_1v71 | ff_m40C_1v89 |
|---|---|---|---|
| freq_error_ppm | 245.9 | 456.0 | 272.3 |
| phase_error_ps | 87.4 | 149.2 | 65.1 |
| count_errors, sign_errors | 0, 0 | 0, 0 | 0, 0 |
| model_error_pct | 18.3 | 26.4 | 11.3 |
| loop_power_mw | 3.99 | 3.21 | 4.65 |

## Cost of a time point

Three changes to the loop deck were tried, each against a 200 ns trial of
the loop at tt_27C_1v80 (N = 19, F = 0xF000) from the first reference edge,
started from the loop_setup.inc of the tt run below with its stop moved to
200 ns after the first reference edge, and run by hand with the sign-off's
ngspice start-up file. A change is kept only where every edge of ref_in, fb,
clk_out and div lies within 0.3 ps of the trial before it.

| Trial | Time points | CPU time | Peak memory | Largest edge move against the trial before |
|---|---|---|---|---|
| every vector kept (before) | 16,100 | 345.9 s | 1,471 MB | |
| only the 13 vectors the script reads saved | 16,100 | 335.6 s | 932 MB | 0.000 ps (identical waveforms), kept |
| as above, `option xtrtol=2` for the bridges | 13,302 | 305.1 s | | 12.6 ps (fb), not kept |
| as above, largest step 40 ps instead of 20 ps | 14,991 | 372.2 s | | 6.4 ps (clk_out), not kept |

The machine ran ten other ngspice jobs beside the trials, so the CPU times
are only comparable with each other. The saved vectors leave the solution as
it was and take a third off the memory. Both changes of the time step move
the edges by far more than 0.3 ps, which at the detector is 300 ppm in one
reference period, so the analog tolerance stays at the bridges' trtol of 1
and the largest step at 20 ps. The remaining cost is the physics of about
1,000 MOSFETs at 78 points a nanosecond, 21 ms a point.

The schematic DTC's fine stage keeps one switch and one MIM a unit, because
the drawn DTC's LVS compares its 63 units, each with its own node between
switch and plate, against this schematic, and units in series with their own
switch do not merge into one device with m.

## Preset at six words

The preset sets band, vctrl and the ring's state before every loop run. The
band search interpolates 40 ns runs of the ring (benches/ring_point.sp,
which now kicks the ring out of its balanced operating point), then two
200 ns check runs 5 mV apart about its vctrl give the secant, and a third at
the corrected vctrl gives the error left and the state the loop starts from.
The two secant runs run side by side, so the preset's ring part takes about a
minute. `make presets` ran it at six words over the range and at the three
corners (`signoff sim ... loop_whole -D loop_stop=preset`, schematic, run
folders build/signoff/preset-N-F, 10 minutes of wall time for all 18 beside
the loop runs below).

| Word (N, F) | Corner | Band | vctrl, search (V) | vctrl, preset (V) | Kvco, search (MHz/V) | Kvco, secant (MHz/V) | Check runs at -2.5 and +2.5 mV (ppm) | Preset error (ppm) |
|---|---|---|---|---|---|---|---|---|
| 10, 0xE000 | tt_27C_1v80 | 8 | 0.9092 | 0.9085 | 302.2 | 302.7 | -1030, 1753 | -1.1 |
| 10, 0xE000 | ss_125C_1v71 | 11 | 0.8581 | 0.8553 | 273.2 | 275.1 | 150, 2680 | 1.6 |
| 10, 0xE000 | ff_m40C_1v89 | 4 | 0.8023 | 0.8024 | 305.9 | 308.2 | -1466, 1368 | 1.6 |
| 11, 0x0400 | tt_27C_1v80 | 9 | 0.7790 | 0.7784 | 304.4 | 306.1 | -1038, 1741 | 1.6 |
| 11, 0x0400 | ss_125C_1v71 | 11 | 0.8838 | 0.8808 | 274.6 | 276.3 | 225, 2733 | 1.6 |
| 11, 0x0400 | ff_m40C_1v89 | 4 | 0.8250 | 0.8250 | 313.8 | 315.2 | -1463, 1398 | -2.6 |
| 13, 0x5555 | tt_27C_1v80 | 10 | 0.9433 | 0.9418 | 361.2 | 362.8 | -513, 2209 | -4.6 |
| 13, 0x5555 | ss_125C_1v71 | 12 | 0.9627 | 0.9576 | 329.0 | 331.9 | 1269, 3758 | -1.3 |
| 13, 0x5555 | ff_m40C_1v89 | 7 | 0.8213 | 0.8211 | 374.8 | 376.3 | -1311, 1511 | -6.3 |
| 15, 0xA000 | tt_27C_1v80 | 12 | 0.7758 | 0.7733 | 444.0 | 449.0 | 0, 2874 | 0.0 |
| 15, 0xA000 | ss_125C_1v71 | 13 | 0.9950 | 0.9876 | 369.7 | 375.6 | 2375, 4779 | 7.8 |
| 15, 0xA000 | ff_m40C_1v89 | 8 | 0.9015 | 0.9009 | 454.7 | 461.8 | -1122, 1833 | -7.8 |
| 17, 0x028F | tt_27C_1v80 | 12 | 0.9260 | 0.9227 | 472.4 | 476.6 | 393, 3195 | 1.6 |
| 17, 0x028F | ss_125C_1v71 | 14 | 0.8183 | 0.8100 | 426.3 | 431.1 | 2930, 5464 | -0.6 |
| 17, 0x028F | ff_m40C_1v89 | 9 | 0.9142 | 0.9133 | 493.0 | 494.6 | -935, 1972 | -4.8 |
| 19, 0xF000 | tt_27C_1v80 | 13 | 0.9799 | 0.9748 | 530.8 | 534.6 | 1385, 4066 | -17.6 |
| 19, 0xF000 | ss_125C_1v71 | 15 | 0.7419 | 0.7346 | 478.5 | 484.4 | 2360, 4790 | -40.1 |
| 19, 0xF000 | ff_m40C_1v89 | 11 | 0.8618 | 0.8600 | 563.4 | 557.6 | -379, 2418 | -17.6 |

Every secant lies within 1.6 % of the band search's 40 mV Kvco, so the bound
(a factor of two) was never taken, and no preset needed a further correction.
The band search's own vctrl leaves the ring up to 4,800 ppm off in the check
runs, mostly fast. Why its 40 ns runs and the 200 ns check runs differ was
not examined, because the secant takes the ring from the check runs alone.
The preset's 5 mV span moves the ring by 2,400 to 2,960 ppm, against the check
runs' print resolution of about 2 ppm.

## The main job at six words

`make run N=.. F=..` runs loop_whole at tt_27C_1v80 at the word given. We ran
it at N = 19, F = 0xF000 and ran its signoff sim command at five more words
(the same command with its own run folder), with the ss and ff runs of the
default word beside them, eight runs on eight cores (logs in build/s4, run
folders build/signoff/loop_whole-tt-N-F). Every run rests twelve periods,
takes the 0.5 ns step and runs 60 periods after it, schematic.

| Word (N, F) | Output (MHz) | Band | freq_error_ppm | phase_error_ps | model_error_pct | CPU time (min) | Wall time (min) |
|---|---|---|---|---|---|---|---|
| 10, 0xE000 | 543.75 | 8 | 87.6 | 35.2 | 15.8 | 38.7 | 39.7 |
| 11, 0x0400 | 550.78 | 9 | 146.6 | 38.0 | 15.4 | 38.6 | 39.5 |
| 13, 0x5555 | 666.67 | 10 | 54.2 | 33.3 | 12.7 | 39.2 | 40.2 |
| 15, 0xA000 | 781.25 | 12 | 52.1 | 26.5 | 17.6 | 43.6 | 44.4 |
| 17, 0x028F | 850.50 | 12 | 37.4 | 28.5 | 15.6 | 44.7 | 45.7 |
| 19, 0xF000 (default) | 996.88 | 13 | 89.2 | 32.3 | 14.1 | 43.6 | 44.3 |

No run had a count or sign error. At N = 11, F = 0x0400 the fractional
offset lies inside the loop's bandwidth and the loop follows the residue left
by the DTC's preset gain (note "Loop frequency", attempt 8). The whole bench,
preset and start run included, stays within 38 to 45 CPU-minutes at tt and
53 at ff, against the budget's 75 a corner.

## On the extracted DTC

With the dtc's layout key given, loop_whole simulates the extracted DTC
(merged fingers, 767 MOSFETs). In the clean-clone CI run of commit 87676b4,
three loop runs beside the rest of the sign-off on eight cores, its parts
took (wall time from the run folders' file times, CPU time from ngspice's
own count where the deck prints it):

| | tt_27C_1v80 | ss_125C_1v71 | ff_m40C_1v89 |
|---|---|---|---|
| preset, wall time | 6.9 min | 6.3 min | 7.4 min |
| start run, wall time | 8.1 min | 6.7 min | 9.5 min |
| start run, analysis time | 478 s | 393 s | 562 s |
| loop, 1,501 ns, wall time | 61.3 min | 54.8 min | 67.6 min |
| loop, analysis time | 3,667 s | 3,276 s | 4,050 s |
| loop, accepted time points | 111,717 | 100,682 | 126,319 |
| whole bench, wall time | 76 min | 67 min | 84 min |

The clean-clone CI run of commit 74ffa5a, with the fine array drawn alike
and nothing else on the machine, gave:

| | tt_27C_1v80 | ss_125C_1v71 | ff_m40C_1v89 |
|---|---|---|---|
| preset, wall time | 5.7 min | 5.0 min | 6.4 min |
| start run, analysis time | 335 s | 292 s | 409 s |
| loop, analysis time | 3,206 s | 2,955 s | 3,804 s |
| loop, accepted time points | 111,591 | 100,648 | 126,186 |
| whole bench, wall time | 64.9 min | 59.3 min | 76.8 min |

A point of the loop costs 32.8 ms at tt against 21 ms with the schematic
DTC on an idle machine (28.7 ms in the run of 74ffa5a), and the whole bench
ran at about 78, 70 and 88 core-minutes in the first run and about 66, 60 and
78 in the second, over the budget's 75 at ff. The preset's decks run up
to three side by side, so its core-minutes are a little above its wall time.

One more lever was tried on a 211 ns cut of the tt loop deck (reference
start plus eight periods, from the CI run's loop_setup.inc, run by hand
with the sign-off's start-up file, build/scratch/loopbyp in the working
tree, two runs side by side):

| Trial | Time points | Analysis time | Device load | Largest edge move |
|---|---|---|---|---|
| as in the bench | 20,081 | 412 s | 298 s | |
| `option bypass=1` | 20,071 | 362 s | 247 s | 20.5 ps (clk_out), 17.3 ps (fb) |

Device bypass skips the idle DTC's devices and saves 12 %, but it moves the
edges by up to 20 ps, against the 0.3 ps that a kept change may move them,
so it was not kept. With the 20 ps largest step that the ring needs, the
tolerance of the bridges and now the bypass ruled out, the loop's cost is
the physics of about 1,100 MOSFETs at 74 points a nanosecond, and the bench
stays over its line at ff (loop_bench_cost in the pending list).
