# Model of the loop run, built from the corner's blocks

## What was seen

The loop bench compared its run with a phase-domain model built from nominal
values: 5 uA a pump unit, R 8.4 kOhm, C1 37.8 pF and C2 2.5 pF. The model bench
measures the pump unit at 5.70 uA at tt, 4.29 uA at ss and 7.20 uA at ff, and R
from 7.07 to 10.18 kOhm over the corners. At ff the nominal model and the
corner's own model differ by 23% in their step response, so model_error_pct
measured the spread of the blocks as much as the agreement of the loop with
its model (design review T1). The whole transistor loop at tt gave 24.8%
against the nominal model.

## Fix

The loop bench now builds its comparison model from what it measures at the
corner, with the model bench's own decks and fits:

- the pump unit from the pump's up and down charge at the loop's code N
  (pump_currents, pump_unit);
- R, C1 and C2 from the filter's admittance at three frequencies
  (filter_measured);
- Kvco from the ring that the run uses. In the settling run the ring is the
  fitted d_osc, which interpolates its table linearly, so Kvco is the slope of
  the table's segment at the preset vctrl, scaled as the table is. The whole
  transistor loop takes the band search's Kvco at the preset (two 40 ns runs
  20 mV either side).

The bench prints the values it used as model_pump_unit_ua,
model_filter_r_kohm, model_filter_c1_pf, model_filter_c2_pf and
model_kvco_mhz_per_v. The pump and filter decks take a few seconds and run
beside the preset's check runs.

| Corner | Pump unit | R | C1 | C2 | Run |
|---|---|---|---|---|---|
| ff_m40C_1v89 | 7.20 uA | 7.07 kOhm | 33.8 pF | 2.24 pF | build/signoff/loopfix-ff |
| ss_125C_1v71 | 4.29 uA | 10.18 kOhm | 42.8 pF | 2.85 pF | build/signoff/loopfix-ss |

Against these models the settling run gave model_error_pct of 20.2% at ff (Kvco 553.6 MHz/V) and 22.1% at ss (387.0 MHz/V), over a run held to 20 periods. tt was not run.

## Whole loop at every corner

model_agreement now reads loop_whole at every corner. The comparison model
takes:

- the pump current measured at code N and the preset vctrl, where the loop
  locks (pump_unit_locked_ua), not at the pump deck's 0.85 V;
- Kvco from the secant through the two 2 us check runs of the preset, read
  after the ring has settled, in place of the band search's 40 ns runs;
- the filter fit of the corner, as before;
- the loop's delay, measured in the run as the mean time from the ring clock
  edge that ends the divider's count to the detector's fb edge over the
  settled window (loop_delay_ns: 2.07 ns at tt, 2.60 ns at ss, 1.68 ns at ff).

The attempts so far, each on the whole transistor loop from a 0.5 ns step:

| Attempt | Run | tt | ss | ff |
|---|---|---|---|---|
| 1, corner values (pump at 0.85 V, band-search Kvco), pump code stepped 15 ns before the step | landed cells, 36 periods from the first edge | 34.4 % | 35.0 % | 18.5 % |
| 2, six periods at rest with the pump at code N before the step, pump at the locked vctrl, settled Kvco, loop delay | 28 periods after the step (signoff sim, schematic) | 28.0 % | 36.1 % | 13.6 % |
| 3, as 2, the model's error taken from the detector's static offset | the same runs, recomputed from their waveforms | 17.6 % | 26.0 % | 11.5 % |
| 3, run again with the reference placed 75 ps earlier and 40 periods after the step | loop_whole, signoff sim | 17.6 % | 25.4 % | 11.0 % |
| 3, the same runs read at the bench's 28 periods after the step | the same waveforms cut at the 28-period stop | 18.3 % | 26.4 % | 11.3 % |

Attempt 3 corrects the comparison itself. The model settles to zero error,
while the loop settles to the detector's static offset (-16.1 ps at tt,
-19.9 ps at ss, -3.7 ps at ff from the detector deck at code N and the
preset vctrl). Against a 0.5 ns step that offset is 3 to 4 % of the step, and
it counted in every period of the comparison. The model now starts from the
step edge's error less the offset and adds the offset back.

