# grainclk datasheet

grainclk is a fractional-N clock generator for per-tile clocks in SKY130 at
1.8 V. It multiplies a 50 MHz reference to f_out = 50 MHz × (N + F/65536), N
from 10 to 19 and F a 16-bit fraction, between 0.5 and 1.0 GHz. A DTC in the
feedback path cancels the fractional error before the detector.

Every figure below names the run that made it and whether it comes from the
schematic (transistors with estimated wire loads), the model, or an extracted
layout. No block has been drawn yet, so nothing is from an extracted layout.
Figures of `signoff run` are in `spec/table.md` of its output folder; the
figures here were read from the named `signoff sim` runs.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdda, vssa | supply | 1.8 V analog |
| ref_in | input | 50 MHz reference |
| clk_out | output | tile clock into 200 fF |
| refbuf | output | buffered reference, clock of the logic's reference domain |
| fb | output | DTC output, clock of the logic's fb domain |
| sign | output | bang-bang sampler decision, 1 when fb is early |
| p[4:0] | input | divider ratio, 8 to 31, taken at the divider's edge for the period after next |
| c[4:0], f[5:0] | input | DTC coarse tap (0 to 31) and binary fine count (0 to 63) |
| t[5:0] | input | sampler threshold trim, code 32 nominal |
| b[3:0] | input | oscillator band, higher is faster |
| cp[4:0] | input | pump current in 5 µA units, set to N |
| preset | input | ties vctrl to the preset level (about 0.84 V) |

The logic, `rtl/grainclk_ctrl.sv` with its register port, rst_n, locked and
lock_lost, drives these controls and the clock gate (`doc/logic.md` gives its
registers, states and crossings). In the transistor loop runs the fractional
datapath `rtl/grainclk_frac.sv` drives p, c and f, and the analog controls are
held at their preset values.

## Blocks at the typical corner

| Block | Figure | Value | Source |
|---|---|---|---|
| vco | band range over 0.5 to 1.2 V | 280 to 1726 MHz | schematic, oscillator bench, tt_27C_1v80 |
| vco | Kvco/f over bands and window | 0.442 to 0.494 /V | schematic, oscillator bench, tt_27C_1v80 |
| vco | least band overlap | 13.2 % | schematic, oscillator bench, tt_27C_1v80 |
| clkbuf | duty at 1.0 GHz into 200 fF, 10 mismatch samples | 48.92 to 50.61 % | schematic, clock bench, tt_27C_1v80 |
| clkbuf | supply at 1 GHz into 200 fF, output gate open | 1.47 mW | schematic, clock bench, tt_27C_1v80 |
| pfd | reset delay | 0.390 ns | schematic, detector bench, tt_27C_1v80 |
| chargepump | static phase error, worst of 10 samples | 46.7 ps | schematic, detector bench, tt_27C_1v80 |
| chargepump | Icp up and down, code 19 at 0.85 V | 92.5 and 93.0 µA | schematic, detector bench, tt_27C_1v80 |
| dtc | coarse range, mean fine step, fine span, DNL | 3.10 ns, 3.08 ps, 1.93 coarse steps, 0.93 ps | schematic, delay bench, tt_27C_1v80 |
| bbpd | trim half span, wrong signs over 10 samples | 198.9 ps, 0 | schematic, sampler bench, tt_27C_1v80 |
| loop | worst period frequency error of the last 16, detector error and analog supply, N = 19, F = 0xF000, 0.5 ns step, 50 periods | 101.3 ppm, 44.4 ps, 3.37 mW | whole transistor loop, loop_whole bench, tt_27C_1v80 (attempt 3 in doc/notes/loop-frequency.md) |

Each row of the specification is judged at every corner by `signoff run`; the
corner figures are in the notes of each block under `doc/notes/`.

## Loop, from the model

The model bench (`grainclk/model_bench.py`) measures at each corner the band
table (16 bands at 0.5, 0.85 and 1.2 V), the pump current from pulses at code
19 (benches/pump_unit.sp), the loop filter from an AC run at three frequencies
(benches/filter_ac.sp) and the DTC's steps and INL (benches/dtc_inl.sp, two runs
of six codes with every tap node read), and fits the phase-domain
model to them. Each column is one `signoff sim` run of the model bench on the
schematic's blocks. The bandwidth and margin rows are from runs with the pump
as committed (doc/notes/chargepump-unit.md); the other rows at ss and ff are
from runs before the pump was centred, and the tt column from a run of the
cells as committed. The hop settling row is from runs of the cells as committed
with the hop windows on each side of the band (doc/notes/hop-band-window.md).

| Figure | tt_27C_1v80 | ss_125C_1v71 | ff_m40C_1v89 | Source |
|---|---|---|---|---|
| bandwidth over every word | 1.64 to 3.06 MHz | 1.35 to 2.37 MHz | 1.88 to 3.49 MHz | model |
| phase margin, least over words | 58.1 deg | 58.2 deg | 58.7 deg | model |
| hop settling to 100 ppm, 3 % hops with the band decision | 1.22 us | 1.64 us | 0.90 us | model |
| hop that changes band, search and acquisition | 11.64 us | 12.18 us | 11.20 us | model |
| reset to lock, worst word | 17.36 us | 17.36 us | 17.36 us | model |
| DTC fine and coarse step | 3.12 and 100.0 ps | 4.86 and 130.2 ps | 1.93 and 77.7 ps | schematic, INL deck |
| DTC INL, coarse and fine, against their lines | 1.07 and 2.18 ps | 1.79 and 1.51 ps | 0.74 and 1.81 ps | schematic, INL deck |
| DTC gain error before and after LMS, N = 19, F = 0xF000 | 1.39 % to 0.018 % | 57.9 % to -0.034 % | -37.2 % to 0.006 % | model, measured fine step |
| LMS, enable to the last gear | 143.4 us | 153.6 us | 179.2 us | model |
| worst fractional spur over the spur words | -50.0 dBc (N = 18, F = 36864, 3.13 MHz) | -46.4 dBc (N = 19, F = 65523, 2.06 MHz) | -50.6 dBc (N = 16, F = 34816, 1.56 MHz) | model, schematic INL |

The LMS follows the logic's calibration (grainclk_lms): G starts at 6,500 fine
steps per reference period, within 3,000 to 14,000, and its step falls from 8 to
1/64 fine step through ten gears, each shifted at a reversal of the sign sum
between 256-decision windows. The gain error after LMS is the mean over the
last 2,048 of 17,408 cycles. The model learns G alone and takes K as learned.

The spur takes the coarse INL from the tap nodes and the selection tree's part
from taps 16 and 31 (1.9 ps at tt, 3.6 ps at ss, almost all of it in the top
select level). The row is met on the schematic's INL at every corner. The
specification asks for the INL of the extracted layout, which comes with the
drawn DTC.

The margin is that of the exact sampled loop, with the pump charge landing at
the reference edge. The same loop with a plain half-period delay gives 47.6 to
50.2 deg, and the few nanoseconds of divider and DTC delay (2 to 4 deg at
crossover) are not in the model. The random jitter is estimated from the noise
runs of the ring and the reference path on the schematic, as an estimate
from device noise and sensitivities: 26.68 ps at tt (ring 26.64 ps, reference
path 1.17 ps, filter resistor 0.63 ps), above the 15 ps limit, because flicker
of the ring's starving bias puts its 1/f^3 corner near 119 MHz
(`doc/notes/noise-runs.md`, `doc/notes/vco-flicker-noise.md`).
