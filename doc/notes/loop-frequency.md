# Frequency error of the settled loop, averaged over each reference period

The lock rows ask that the output frequency, averaged over each reference
period, stay within 100 ppm over the last 16 reference cycles. The loop bench
prints the largest of those 16 per-period errors as freq_error_ppm, and the
error of their mean as freq_error_mean_ppm.

## Attempt 1

Run: loop bench, settling run (fitted ring and divider, every other block on
transistors), N = 19, F = 0xF000, 2 ns phase step, 75 reference periods, at
the three corners. Figures are in the table of the README.

The phase settles well inside its row (tens of picoseconds), and the mean of
the last 16 periods is within a few tens of ppm, but single periods reach 120
to 220 ppm. The detector error moves by 5 to 20 ps from one reference edge to
the next in the settled loop (the DTC's fine step is 8.6 ps at tt and 13.7 ps
at ss, rounded with first-order error feedback, and its coarse INL is 4 to
10 ps). Each detector error moves the ring's phase within the same period by
about 0.6 times itself (Icp R Kvco/f for the pulse through R, plus the charge
left on C2), so an error step of e gives about 0.6 e / 20 ns of frequency error
in that period: 3.4 ps is 100 ppm. Per-period frequency within 100 ppm thus
needs the deterministic detector error to vary by less than about 3 ps from
cycle to cycle.

## Attempt 2

The DTC and the code mapping were rebuilt for the edge-to-edge step:

- The coarse line is unary, 32 taps with equal loads, read through a balanced
  tree of identical 2:1 cells, so no tap sees a gate or stack that another
  does not (doc/notes/dtc-unary-line.md).
- The fine stage holds 63 unit MIM loads in binary groups, each unit with its
  own switch, at about 3 ps a step at tt.
- The fine part of the code is rounded to the nearest step instead of fed
  back, so the code error moves by at most one step from edge to edge
  (doc/notes/frac-datapath.md).
- G and K come from the DTC's mean fine and coarse steps measured at the
  corner (benches/dtc_steps.sp), and the ring is preset from a 2 us run of
  itself, because the band bank's open plates drift for microseconds
  (doc/notes/vco-band-plates.md).

Delay testbench, schematic: fine step 3.08 ps mean (4.01 ps largest), coarse
step 99.9 ps, DNL 0.93 ps and INL under 0.9 ps at tt_27C_1v80.

Run: loop_whole, the whole transistor loop with the datapath in Icarus, at
tt_27C_1v80, N = 19, F = 0xF000, from a 0.5 ns phase step through 50
reference periods (preset band 13, vctrl 0.797 V, gain 325.85, K 32.45,
preset error -287 ppm).

| Figure | Value |
|---|---|
| freq_error_ppm, worst of the last 16 periods | 80.7 |
| freq_error_mean_ppm | 29.9 |
| phase_error_ps | 43.7 |
| count_errors, sign_errors (last 10 periods) | 0, 0 |

The row is met. The last 16 periods average -30 ppm and scatter by about
±40 ppm around that. The mean is the tail of the loop's pole-zero doublet
after the step, which the model puts at 0.8 to 1 ps of phase a period (40 to
50 ppm) 30 to 40 periods after a 0.5 ns step. The scatter is the DTC's
rounding and INL seen through the proportional path. Ending the run five
periods earlier would have given 112 ppm, so the run length is part of the
margin.

## Attempt 3

Three repairs of the first loop's review came in together: the pump unit
centred on 5 uA (T3, doc/notes/chargepump-unit.md), the start with uic from
each block's own state and a secant second correction of the preset (T5 and
T2), and the clock gate in clkbuf. The DTC and the datapath are those of
attempt 2.

Run: loop_whole at tt_27C_1v80 on those cells, N = 19, F = 0xF000, from a
0.5 ns phase step through 50 reference periods (preset band 13, vctrl
0.79695 V, gain 325.955, K 32.464, preset error +7.3 ppm). 77,038 time points,
3,317 s of transient analysis, 4,360 s for the whole bench with 4 to 11 other
runs on the eight cores.

| Figure | Value |
|---|---|
| freq_error_ppm, worst of the last 16 periods | 101.3 (period 45) |
| freq_error_mean_ppm | 36.9 |
| phase_error_ps | 44.4 |
| count_errors, sign_errors (last 10 periods) | 0, 0 |
| model_error_pct, against the corner's pump, filter and Kvco | 28.4 |

