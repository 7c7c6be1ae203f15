# Charge pump: unit current above 5 uA

The model bench read a pump unit of 5.70 uA at tt_27C_1v80 against the 5 uA planned, and the loop gain at ff_m40C_1v89 came out 1.49 times nominal (design review, T3). Figures below are from the schematic.

## Cause

biasgen fed the pump through a W = 1 um copy of its W = 4 um master, meant as a 1:4 mirror. A DC operating point of biasgen into the input devices of the vco and the dtc and the pump at code 19 (a short deck outside the sign-off benches) gave:

| Output | tt_27C_1v80 | ss_125C_1v71 | ff_m40C_1v89 | Ratio to the master, tt |
|---|---|---|---|---|
| ib_vco (uA) | 19.94 | 15.97 | 25.03 | 1:1 |
| ib_cp (uA) | 5.27 | 4.14 | 6.73 | 1:3.78, for 1:4 |
| ib_dtc (uA) | 10.53 | 8.31 | 13.43 | 1:1.89, for 1:2 |

The narrow copy carried 5.4% more than a quarter of the master, and the dtc's W = 2 um copy 5.3% more than a half. The rest of the 14% is in the pump's pulsed reading. With the model bench's own pump deck (the charge of a wide pulse less that of a narrow one, code 19, vctrl 0.85 V) the unit at tt depends on the two pulse widths:

| Pulse widths (ns) | 0.25 / 0.75 | 0.75 / 1.5 | 1 / 3 | 3 / 6 |
|---|---|---|---|---|
| unit before (uA) | 5.70 | 5.75 | 5.50 | 5.46 |
| unit after (uA) | 5.39 | 5.46 | 5.19 | 5.14 |

In a 6 ns down pulse at tt after the change, the current rises over about 0.75 ns and then settles at 96.5 uA (5.08 uA a unit). The 0.25/0.75 ns difference reads 6% above that settled current, while the 1/3 and 3/6 ns pairs read within 2% of it. Why the short pulses read high is not found yet. Holding vctrl through 1 kOhm and 2.5 pF, setting reltol to 1e-4, or cutting the maximum step from 100 to 10 ps moved the 0.25/0.75 ns figure by less than 0.5%. The detector bench, which measures between offsets of 50 ps and 1 ns through the pfd, gives 4.88 uA a unit at tt after the change.

## Fix

- biasgen now gives the pump a whole copy of its master (W = 4, L = 1, 20 uA), the same device as the vco's copy.
- The pump's reference (rbn, xm1, xm2 and the closed switch xm6) is four DAC units at the old density, so each DAC unit mirrors exactly a quarter of it. The reference gate and cascode voltages are those of the old cell.
- The vco and dtc outputs are not touched. The dtc copy stays 5% above half the master, because every delay figure was measured at that current. The DC deck gives the same ib_vco and ib_dtc, to five digits, before and after, at the three corners. The oscillator bench at tt_27C_1v80 gives the same figures to six digits before and after (output_low 280.004 MHz, output_high 1726.16 MHz, kvco 0.4419 to 0.4945 /V). After the change it gives output_high 1364.76 MHz and band_overlap 7.267% at ss_125C_1v71 and output_low 393.576 MHz at ff_m40C_1v89, equal to the previous cell's figures in the project's Results table (1364.8 MHz, 7.27 % and 393.6 MHz). The delay bench was not run again, so the dtc rests on its unchanged bias current alone.
- biasgen draws 15 uA more from vdda.

ib_cp is now 19.83 uA at tt, 15.91 uA at ss and 24.83 uA at ff, so 4.96, 3.98 and 6.21 uA a unit. The spread over corners is the V/R of biasgen and follows the filter resistor, as before.

## Figures before and after

The rows below come from `signoff sim signoff/grainclk.toml BENCH --corner CORNER` on the schematic. The before runs used the cells of the previous commit.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| pump_unit_ua (model) | 5.70 | 5.38 | 4.29 | 4.14 | 7.20 | 6.64 |
| bw_min_mhz (model) | 1.73 | 1.64 | 1.39 | 1.35 | 2.02 | 1.88 |
| bw_max_mhz (model) | 3.21 | 3.06 | 2.45 | 2.37 | 3.76 | 3.49 |
| pm_min_deg (model) | 57.4 | 58.1 | 57.8 | 58.2 | 57.9 | 58.7 |
| static_error_ps, nominal (detector) | 19.4 | 19.3 | 25.1 | 23.8 | 13.6 | 13.3 |
| static_error_ps, worst of 10 samples (detector) | 45.9 | 46.7 | 63.9 | 65.6 | 34.4 | 36.4 |
| icp_up_ua / icp_dn_ua, code 19 (detector) | 97.9 / 98.9 | 92.5 / 93.0 | 78.6 / 77.9 | 75.6 / 74.9 | 123.7 / 127.0 | 113.9 / 116.6 |

The runs after the change are in build/signoff/pumpbias-model-tt, -ss and -ff and build/signoff/pumpbias-detector-tt, -ss and -ff, and those of the previous cell in the same names with before- after pumpbias-.

- The highest crossover, at ff_m40C_1v89, falls from 3.76 to 3.49 MHz, which leaves 0.51 MHz below the 4 MHz row. The lowest, at ss_125C_1v71, falls from 1.39 to 1.35 MHz.
- The phase margin rises by 0.4 to 0.8 degrees at every corner.
- The nominal static error, and the worst of the 10 samples, move by 2.0 ps or less at every corner. The worst sample at ss_125C_1v71 goes from 63.9 to 65.6 ps.
- The model's pump unit is still 8% above 5 uA at tt, from the short-pulse reading above. The settled current and the detector bench put the unit within 3% of 5 uA at tt.
