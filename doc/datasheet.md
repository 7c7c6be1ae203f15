# grainclk datasheet

grainclk is a fractional-N clock generator for the per-tile clocks of a
many-core processor, in SKY130 at 1.8 V. From a shared 50 MHz reference it
makes a tile clock of f_out = 50 MHz × (N + F/65536), N from 10 to 19 and F a
16-bit fraction (763 Hz steps), between 0.5 and 1.0 GHz. It is a type-II
charge-pump loop around a three-stage current-starved ring with 16 bands. A
first-order accumulator switches the divider between N and N+1, and a
digital-to-time converter (DTC) delays each divided edge by the accumulator
residue, so the detector sees almost none of the fractional error. A
bang-bang sampler gives the sign of what is left, and an LMS calibration
learns the DTC's gain from it. The control logic starts the loop, searches the
band, detects lock, calibrates and hops between words.

Every figure names the run that made it and whether it comes from the
schematic (transistors), the model fitted to block runs, or an extracted
layout. Only the DTC is drawn, and its extracted figures are judged apart
(section Area).

## Block diagram

```
                 +-------------------------- analog, 1.8 V (vdda) ---------------------------+
 ref_in -------->| pfd --up/dn--> chargepump (Icp = N x 5 uA) --> loopfilter --vctrl--> vco   |
                 |  ^                                                    b[3:0] --^     |      |
                 |  | fb                                                                v      |
                 | dtc <--div-- divider (N or N+1) <------------------------------- clkbuf --+---> clk_out
                 |  ^ c[4:0] f[5:0]  ^ p[4:0]                                gate_en ^        |
                 |  |   bbpd (fb against ref) --> sign                               |        |
                 +--|----------------|----------------------|------------------------|--------+
                    |                |                      v                        |
                 +----------------------------- control logic -----------------------------+
                 | fb domain: accumulator, DTC code, LMS of G and K, trim                   |
                 | ref domain: registers, sequencer, band search, lock detect, hop, gate    |
                 +------------------------------- register port ----------------------------+
```

## Ports

| Port | Direction | Description |
|---|---|---|
| vdda, vssa | supply | 1.8 V analog |
| ref_in | input | 50 MHz reference |
| clk_out | output | tile clock into 200 fF |
| rst_n | input | chip reset, asynchronous assertion |
| reg_we, reg_addr[3:0], reg_wdata[15:0] | input | register writes, sampled on the rising reference clock |
| reg_rdata[15:0] | output | read data of reg_addr, one cycle later |
| locked, lock_lost | output | STATUS bits 0 and 1 |

Inside the IP the logic drives the analog controls: band b[3:0], pump code
(N), preset, divider ratio p[4:0], DTC code c[4:0] and f[5:0], sampler trim
t[5:0] and the clock gate. The logic's own ports and crossings are in the note
"Control logic".

## Registers

A write takes effect at the rising ref_clk edge with reg_we high. Read data is registered, so reg_rdata follows reg_addr by one cycle.

| Address | Register | Bits | Reset | Access |
|---|---|---|---|---|
| 0 | CTRL | 0 enable, 1 fractional, 2 hop, 3 lms, 4 soft reset | 0x000E | read and write; soft reset reads 0 and clears the lost and refused flags |
| 1 | WORD_FRAC | F[15:0] | 0 | read and write; held until WORD_INT is written |
| 2 | WORD_INT | N[4:0] | 10 | a write commits N with WORD_FRAC; reads the running N |
| 3 | STATUS | 0 locked, 1 lost, 2 calibration failed, 3 word refused, 7:4 band, 11:8 state, 12 calibration settled | 0 | read; writing a one clears lost or word refused |
| 4 | BAND | 3:0 band, 4 override | 0 | read and write |
| 5 | HOP_WINDOW | hop window below the stored band frequency, as a fraction of it in units of 2^-16 | 7864 (12.0%) | read and write |
| 6 | DTC_GAIN | G, fine steps per reference period | | read |
| 7 | DTC_RATIO | K, fine steps per coarse tap | | read |
| 8 | TRIM | 5:0 sampler trim | | read |
| 9 | HOP_WINDOW_UP | hop window above the stored band frequency, units of 2^-16 | 8847 (13.5%) | read and write |

A WORD_INT write with N outside 10 to 19, or with any of bits 15:5 set, is refused. The running word is kept and STATUS bit 3 is set until it is cleared or a word is accepted. The readbacks at 6 to 8 are refreshed through a handshake every few cycles of the slower clock.

## Modes

| Mode | CTRL | Accumulator, DTC, LMS | Output |
|---|---|---|---|
| integer | enable, fractional clear | off; ratio N, DTC code 0 | 50 MHz × N, 0.5 to 0.95 GHz |
| fractional | enable, fractional | on; LMS in CALIBRATE when CTRL.lms is set | 50 MHz × (N + F/65536) |
| hop | CTRL.hop set | a new word inside the hop windows keeps the band and goes straight to acquisition | the new word within the hop settling time |

A word is committed by writing WORD_FRAC and then WORD_INT. A commit with the
loop locked is a hop. It keeps the band when the new frequency lies no more
than HOP_WINDOW_UP above or HOP_WINDOW below the band frequency stored at
band search, and reruns band search otherwise, with the clock gate closed.

## Start-up

The sequencer leaves OFF when CTRL.enable is set and returns to OFF when it is cleared or on a soft reset. Times are counted in reference cycles.

| State | Code | Outputs | Leaves | Time |
|---|---|---|---|---|
| OFF | 0 | everything off, gate closed | enable | |
| SETTLE | 1 | bias settles | after 100 cycles | 2 us |
| PRESET | 2 | preset_en, pump off, gate closed | after 32 cycles | 0.64 us |
| SEARCH | 3 | preset_en, pump off, accumulator running, DTC code 0 | after four steps and the choice of band | 11.54 us (14.42 us when every trial runs fast) |
| ACQUIRE | 4 | pump on, DTC on | four equal windows; no lock within 2048 cycles reruns band search | at least 5.12 us |
| LOCKED | 5 | locked, gate open | | |
| CALIBRATE | 6 | locked, gate open, LMS on | | |

Reset to lock takes 17.36 us at the slowest word in the model (lock_time_us,
model bench at every corner): 2 us of bias settling, 0.64 us of preset, about
11.5 us of band search and four lock windows. The tile clock is gated from the
start of every band search until lock, through a glitch-free gate in clkbuf.

## Driving the register port

1. Assert rst_n, then release it. Its release is synchronised to each clock inside.
2. Write WORD_FRAC with F, then WORD_INT with N. The second write commits the
   word. Check STATUS bit 3 (word refused) if N may lie outside 10 to 19.
3. Write CTRL with enable set, plus fractional, hop and lms as needed (0x000F
   for every feature).
4. Poll STATUS bit 0 (locked). In fractional mode with lms set, STATUS bit 12
   (calibration settled) follows once the LMS reaches its last gear.
5. For a hop, write WORD_FRAC and WORD_INT again. The clock stays open while
   the band is kept.
6. A set STATUS bit 1 (lost) means that lock was lost and band search ran
   again. Writing a one to it clears it.

## Results

The table is written by `make results` from the sign-off's own table of its
last whole run, as in the README.

<!-- results: written by python3 -m grainclk.results; do not edit by hand -->
<!-- end of results -->

POWER_AREA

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
