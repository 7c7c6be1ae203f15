# Cost of the sign-off

We take the cost of every run from the run folders of one whole `.ci/run` on
a clean clone, with an empty HOME, on this 8-core machine (`nproc` gives 8).
`make test` runs the whole generator's configuration with eight slots and the
drawn DTC's configuration beside it at nice 19 with three, so the DTC's runs
take only the cores the main sign-off leaves idle. The table below is written
by `python3 -m grainclk.ci_cost build/signoff` from that clone's run folders.
A run's start and end are its first and last file, in minutes from the first
file of the sign-off, and its ngspice minutes add up what every ngspice log in
it reports, one thread each. A command bench that runs decks side by side
(loop_whole's preset) has more ngspice minutes than wall minutes.

## The run of commit 8a1019f

`.ci/run` on a clean clone of commit 8a1019f (HOME an empty folder, CI=true)
exited 0 after 95 minutes of wall time, against CI's 120 and the 90 that the
budget asks. Nothing else ran on the machine. The whole generator's
sign-off ended SIGNOFF OPEN (28 of 33 rows, its two faults caught, the logic's
on the rebuilt lock detector) and the drawn DTC's SIGNOFF PASS with its layout
fault caught. The longest runs were loop_whole at ff (83.9 minutes, against
76.8 in the run of 74ffa5a), the drawn DTC's fine-step runs (77 to 79 minutes
at nice 19), loop_whole at tt (74.7) and ss (66.1), the delay bench (39.4 to
41.6) and the model bench (28.5 to 33.3). The logic bench on the rebuilt RTL
took 9.3 minutes against its line of 10. The loop's figures: 73.8, 74.2 and
124.2 ppm, 33.8, 52.1 and 11.6 ps, model agreement 12.0, 7.4 and 16.0 % at tt,
ss and ff.

## The run of commit 74ffa5a

`.ci/run` on a clean clone of commit 74ffa5a (HOME an empty folder, CI=true)
exited 0 after 80 minutes of wall time and 526 CPU-minutes, against CI's 120
and the 90 that the budget asks. Nothing else ran on the machine. The whole
generator's sign-off ended SIGNOFF OPEN (28 of 33 rows, its two faults caught)
after 77 minutes of spec runs, and the drawn DTC's ended SIGNOFF PASS with its
layout fault caught, its fine-step runs (now at trtol 2) ending at 72 minutes.

| Bench | Runs | Longest run (min) | All runs (min) | Budget a run (core-min) |
|---|---|---|---|---|
| loop_whole | 3 | 76.8 (ff) | 201.0 | 75 |
| delay (extracted DTC) | 3 | 39.0 (ff) | 113.1 | 25 |
| model (extracted DTC) | 3 | 31.4 (tt) | 82.8 | 12 |
| divide | 3 | 8.0 (ff) | 22.0 | 8 |
| oscillator | 3 | 2.3 | 5.1 | 3 |
| clock | 30 | 0.7 | 15.9 | 1.5 |
| detector | 33 | 0.4 | 12.0 | 1 |
| sampler | 33 | 0.5 | 14.6 | 1 |
| logic | 1 | 4.1 | 4.1 | 10 |
| drawn DTC, fine step at trtol 2 (nice 19) | 3 | 71.9 (ff) | 214.4 | 15 |

The loop runs started at minute 0 and set the end of the whole generator's
run, ff last at 76.9 minutes. The model bench's two DTC walks run side by
side, so its core-minutes are up to twice its wall time. The drawn DTC's
three fine-step runs wait at nice 19 for the cores the main sign-off leaves,
so their wall minutes overstate their cost; the same deck took 19 to 23
minutes of wall time with three runs on an idle machine (doc/notes/dtc-bench-cost.md).
The delay, model and fine-step benches stay over their lines, and the loop run
at ff by about 2 core-minutes (dtc_bench_cost and loop_bench_cost in the
pending list).

## The run of commit 87676b4

`.ci/run` on a clean clone of commit 87676b4 (HOME an empty folder, CI=true)
exited 0 after 88 minutes of wall time, against CI's 120 and the 90 that the
budget asks. It is the first whole run with the extracted DTC in the whole
generator's configuration. The whole generator's sign-off ended SIGNOFF OPEN
(28 of 33 rows, its two faults caught) after 84.6 minutes of spec runs, and
the drawn DTC's ended SIGNOFF PASS with its layout fault caught, its
fine-step runs ending at 85.2 minutes. One other simulation ran beside it
for the first hour, so the figures are a little high.