The row is missed by 1.3 ppm. The pump change alone, with the earlier start,
gave 99.0 ppm in a run of its own. Read period by period, the run is still
settling: the detector error moves from -74 ps at period 21 to -41 ps at
period 49, vctrl falls by 1 mV over those periods, and every period from 21 to
33 lies between -98 and -133 ppm. In the last 16 the periods lie between +35
and -101 ppm around a mean of -37 ppm. The centred pump lowers the loop gain
by 5 to 7 % (model bench), which slows the tail of the pole-zero doublet, but
no run has separated that from the drift of the band plates
(doc/notes/vco-band-plates.md), so the cause of the slow tail is not found
yet.

CI's time does not allow the 50 periods any longer. The preset grew by a third
check run and the start run by the uic start, so loop_whole now takes about 75
minutes under load, and it starts about half an hour into the sign-off.
The bench is held to 40 periods. On the trajectory above, periods 24 to 39
give 133.4 ppm at worst and 66.8 ps of detector error. A run of the bench at
40 periods on the cells as committed (signoff sim, tt_27C_1v80, about 66
minutes with three loop bench runs beside it) gave exactly those figures,
133.42 ppm (mean 75.5 ppm) and 66.79 ps, so the phase row keeps its margin
and the frequency row stays in the pending list with this record. The next step is the band plates' bias, then a longer run once the
run's cost falls.

## Preset of the ring

The ring is preset from 2 us check runs of the ring alone
(doc/notes/vco-band-plates.md). One correction of the band search's vctrl by
its own Kvco, read from 40 ns runs, left -287 ppm at tt, -994 ppm at ss and
-20 ppm at ff. The preset now takes a second correction along the secant
through the first two check runs, and a third check run measures what is left
(preset_error_ppm).

| Corner | Band search's vctrl | One correction | Secant | Run |
|---|---|---|---|---|
| ff_m40C_1v89 | +3,755 ppm | -20.1 ppm | +39.7 ppm | build/signoff/loopfix-ff |
| ss_125C_1v71 | +15,180 ppm | -993 ppm | +17.5 ppm | build/signoff/loopfix-ss |

The check run reads 40 periods in its last 100 ns, and at ff the secant step
of 36 uV, worth 20 ppm, moved the reading by 60 ppm. About 50 ppm is
therefore the resolution of one reading, and the secant brings every corner to
within it. tt was not run with the secant.

## Why the settling run is still moving at period 20

The settling run of the loop bench at tt (cells as committed, 20 periods
after the 2 ns step) gives these detector errors at the reference edges:
3878, 2937, 2000, 2057, 1620, 933, 291, -119, -335, -427, -437, -411, -370,
-328, -286, -254, -230, -211, -193, -181 and -170 ps. The loop pulls the step
in within about seven periods, overshoots to -437 ps and then creeps back with
a time constant of about ten periods. The creep is 11 to 40 ps a period, which
is 550 to 2,000 ppm, and the worst period of the last 16 falls in the pull-in,
so the run gives 35,704 ppm and 933 ps.

The comparison model built from the same corner's pump unit (5.38 uA), filter
fit (8.48 kOhm, 38.2 pF, 2.54 pF) and Kvco (493 MHz/V) shows the same shape
from the same 2 ns step: an overshoot to -330 ps at the eighth edge and a tail
at the filter's zero (R C1 = 324 ns). The tail is the loop's own step response
and not a fault of a block. Read with the rows' windows, the model needs the
run lengths below, and the transistor run's tail is about 1.3 times the
model's.

| Periods after the step | Worst period of the last 16 (ppm) | Largest error of the last 16 (ps) |
|---|---|---|
| 20 | 10,360 | 331 |
| 30 | 691 | 171 |
| 40 | 289 | 81 |
| 50 | 138 | 39 |
| 60 | 66 | 19 |
| 80 | 15 | 4 |

From a 2 ns step the rows can only be met after about 60 periods, three
times the settling run that CI's time allows. The loop_whole bench starts from
0.5 ns, so its tail is a quarter of the size, and the same model gives 72 ppm
at 40 periods where the transistors give 133.4 ppm. The remaining difference
between the two is not explained yet.

