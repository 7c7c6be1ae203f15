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