| Bench | Runs | Longest run (min) | All runs (min) | Budget a run (core-min) |
|---|---|---|---|---|
| loop_whole | 3 | 84.6 (ff) | 228.5 | 75 |
| delay (extracted DTC) | 3 | 45.1 (ff) | 133.8 | 25 |
| model (extracted DTC) | 3 | 37.8 (tt) | 95.3 | 12 |
| divide | 3 | 8.4 (ff) | 23.2 | 8 |
| oscillator | 3 | 2.4 | 5.5 | 3 |
| clock | 30 | 0.7 | 15.2 | 1.5 |
| detector | 33 | 0.5 | 12.8 | 1 |
| sampler | 33 | 0.7 | 18.0 | 1 |
| logic | 1 | 5.2 | 5.2 | 10 |
| drawn DTC, fine step at trtol 1 (nice 19) | 3 | 85.1 (ff) | 251.4 | 15 |

Every run started at minute 0 but the model at ss (5.2) and ff (37.9), and
the block benches after them. The loop runs set the end of the whole
generator's run, as the budget intends, and the drawn DTC's three fine-step
runs, which wait at nice 19 for idle cores, ended with them. Against the
schematic DTC (the run of c283905 below) the loop runs took 1.6 times as long,
the delay bench 2.3 times and the model bench 3.2 times; the ngspice logs of
the loop runs give 55 to 68 CPU-minutes for the loop transient alone. The
delay, model and fine-step benches are over their lines (dtc_bench_cost in the
pending list), and so are the loop runs at tt and ff.

## The run of commit c283905

`.ci/run` on a clean clone of commit c283905 (HOME an empty folder, CI=true)
exited 0 after 55 minutes of wall time, against CI's 120 and the 90 that the
budget asks. The whole generator's sign-off ended SIGNOFF OPEN (28 of 33
rows, its two faults caught) after 51.6 minutes of spec runs, and the drawn
DTC's ended SIGNOFF PASS with its layout fault caught. The three loop runs
started first, at minute 0, and set the wall time: ff ended at 51.6 minutes.

| Bench | Runs | Longest run (min) | All runs (min) | Budget a run (core-min) |
|---|---|---|---|---|
| loop_whole | 3 | 51.6 (ff) | 136.7 | 75 |
| delay | 3 | 20.1 (ff) | 58.4 | 25 |
| model | 3 | 10.7 (tt) | 29.7 | 12 |
| divide | 3 | 8.7 (ff) | 23.5 | 8 |
| oscillator | 3 | 2.4 | 5.5 | 3 |
| clock | 30 | 0.7 | 17.8 | 1.5 |
| detector | 33 | 0.6 | 13.1 | 1 |
| sampler | 33 | 0.6 | 15.1 | 1 |
| logic | 1 | 3.5 | 3.5 | 10 |
| drawn DTC, fine step on the extracted netlist (nice 19) | 3 | 43.4 (tt) | 128.2 | 15 |