`make loop-long CORNER=...` runs the loop bench with a 70-period settling run,
outside CI.

## loop_whole on the present cells

The ring's bias was rebuilt for flicker (note "vco: flicker noise"), the DTC's
schematic lost its wire estimates, and loop_whole is held to 36 periods for
CI's time. The last whole sign-off run before this commit gave 172.9 ppm at
worst over the last 16 periods (mean 91.2 ppm), 74.5 ps of detector error and
0 count errors at tt_27C_1v80, so lock_typical_phase is met and
lock_typical_frequency stays in the pending list. Its comparison against the
model of the run's own pump, filter and Kvco (550 MHz/V) gave 34.4 %.

## Attempt 4

The review of the third landing found that the pump's code stepped to N only
15 ns before the first governed edge, so the first corrections were lost and
arrived late (design review U1). The loop now rests six reference periods
with the pump at code N before the reference steps by 0.5 ns (note "Loop
start-up in the transistor runs"), and the two-run form is retired, so the
row reads loop_whole at every corner. The comparison model at each corner's
values needs 31 (tt), 34 (ss) and 36 (ff) periods after the step before its
last 16 meet 100 ppm, so the run lasts 40 periods after it.

Run: loop_whole as committed (signoff sim, schematic), N = 19, F = 0xF000.

| Figure | tt_27C_1v80 | ss_125C_1v71 | ff_m40C_1v89 |
|---|---|---|---|
| freq_error_ppm, worst of the last 16 periods | 148.7 | 118.5 | 93.0 |
| freq_error_mean_ppm | 53.1 | 68.3 | 41.3 |
| phase_error_ps | 57.9 | 111.4 | 25.7 |
| count_errors, sign_errors | 0, 0 | 0, 0 | 0, 0 |
| undershoot after the step, run and model | -142.4, -129.0 ps | -183.0, -170.5 ps | -120.1, -111.3 ps |
| error at the last edge, run and model | -40.0, -23.5 ps | -87.6, -40.4 ps | -13.3, -6.6 ps |

The row is met at ff and missed at tt and ss. The bench is held to 28
periods after the step for CI's time (note "Cost of the transistor loop"),
where the same waveforms give 245.9, 456.0 and 272.3 ppm. At 28 periods after the step
the same cells gave 225.0, 448.0 and 240.0 ppm, and the model predicts 200,
415 and 238 ppm there, so the shortfall at 28 periods was the run's length.
At 40 periods the transistor loop is still recovering from an undershoot
deeper than its model's, and most of its last periods run slow (at tt 13 of
the 16 lie between -37 and -149 ppm). The loop's tail is slower than the
model's for a cause not found yet. Two candidates stand: the band plates,
which drift the ring by about 0.6 ppm/ns after 2 us, and the rest before the
step, which still carries the pump's turn-on transient (the detector error at
the six rest edges moves between -52 and +85 ps). The row stays in the
pending list with this record.

doc/plots/lock_transient.png shows the tt run of this attempt (loop_whole,
signoff sim, 40 periods after the step, schematic) against its comparison
model, from the step edge on; the rest periods before it are drawn too.

## Attempt 5

Two blocks changed under the loop: the band-bank plates are tied to their
ring nodes (doc/notes/vco-band-plates.md), and the DTC's line now runs from an
internal input held until the edge reaches the dummy tap, with its load window
waiting for in, that input and tail (doc/notes/dtc-load-window.md). The bench
is unchanged (28 periods after the 0.5 ns step). Two signoff sim runs of
loop_whole at tt_27C_1v80, on the schematic, separate the two changes:

| Figure | Tied plates, earlier DTC | Tied plates, redesigned DTC |
|---|---|---|
| freq_error_ppm, worst of the last 16 periods | 242.9 | 68.3 |
| freq_error_mean_ppm | 145.6 | 1.0 |
| phase_error_ps | 80.2 | 25.8 |
| count_errors, sign_errors | 0, 0 | 0, 0 |
| model_error_pct | 23.9 | 18.8 |
| loop_delay_ns | 2.07 | 2.32 |
| Run | build/verify/lw-vco-tt | build/verify/lw-all-tt |

The tied plates alone left the tail as it was (245.9 ppm in the last whole
run). With the redesigned DTC the slow tail is gone and the row is met at tt
28 periods after the step. Which part of the DTC's change removed it (the load
window, the line drive or the slower fine and coarse bias) was not separated.
The runs at ss and ff come from the whole sign-off of this commit.