What is left has the same shape at every corner. The transistor loop undershoots
deeper than its model (-134.8 ps against -110.0 ps at tt, -174.7 ps against
-133.4 ps at ss, -112.4 ps against -97.3 ps at ff), and then recovers more
slowly (at the last edge -97.6 ps against -47.5 ps at ss). Its pre-step rest was not at rest either:
the first governed edge saw -92.3 ps where -16.1 ps was asked for, and six
periods left part of that transient in the filter when the step came. The
feedback edge itself came within 2 ps of where the start run had put it; the
reference was late, because its source starts a 150 ps ramp at its delay and
crosses half supply 75 ps after it, which the placement no longer allowed for.
The placement now takes the 75 ps off, and the runs were made again. The model
starts from the filter voltages measured at the step edge, taken against
their values over the last period, and those are still moving at the end of
the run (vc1 falls by about 0.09 mV a period at tt). The ring
itself drifts as well: run alone at the preset, its frequency rose from
+7.3 ppm at 2.0 us to +855 ppm at 3.5 us (two runs of benches/ring_check.sp
at tt, 2.0 and 3.5 us long, band 13, 0.9066 V), which the band bank's open
plates explain (note "vco: open band-bank plates drift for microseconds"),
though no run has isolated them. Which of these sets the deeper
undershoot at ss is not found yet.

## Attempt 4: the preset's secant span

In the clean-clone sign-off run on the redesigned DTC and tied plates the
model error at ss_125C_1v71 rose to 97.9 %. Its comparison model took a secant
Kvco of 3870 MHz/V, against 624 MHz/V at tt, because the preset's second ring
check sat only 16 uV from the first (the band search's Kvco corrected a
-7.7 ppm error), and the two check runs differed by 62 ppm, far more than 16 uV
moves the ring.

We tried spacing the second check at least 5 mV from the first, which moves
the ring by about 3 MHz, together with starting the DTC's line drive and load
window idle in the loop deck (doc/notes/dtc-operating-point.md). In the
clean-clone sign-off run of that version (killed once the tt and ss loop runs
had ended) the secant came to 540 MHz/V at tt and 491 MHz/V at ss, and the
model error to 16.2 % at tt and 18.8 % at ss, both met. The lock figures got
worse, though: 272.8 ppm and 79.0 ps at tt (68.3 ppm and 25.8 ps before),
472.0 ppm and 103.7 ps at ss (266.6 ppm and 33.9 ps before), with the rest
error before the step at -46.6 ps at tt and +17.7 ps at ss. Both changes were taken
back before their cause was read, and the loop bench is again the one of the
earlier run.

The two tt runs' waveforms (loop.wrdata of both clean-clone runs) show where
the difference lies. The detector errors of the six periods at rest before the
step were:

| Loop deck | Errors at rest before the step (ps) | Error at the step edge | Last five errors |
|---|---|---|---|
| DTC latches from 0 V (committed) | -911, -685, -418, -205, -54 | 549 ps | -26, -19, -17, -19, -17 |
| DTC latches started idle | 30, 63, 44, -6, -47 | 440 ps | -49, -44, -39, -40, -40 |

With the latches from 0 V the rest is not at rest: the first governed edges
come about 900 ps off and vctrl swings from 974.9 to 945.0 mV and back before
the step. With the latches idle the rest stays within 63 ps, and after the
step the error undershoots to -129 ps and creeps back to -40 ps by the end,
against a static offset of -16.1 ps, with vctrl still falling by about
0.05 mV a period. The preset's vctrl differs by 4 uV between the two runs, so
the secant span does not make the difference. The committed deck's tt figure
(68.3 ppm, met) therefore comes with a pre-step transient of the bench, as
finding U1 warns, and the step response from a settled rest reads 272.8 ppm
in the last 16 periods. Neither change is in this commit yet
(loop_rest_start in the pending list).

## Attempt 5: the model referred to the loop's rest

The comparison model now takes its end point from the loop itself: the mean
detector error and the mean C1 and vctrl voltages over the last eight of the
twelve rest periods before the step, which a phase step leaves unchanged. It
starts from the filter voltages at the step edge less those means, and adds
the rest error back. The load that the ring's V-to-I input, the idle pump and
the wire put on vctrl is measured at the preset by an AC deck
(benches/vctrl_load.sp at 10 MHz) and added to C2: 125.1 fF at tt, 131.6 fF
at ss and 124.5 fF at ff, 5 % of C2. The pump current at the locked vctrl,
the preset's secant Kvco (now over a fixed 5 mV span) and the measured loop
delay stay as in attempt 3. The comparison covers the first 40 periods after
the step.

| Run (note "Loop frequency") | tt 19, 0xF000 | ss | ff | tt, other words |
|---|---|---|---|---|
| attempt 6 of the frequency note, pump code stepped before the rest | 16.3 % | 16.5 % | 16.1 % | 10.9 to 39.6 % |
| attempt 7, pump at code N from its operating point, pfd idle | 14.1 % | 8.8 % | 18.1 % | 12.8 to 17.6 % |

model_agreement is met at every corner and at the five other words at tt in
attempt 7. The 39.6 % at N = 11, F = 0x0400 in attempt 6 came from its rest:
the pump's code step left that run 28 ps late when the step came, and the
model took that as the end point. What is left has the shape of the earlier
attempts: the transistor loop undershoots a little deeper than its model and
its tail is slower.