Wall minutes stand for core-minutes where a run had a core to itself. The
loop runs' presets run up to three decks side by side for a few minutes, and
the drawn DTC's runs ran at nice 19 on the cores the main sign-off left,
so their wall minutes overstate their cost. Over its line are the divide
bench at ff by 0.7 minutes and, as wall time at nice 19, the drawn DTC's
fine-step deck (delay_bench_cost in the pending list, which also holds the
delay bench's cost on an idle machine). The flow bench and the model fault
are not in the sign-off yet (flow rows and fault_circuit_model, pending), so
their lines are not spent.

## The ten longest runs

| Run | Start (min) | End (min) | Wall (min) |
|---|---|---|---|
| grainclk/loop_whole/ff_m40C_1v89 | 0.0 | 51.6 | 51.6 |
| grainclk/loop_whole/tt_27C_1v80 | 0.0 | 45.4 | 45.4 |
| dtc/delay/tt_27C_1v80 | 4.0 | 47.4 | 43.4 |
| dtc/delay/ff_m40C_1v89 | 4.0 | 47.1 | 43.1 |
| dtc/delay/ss_125C_1v71 | 4.0 | 45.6 | 41.7 |
| grainclk/loop_whole/ss_125C_1v71 | 0.0 | 39.7 | 39.7 |
| grainclk/delay/ff_m40C_1v89 | 0.0 | 20.1 | 20.1 |
| grainclk/delay/tt_27C_1v80 | 0.0 | 19.4 | 19.4 |
| grainclk/delay/ss_125C_1v71 | 0.0 | 18.9 | 18.9 |
| grainclk/model/tt_27C_1v80 | 0.0 | 10.7 | 10.7 |

## Every run

Written by `python3 -m grainclk.ci_cost build/signoff` in the clone after the
run.

| Run | Start (min) | End (min) | Wall (min) |
|---|---|---|---|
| grainclk/logic/tt_27C_1v80 | 0.0 | 3.5 | 3.5 |
| grainclk/delay/tt_27C_1v80 | 0.0 | 19.4 | 19.4 |
| grainclk/delay/ss_125C_1v71 | 0.0 | 18.9 | 18.9 |
| grainclk/delay/ff_m40C_1v89 | 0.0 | 20.1 | 20.1 |
| grainclk/loop_whole/ff_m40C_1v89 | 0.0 | 51.6 | 51.6 |
| grainclk/loop_whole/tt_27C_1v80 | 0.0 | 45.4 | 45.4 |
| grainclk/loop_whole/ss_125C_1v71 | 0.0 | 39.7 | 39.7 |
| grainclk/model/tt_27C_1v80 | 0.0 | 10.7 | 10.7 |
| grainclk/model/ss_125C_1v71 | 3.5 | 12.6 | 9.1 |
| dtc/delay/ss_125C_1v71 | 4.0 | 45.6 | 41.7 |
| dtc/delay/tt_27C_1v80 | 4.0 | 47.4 | 43.4 |
| dtc/delay/ff_m40C_1v89 | 4.0 | 47.1 | 43.1 |
| grainclk/model/ff_m40C_1v89 | 10.7 | 20.6 | 9.9 |
| grainclk/divide/tt_27C_1v80 | 12.6 | 20.4 | 7.8 |
| grainclk/divide/ss_125C_1v71 | 18.9 | 25.8 | 7.0 |
| grainclk/divide/ff_m40C_1v89 | 19.4 | 28.1 | 8.7 |
| grainclk/oscillator/tt_27C_1v80 | 20.1 | 21.8 | 1.7 |
| grainclk/oscillator/ss_125C_1v71 | 20.4 | 21.8 | 1.4 |
| grainclk/oscillator/ff_m40C_1v89 | 20.6 | 23.0 | 2.4 |
| grainclk/detector/tt_27C_1v80 | 21.8 | 22.2 | 0.4 |
| grainclk/detector/ss_125C_1v71 | 21.8 | 22.2 | 0.4 |
| grainclk/detector/ff_m40C_1v89 | 22.2 | 22.6 | 0.4 |
| grainclk/detector/tt_27C_1v80_sample_1 | 22.2 | 22.7 | 0.4 |
| grainclk/detector/tt_27C_1v80_sample_2 | 22.6 | 23.0 | 0.4 |
| grainclk/detector/tt_27C_1v80_sample_3 | 22.7 | 23.0 | 0.4 |
| grainclk/detector/tt_27C_1v80_sample_4 | 23.0 | 23.3 | 0.3 |
| grainclk/detector/tt_27C_1v80_sample_5 | 23.0 | 23.3 | 0.3 |
| grainclk/detector/tt_27C_1v80_sample_6 | 23.0 | 23.4 | 0.4 |
| grainclk/detector/tt_27C_1v80_sample_7 | 23.3 | 23.6 | 0.3 |
| grainclk/detector/tt_27C_1v80_sample_8 | 23.3 | 23.7 | 0.3 |
| grainclk/detector/tt_27C_1v80_sample_9 | 23.4 | 23.7 | 0.3 |
| grainclk/detector/tt_27C_1v80_sample_10 | 23.6 | 24.0 | 0.4 |
| grainclk/detector/ss_125C_1v71_sample_1 | 23.7 | 24.0 | 0.3 |
| grainclk/detector/ss_125C_1v71_sample_2 | 23.7 | 24.1 | 0.4 |
| grainclk/detector/ss_125C_1v71_sample_3 | 24.0 | 24.6 | 0.6 |
| grainclk/detector/ss_125C_1v71_sample_4 | 24.0 | 24.4 | 0.4 |
| grainclk/detector/ss_125C_1v71_sample_5 | 24.1 | 24.5 | 0.4 |
| grainclk/detector/ss_125C_1v71_sample_6 | 24.4 | 24.9 | 0.4 |
| grainclk/detector/ss_125C_1v71_sample_7 | 24.5 | 24.9 | 0.4 |
| grainclk/detector/ss_125C_1v71_sample_8 | 24.6 | 24.9 | 0.4 |
| grainclk/detector/ss_125C_1v71_sample_9 | 24.9 | 25.3 | 0.4 |
| grainclk/detector/ss_125C_1v71_sample_10 | 24.9 | 25.3 | 0.4 |
| grainclk/detector/ff_m40C_1v89_sample_1 | 24.9 | 25.3 | 0.4 |
| grainclk/detector/ff_m40C_1v89_sample_2 | 25.3 | 25.7 | 0.4 |
| grainclk/detector/ff_m40C_1v89_sample_3 | 25.3 | 25.8 | 0.5 |
| grainclk/detector/ff_m40C_1v89_sample_4 | 25.3 | 25.8 | 0.5 |
| grainclk/detector/ff_m40C_1v89_sample_5 | 25.7 | 26.1 | 0.4 |
| grainclk/detector/ff_m40C_1v89_sample_6 | 25.8 | 26.2 | 0.4 |
| grainclk/detector/ff_m40C_1v89_sample_7 | 25.8 | 26.2 | 0.5 |
| grainclk/detector/ff_m40C_1v89_sample_8 | 25.8 | 26.3 | 0.4 |
| grainclk/detector/ff_m40C_1v89_sample_9 | 26.1 | 26.5 | 0.4 |
| grainclk/detector/ff_m40C_1v89_sample_10 | 26.2 | 26.6 | 0.4 |
| grainclk/clock/tt_27C_1v80_sample_1 | 26.2 | 26.8 | 0.6 |
| grainclk/clock/tt_27C_1v80_sample_2 | 26.3 | 26.8 | 0.6 |
| grainclk/clock/tt_27C_1v80_sample_3 | 26.5 | 27.1 | 0.6 |
| grainclk/clock/tt_27C_1v80_sample_4 | 26.6 | 27.1 | 0.5 |
| grainclk/clock/tt_27C_1v80_sample_5 | 26.8 | 27.3 | 0.5 |
| grainclk/clock/tt_27C_1v80_sample_6 | 26.8 | 27.4 | 0.5 |
| grainclk/clock/tt_27C_1v80_sample_7 | 27.1 | 27.7 | 0.6 |
| grainclk/clock/tt_27C_1v80_sample_8 | 27.1 | 27.7 | 0.6 |
| grainclk/clock/tt_27C_1v80_sample_9 | 27.3 | 27.9 | 0.6 |
| grainclk/clock/tt_27C_1v80_sample_10 | 27.4 | 27.9 | 0.5 |
| grainclk/clock/ss_125C_1v71_sample_1 | 27.7 | 28.2 | 0.5 |
| grainclk/clock/ss_125C_1v71_sample_2 | 27.7 | 28.3 | 0.6 |
| grainclk/clock/ss_125C_1v71_sample_3 | 27.9 | 28.4 | 0.5 |
| grainclk/clock/ss_125C_1v71_sample_4 | 27.9 | 28.4 | 0.5 |
| grainclk/clock/ss_125C_1v71_sample_5 | 28.1 | 28.7 | 0.6 |
| grainclk/clock/ss_125C_1v71_sample_6 | 28.2 | 28.7 | 0.5 |
| grainclk/clock/ss_125C_1v71_sample_7 | 28.3 | 28.9 | 0.6 |
| grainclk/clock/ss_125C_1v71_sample_8 | 28.4 | 29.0 | 0.6 |
| grainclk/clock/ss_125C_1v71_sample_9 | 28.4 | 29.1 | 0.7 |
| grainclk/clock/ss_125C_1v71_sample_10 | 28.7 | 29.3 | 0.6 |
| grainclk/clock/ff_m40C_1v89_sample_1 | 28.7 | 29.3 | 0.6 |
| grainclk/clock/ff_m40C_1v89_sample_2 | 28.9 | 29.5 | 0.6 |
| grainclk/clock/ff_m40C_1v89_sample_3 | 29.0 | 29.7 | 0.7 |
| grainclk/clock/ff_m40C_1v89_sample_4 | 29.1 | 29.8 | 0.7 |
| grainclk/clock/ff_m40C_1v89_sample_5 | 29.3 | 29.9 | 0.6 |
| grainclk/clock/ff_m40C_1v89_sample_6 | 29.3 | 29.9 | 0.6 |
| grainclk/clock/ff_m40C_1v89_sample_7 | 29.5 | 30.2 | 0.7 |
| grainclk/clock/ff_m40C_1v89_sample_8 | 29.7 | 30.4 | 0.7 |
| grainclk/clock/ff_m40C_1v89_sample_9 | 29.8 | 30.5 | 0.7 |
| grainclk/clock/ff_m40C_1v89_sample_10 | 29.9 | 30.5 | 0.6 |
| grainclk/sampler/tt_27C_1v80_sample_1 | 29.9 | 30.4 | 0.5 |
| grainclk/sampler/tt_27C_1v80_sample_2 | 30.2 | 30.7 | 0.5 |
| grainclk/sampler/tt_27C_1v80_sample_3 | 30.4 | 30.8 | 0.4 |
| grainclk/sampler/tt_27C_1v80_sample_4 | 30.4 | 30.9 | 0.4 |
| grainclk/sampler/tt_27C_1v80_sample_5 | 30.5 | 31.0 | 0.5 |
| grainclk/sampler/tt_27C_1v80_sample_6 | 30.6 | 31.0 | 0.4 |
| grainclk/sampler/tt_27C_1v80_sample_7 | 30.7 | 31.1 | 0.4 |
| grainclk/sampler/tt_27C_1v80_sample_8 | 30.8 | 31.2 | 0.4 |
| grainclk/sampler/tt_27C_1v80_sample_9 | 30.9 | 31.3 | 0.4 |
| grainclk/sampler/tt_27C_1v80_sample_10 | 31.0 | 31.4 | 0.4 |
| grainclk/sampler/ss_125C_1v71_sample_1 | 31.0 | 31.5 | 0.4 |
| grainclk/sampler/ss_125C_1v71_sample_2 | 31.1 | 31.5 | 0.4 |
| grainclk/sampler/ss_125C_1v71_sample_3 | 31.2 | 31.6 | 0.4 |
| grainclk/sampler/ss_125C_1v71_sample_4 | 31.3 | 31.7 | 0.4 |
| grainclk/sampler/ss_125C_1v71_sample_5 | 31.4 | 31.8 | 0.4 |
| grainclk/sampler/ss_125C_1v71_sample_6 | 31.5 | 31.9 | 0.4 |
| grainclk/sampler/ss_125C_1v71_sample_7 | 31.5 | 32.0 | 0.5 |
| grainclk/sampler/ss_125C_1v71_sample_8 | 31.6 | 32.1 | 0.5 |
| grainclk/sampler/ss_125C_1v71_sample_9 | 31.7 | 32.1 | 0.4 |
| grainclk/sampler/ss_125C_1v71_sample_10 | 31.8 | 32.2 | 0.4 |
| grainclk/sampler/ff_m40C_1v89_sample_1 | 31.9 | 32.4 | 0.5 |
| grainclk/sampler/ff_m40C_1v89_sample_2 | 32.0 | 32.5 | 0.5 |
| grainclk/sampler/ff_m40C_1v89_sample_3 | 32.1 | 32.7 | 0.6 |
| grainclk/sampler/ff_m40C_1v89_sample_4 | 32.1 | 32.7 | 0.5 |
| grainclk/sampler/ff_m40C_1v89_sample_5 | 32.2 | 32.7 | 0.5 |
| grainclk/sampler/ff_m40C_1v89_sample_6 | 32.4 | 32.9 | 0.5 |
| grainclk/sampler/ff_m40C_1v89_sample_7 | 32.5 | 33.0 | 0.5 |
| grainclk/sampler/ff_m40C_1v89_sample_8 | 32.7 | 33.1 | 0.5 |
| grainclk/sampler/ff_m40C_1v89_sample_9 | 32.7 | 33.2 | 0.5 |
| grainclk/sampler/ff_m40C_1v89_sample_10 | 32.7 | 33.3 | 0.6 |
| grainclk/sampler/tt_27C_1v80 | 32.9 | 33.3 | 0.4 |
| grainclk/sampler/ss_125C_1v71 | 33.0 | 33.4 | 0.4 |
| grainclk/sampler/ff_m40C_1v89 | 33.1 | 33.7 | 0.6 |

Last file 51.6 minutes after the first; 432 run-minutes in all.