## Attempt 6

The review of the fourth landing found the lock figures at tt belonging to a
transient of the bench (design review V3). The loop deck now starts the DTC's
line drive and load window idle, the loop rests twelve reference periods
before the 0.5 ns step and runs 40 periods after it, and the preset takes its
secant over a fixed 5 mV span (note "Cost of the transistor loop"). The pump
still stepped from code 0 to N 15 ns before the first governed edge, with its
bias from an operating point at code 0.

Runs: `signoff sim signoff/grainclk.toml loop_whole`, schematic, N = 19,
F = 0xF000 at three corners and four more words at tt, with the eight runs
side by side on eight cores. The figures are from the runs' printed lines
(logs in build/s); the run folders were not kept.

| Figure | tt 19, 0xF000 | ss 19, 0xF000 | ff 19, 0xF000 | tt 11, 0x0400 | tt 13, 0x5555 | tt 15, 0xA000 | tt 17, 0x028F |
|---|---|---|---|---|---|---|---|
| freq_error_ppm | 135.8 | 99.1 | 114.1 | 237.0 | 186.8 | 108.9 | 114.3 |
| freq_error_mean_ppm | 51.0 | 55.4 | 42.2 | 121.7 | 90.6 | 67.9 | 58.0 |
| phase_error_ps | 48.3 | 63.2 | 22.9 | 70.3 | 63.8 | 48.6 | 48.3 |
| count_errors, sign_errors | 0, 0 | 0, 1 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| model_error_pct | 16.3 | 16.5 | 16.1 | 39.6 | 12.4 | 10.9 | 14.8 |
| rest error, mean of the last eight (ps) | -46.6 | -20.1 | -29.0 | 28.2 | -20.6 | -30.1 | -43.9 |
| static offset of the detector deck (ps) | -16.3 | -21.6 | -4.3 | -18.2 | -17.8 | -14.9 | -16.2 |

The run at N = 10, F = 0xE000 stopped before its loop: its start run ended
at 88 ns with only two feedback edges, because the divider counted 31 output
cycles in its second period after reset (divided edges at 17.4 and 74.4 ns)
before the datapath's ratio took over. The start run now holds two periods of
the divider's longest ratio.

The rest was not at rest. At tt the errors of the first governed edges ran
-18, 30, 64, 44, -4, -47 ps, and vctrl fell by 1.9 mV in the period after the
pump's code stepped to N (4.9 mV at ss), so the ring ran 2,560 ppm slow
(3,115 ppm at ss). The code step itself moves vctrl: the DAC's source nodes
change state under the output cascodes. The twelve periods then end on the
tail of that transient, 30 ppm a period at tt, and the step's own tail adds
to it, so the last 16 periods still creep (at tt the error moves from -46 to
-29 ps over them). The ss sign error is one event of -25 to -37 ps beyond the
offset, against which the creeping vctrl moved the wrong way.

The fix that follows is the architecture's own start: the pump at code N
from its own operating point, with no step of its code, and the reference's
first two edges placed on the two feedback edges that precede the governed
ones, so the detector rests from the first edge on (attempt 7).

## Attempt 7

The pump now sits at code N from its own operating point (the bias deck is
solved at the run's code), the reference's first two edges are placed on the
two feedback edges that precede the governed ones, and the pfd starts idle.
A 100 ns trial showed why the pfd had to be set: from 0 V its dynamic nodes
put out an up and a down pulse of about 60 ps in the first 50 ps, which
moved vctrl by 1.3 mV before the first edge (build/s2/short). With it set,
vctrl stays within 0.02 mV of its preset until the first edge.

Runs: as in attempt 6, with the word N = 10, F = 0xE000 added (logs in
build/s3, the tt run folders kept as build/s3/keep-tt-N-F).

| Figure | tt 19, 0xF000 | ss 19, 0xF000 | ff 19, 0xF000 | tt 10, 0xE000 | tt 11, 0x0400 | tt 13, 0x5555 | tt 15, 0xA000 | tt 17, 0x028F |
|---|---|---|---|---|---|---|---|---|
| freq_error_ppm | 135.5 | 101.9 | 113.3 | 275.1 | 226.2 | 180.4 | 103.4 | 118.2 |
| freq_error_mean_ppm | 49.7 | 52.6 | 40.3 | 158.0 | 116.2 | 90.6 | 67.1 | 58.2 |
| phase_error_ps | 49.1 | 62.7 | 23.0 | 89.5 | 68.3 | 62.8 | 48.5 | 48.2 |
| count_errors, sign_errors | 0, 0 | 0, 1 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| model_error_pct | 14.1 | 8.8 | 18.1 | 15.8 | 15.3 | 12.8 | 17.6 | 15.6 |
| rest errors, least and most (ps) | -46.1, -19.4 | -47.9, -24.5 | -34.6, -6.6 | -32.9, -12.4 | -23.6, -19.6 | -39.5, -20.7 | -48.2, -18.0 | -50.2, -19.2 |
| rest error, mean of the last eight (ps) | -41.8 | -44.6 | -29.4 | -25.9 | -20.9 | -32.1 | -43.5 | -43.4 |
| static offset of the detector deck (ps) | -16.3 | -21.6 | -4.3 | -18.3 | -18.2 | -17.8 | -14.9 | -16.2 |
| CPU time of the whole bench (min) | 34.8 | 30.9 | 39.4 | 32.2 | 31.5 | 32.5 | 32.7 | 33.8 |

The rest is now a rest: no transient at the pump's start, and the errors
move only from the static offset where the reference was placed towards the
loop's own resting point, which lies 4 to 27 ps earlier and depends on the
word. At ss the errors of the last ten periods sit at -45 to -53 ps, 24 to
32 ps from the detector deck's offset but within 9 ps of the loop's rest,
and the one event judged wrong (-45.9 ps) moved vctrl by +1 uV, which is
the loop at rest, not a pump acting the wrong way. The sign check now takes
the rest's mean as its zero, and the count against the deck's offset is
printed beside it (sign_errors_deck_offset).

What is left of the frequency row is the step's own tail. At N = 10,
F = 0xE000 the error undershoots to -128 ps 17 periods after the step and
recovers by about 4 ps a period (200 to 300 ppm) for the next ten periods;
at 40 periods after the step the last 16 still hold one period of 275 ppm.
The comparison model follows the run within 9 to 18 %, so the tail is the
loop's, with its zero at 0.5 MHz (R C1 of 16 reference periods). The bench
therefore runs 60 periods after the step (attempt 8), which costs about 10
more CPU-minutes a corner and stays inside the budget's 75.

## Attempt 8

The bench of attempt 7, run for 60 periods after the step instead of 40
(logs in build/s4, the tt run folders as build/signoff/loop_whole-tt-N-F;
the N = 19 one is `make run`). CPU time is the whole bench, preset included.

| Figure | tt 19, 0xF000 | ss 19, 0xF000 | ff 19, 0xF000 | tt 10, 0xE000 | tt 11, 0x0400 | tt 13, 0x5555 | tt 15, 0xA000 | tt 17, 0x028F |
|---|---|---|---|---|---|---|---|---|
| freq_error_ppm | 89.2 | 50.2 | 108.0 | 87.6 | 146.6 | 54.2 | 52.1 | 37.4 |
| freq_error_mean_ppm | 13.1 | 17.7 | 2.7 | 22.8 | 57.4 | 15.4 | 14.3 | 3.7 |
| phase_error_ps | 32.3 | 42.5 | 12.0 | 35.2 | 38.0 | 33.3 | 26.5 | 28.5 |
| count_errors, sign_errors | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| sign errors against the deck's offset | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| model_error_pct | 14.1 | 8.8 | 18.1 | 15.8 | 15.4 | 12.7 | 17.6 | 15.6 |
| loop_power_mw | 4.06 | 3.30 | 4.71 | 3.14 | 3.04 | 3.41 | 3.48 | 3.75 |
| CPU time (min) | 43.6 | 37.8 | 53.2 | 38.7 | 38.6 | 39.2 | 43.6 | 44.7 |
| wall time, eight runs on eight cores (min) | 44.3 | 38.7 | 53.7 | 39.7 | 39.5 | 40.2 | 44.4 | 45.7 |

lock_typical_frequency is met at tt, and lock_frequency at tt and ss. At ff
the loop has settled: the mean over the last 16 periods is 2.7 ppm and the
detector error stays between -3 and -12 ps. One period reads 108 ppm, where
the detector error steps by 6 ps from one edge to the next (-9.1 to -3.1 ps)
at a change of the DTC's code, and the pump's answer to that step moves the
output by 2.2 ps in one period. That is the DTC's step-to-step error, not the
loop's settling: at 40 periods after the step the same corner read 113 ppm.
The row stands in the pending list at ff. The fix lies in the DTC (an even
line and fine code, the work that the leaf gating of design review V4 and
the tap-by-tap INL of V5 take up), not in the bench.

At N = 11, F = 0x0400 the 146.6 ppm is also not the step's tail. The
fractional offset there is 781 kHz, inside the loop's bandwidth, so the loop
follows what the DTC's preset gain leaves of the residue's sawtooth (the
loop runs without LMS, at the gain from the DTC's measured steps). The
lock rows are judged at N = 19, F = 0xF000.

## Attempt 9: the extracted DTC with its leaves gated

The same bench on the extracted DTC (the dtc's layout key given, its leaves
gated by a one-hot disable, doc/notes/dtc-layout.md), in the clean-clone CI
run of commit 87676b4. The loop deck starts the DTC's selection tree, output
and leaf-disable lines idle, and the bias-point deck shunts every node with
1 Tohm.

| Figure | tt_27C_1v80 | ss_125C_1v71 | ff_m40C_1v89 |
|---|---|---|---|
| freq_error_ppm (largest of 16 periods) | 78.9 | 59.0 | 133.3 |
| freq_error_mean_ppm | 12.5 | 16.5 | 2.8 |
| phase_error_ps | 35.0 | 51.7 | 14.9 |
| count_errors, sign_errors | 0, 0 | 0, 0 | 0, 0 |
| model_error_pct | 12.5 | 7.8 | 16.3 |

lock_frequency is met at tt and ss. At ff the loop has settled, but its
largest period reads 133 ppm, against 108 ppm on the schematic DTC in
attempt 8: the detector error over the last 17 edges runs from -14.9 to
-0.8 ps and moves by up to 8 ps from one edge to the next, so single periods
swing by -106 to +133 ppm around a mean of 2.8 ppm. That is the DTC's error
from code to code at the preset gain (the bench runs without LMS), which the
coarse DNL of 2.3 ps and INL of 4.4 ps and the fine INL of 4.6 ps at ff
(delay bench) leave. The row stays in the pending list at ff.

## Attempt 10: the fine array drawn alike

The same bench at ff_m40C_1v89 on the extracted DTC with the fine units
drawn alike (every fine step within 1.5 ps of the mean at trtol 1, dtc_dnl
1.85 ps at ff; doc/notes/dtc-layout.md), run loop-ff-a10 with
`signoff sim`, five to seven other runs on the machine.

| Figure | ff_m40C_1v89 |
|---|---|
| freq_error_ppm (largest of 16 periods) | 134.4 |
| freq_error_mean_ppm | 4.5 |
| phase_error_ps | 11.9 |
| count_errors, sign_errors | 0, 0 |
| model_error_pct | 16.2 |
| loop_power_mw | 4.97 |

The clean-clone CI run of 74ffa5a, on the same layout, gave the same figures
at ff to the last digit, and 70.4 and 72.0 ppm at tt and ss (mean 8.4 and
14.2 ppm, phase error 33.6 and 51.7 ps, model error 11.9 and 7.4 %).

The row did not move. The word N = 19, F = 0xF000 walks the residue down by
1/16 of an output period each reference period, so the detector error
repeats every 16 edges. Folded over the last 32 edges, the two runs of the
pattern agree within 2 to 4 ps (the loop still pulls the mean in by about
3 ps over 16 periods), and the pattern is the same in both: about -15 to
-11 ps for most residues, with two neighbouring residues 5 to 7 ps later
(-7.2 and -4.8 ps in the last run) and one 3 ps later. The largest period
follows the 9 ps step back from the second of these to the next residue.
A fixed error at a few codes, not a sawtooth over the whole residue, is
what the DTC's INL at those codes leaves, and the preset gain, which comes
from two codes 63 fine steps apart read on their second pulse, would give
a ramp instead. The row stays in the pending list at ff; the codes behind
the two late residues were not read out, because the bench saves only the
loop's own vectors.
