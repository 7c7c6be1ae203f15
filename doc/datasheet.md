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
 ref_in -------->| pfd --up/dn--> chargepump (Icp = cp x 5 uA) -> loopfilter --vctrl--> vco   |
                 |  ^              ^ cp[4:0], preset                     b[3:0] --^     |      |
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

Inside the IP the control logic (grainclk_ctrl) drives every control port of
the analog top cell (grainclk), and takes its clocks and the sampler's decision
from it. Buses are listed from the most significant bit.

| Logic port | Direction at the logic | Analog top cell port | Block and pin |
|---|---|---|---|
| ref_clk | input | refbuf | pfd, buffered reference |
| fb_clk | input | fb | dtc, out |
| sign_in | input | sign | bbpd, q |
| band[3:0] | output | b3, b2, b1, b0 | vco, band bank |
| pump_code[4:0] | output | cp4, cp3, cp2, cp1, cp0 | chargepump, DAC code (N while the pump runs, 0 turns both sources off) |
| preset_en | output | preset | chargepump, preset switch |
| ratio[4:0] | output | p4, p3, p2, p1, p0 | divider, ratio |
| coarse[4:0] | output | c4, c3, c2, c1, c0 | dtc, coarse tap |
| fine[5:0] | output | f5, f4, f3, f2, f1, f0 | dtc, fine loads |
| trim[5:0] | output | t5, t4, t3, t2, t1, t0 | bbpd, trim |
| clk_gate_en | output | gate_en | clkbuf, output gate |

The pump has no enable of its own, so the logic turns it off with code 0 from
reset through OFF, SETTLE, PRESET and SEARCH. The logic's own ports and
crossings are in the note "Control logic".

## Registers

A write takes effect at the rising ref_clk edge with reg_we high. Read data is registered, so reg_rdata follows reg_addr by one cycle.

| Address | Register | Bits | Reset | Access |
|---|---|---|---|---|
| 0 | CTRL | 0 enable, 1 fractional, 2 hop, 3 lms, 4 soft reset | 0x000E | read and write; soft reset reads 0 and clears the lost and refused flags |
| 1 | WORD_FRAC | F[15:0] | 0 | read and write; held until WORD_INT is written |
| 2 | WORD_INT | N[4:0] | 10 | a write commits N with WORD_FRAC; reads the running N |
| 3 | STATUS | 0 locked, 1 lost, 2 calibration failed, 3 word refused, 7:4 band, 11:8 state, 12 calibration settled | 0 | read; writing a one clears lost or word refused |
| 4 | BAND | 3:0 band, 4 override | 0 | read and write |
| 5 | HOP_WINDOW | 13:0 hop window below the stored band frequency, as a fraction of it in units of 2^-16 | 7864 (12.0%) | read and write; bits 15:14 are not stored and read 0 |
| 6 | DTC_GAIN | G, fine steps per reference period | | read |
| 7 | DTC_RATIO | K, fine steps per coarse tap | | read |
| 8 | TRIM | 5:0 sampler trim | | read |
| 9 | HOP_WINDOW_UP | 13:0 hop window above the stored band frequency, units of 2^-16 | 8847 (13.5%) | read and write; bits 15:14 are not stored and read 0 |

A WORD_INT write with N outside 10 to 19, or with any of bits 15:5 set, is refused. The running word is kept and STATUS bit 3 is set until it is cleared or a word is accepted. The read address is registered, so reg_rdata follows reg_addr by one cycle. DTC_GAIN, DTC_RATIO and TRIM are read from the calibration's own registers, which change only during a calibration burst. A hop window wider than 25% is not stored, because no band reaches that far.

## Modes

| Mode | CTRL | Accumulator, DTC, LMS | Output |
|---|---|---|---|
| integer | enable, fractional clear | off; ratio N, DTC code 0 | 50 MHz × N, 0.5 to 0.95 GHz |
| fractional | enable, fractional | on; LMS bursts in CALIBRATE when CTRL.lms is set | 50 MHz × (N + F/65536) |
| hop | CTRL.hop set | a new word inside the hop windows keeps the band and goes straight to acquisition | the new word within the hop settling time |

A word is committed by writing WORD_FRAC and then WORD_INT. A commit with the
loop locked is a hop. It keeps the band when the new frequency lies no more
than HOP_WINDOW_UP above or HOP_WINDOW below the band frequency stored at
band search, and reruns band search otherwise, with the clock gate closed.

The band is kept while the loop holds lock. A band chosen at one temperature
and supply does not reach every word across the whole range of both, so a
drift after band search can lose lock. STATUS bit 1 is then set and band
search runs again with the clock gate closed.

## Start-up

The sequencer leaves OFF when CTRL.enable is set and returns to OFF when it is cleared or on a soft reset. Times are counted in reference cycles.

| State | Code | Outputs | Leaves | Time |
|---|---|---|---|---|
| OFF | 0 | pump and preset off, gate closed. The analog blocks have no power-down and keep running. | enable | |
| SETTLE | 1 | bias settles | after 100 cycles | 2 us |
| PRESET | 2 | preset_en, pump off, gate closed | after 32 cycles | 0.64 us |
| SEARCH | 3 | preset_en, pump off, accumulator running, DTC code 0 | after four steps, the choice of band and the band's frequency and hop window edges | 12.52 us (15.40 us when every trial runs fast) |
| ACQUIRE | 4 | pump on, DTC on | four equal windows; no lock within 2048 cycles reruns band search | at least 5.16 us |
| LOCKED | 5 | locked, gate open, LMS clock gated | a calibration burst | |
| CALIBRATE | 6 | locked, gate open, LMS learning | calibration settled | about 0.2 to 0.5 ms after lock or a hop |

Reset to lock takes 1,016 reference cycles (20.32 us) at N = 19, F = 0xF000:
100 cycles of bias settling, 32 of preset, 626 of band search, four lock windows
and two cycles of hand-over. The model takes these counts from
rtl/grainclk_timing.sv, the file the RTL's parameters come from, and the logic
bench measured the same 1,016 cycles on the RTL (start-up case, printed beside
the model's `python3 -m grainclk.model lock-cycles`). The tile clock is gated
from the start of every band search until lock, through a glitch-free gate in
clkbuf.

The LMS learns in bursts: after lock, after every hop's re-lock and every
131,072 reference cycles (2.6 ms) in lock. A burst after lock or a hop runs the
whole gear schedule. A timer burst resumes at the last gear. A burst ends once
the last gear has held for four windows of 256 decisions, and the LMS, its loop
replica, the trim and the K reciprocal are then clock-gated until the next one.

## Driving the register port

1. Assert rst_n, then release it. Its release is synchronised to each clock inside.
2. Write WORD_FRAC with F, then WORD_INT with N. The second write commits the
   word. Check STATUS bit 3 (word refused) if N may lie outside 10 to 19.
3. Write CTRL with enable set, plus fractional, hop and lms as needed (0x000F
   for every feature).
4. Poll STATUS bit 0 (locked). In fractional mode with lms set, STATUS bit 12
   (calibration settled) follows at the end of the first calibration burst,
   when STATUS state reads LOCKED again.
5. For a hop, write WORD_FRAC and WORD_INT again. The clock stays open while
   the band is kept.
6. A set STATUS bit 1 (lost) means that lock was lost and band search ran
   again. Writing a one to it clears it.

## Results

The table is written by `make results` from the sign-off's own table of its
last whole run. The README says which benches of that run gave no figure and
what changed after it.

<!-- results: written by python3 -m grainclk.results; do not edit by hand -->
| Row | Limit | Worst (where) | Run and source | Status |
|---|---|---|---|---|
| lock_typical_frequency | at most 100 ppm | 70.371 ppm (tt_27C_1v80) | loop_whole bench, every block on transistors (dtc extracted, every other block from its schematic) | met on the schematic |
| lock_typical_phase | at most 200 ps | 33.562 ps (tt_27C_1v80) | loop_whole bench, every block on transistors (dtc extracted, every other block from its schematic) | met on the schematic |
| lock_frequency | at most 100 ppm | 134.4 ppm (ff_m40C_1v89) | loop_whole bench, every block on transistors (dtc extracted, every other block from its schematic) | missed on the schematic |
| lock_phase | at most 200 ps | 51.681 ps (ss_125C_1v71) | loop_whole bench, every block on transistors (dtc extracted, every other block from its schematic) | met on the schematic |
| lock_count | at most 0 | 0 (tt_27C_1v80) | loop_whole bench, every block on transistors (dtc extracted, every other block from its schematic) | met on the schematic |
| lock_sign | at most 0 | 0 (tt_27C_1v80) | loop_whole bench, every block on transistors (dtc extracted, every other block from its schematic) | met on the schematic |
| model_agreement | at most 20 % | 16.188 % (ff_m40C_1v89) | loop_whole bench, every block on transistors (dtc extracted, every other block from its schematic) | met on the schematic |
| power | at most 22 mW |  | loop_whole bench, every block on transistors (dtc extracted, every other block from its schematic) | not measured |
| flow_route | at most 0 |  | flow bench, OpenROAD on sky130hd | not measured |
| flow_setup | at least 0 ns |  | flow bench, OpenROAD on sky130hd | not measured |
| flow_hold | at least 0 ns |  | flow bench, OpenROAD on sky130hd | not measured |
| logic_bench | at most 0 | 0 | logic bench, RTL in Icarus around a behavioural loop | met |
| logic_reset | at most 0 | 0 | logic bench, RTL in Icarus around a behavioural loop | met |
| dtc_range | at least 2 ns | 3.1603 ns (ff_m40C_1v89) | delay bench, transistors (dtc extracted, every other block from its schematic) | met on the schematic |
| dtc_fine_step | at most 15 ps | 6.758 ps (ss_125C_1v71) | delay bench, transistors (dtc extracted, every other block from its schematic) | met on the schematic |
| dtc_fine_span | at least 1 | 1.2764 (ff_m40C_1v89) | delay bench, transistors (dtc extracted, every other block from its schematic) | met on the schematic |
| dtc_glitches | at most 0 | 0 (tt_27C_1v80) | delay bench, transistors (dtc extracted, every other block from its schematic) | met on the schematic |
| dtc_dnl | at most 3 ps | 3.6357 ps (ss_125C_1v71) | delay bench, transistors (dtc extracted, every other block from its schematic) | missed on the schematic (stretch) |
| bandwidth_low | at least 1 MHz | 1.4869 MHz (ss_125C_1v71) | model fitted to block runs at the corner (dtc extracted, every other block from its schematic) | met on the schematic |
| bandwidth_high | at most 4 MHz | 3.4693 MHz (ff_m40C_1v89) | model fitted to block runs at the corner (dtc extracted, every other block from its schematic) | met on the schematic |
| phase_margin | at least 50 deg | 52.427 deg (ss_125C_1v71) | model fitted to block runs at the corner (dtc extracted, every other block from its schematic) | met on the schematic |
| frac_spur | at most -35 dBc | -42.62 dBc (ss_125C_1v71) | model fitted to block runs at the corner (dtc extracted, every other block from its schematic) | met on the schematic |
| frac_spur_stretch | at most -40 dBc | -42.62 dBc (ss_125C_1v71) | model fitted to block runs at the corner (dtc extracted, every other block from its schematic) | met on the schematic (stretch) |
| jitter | at most 15 ps | 10.642 ps (tt_27C_1v80) | model fitted to block runs at the corner (dtc extracted, every other block from its schematic) | met on the schematic |
| jitter_stretch | at most 12 ps | 10.642 ps (tt_27C_1v80) | model fitted to block runs at the corner (dtc extracted, every other block from its schematic) | met on the schematic (stretch) |
| hop_settle | at most 3 us | 1.64 us (ss_125C_1v71) | model fitted to block runs at the corner (dtc extracted, every other block from its schematic) | met on the schematic |
| noise_crossing | no limit | 13.283 MHz (tt_27C_1v80) | model fitted to block runs at the corner (dtc extracted, every other block from its schematic) | measured on the schematic (stretch) |
| dtc_gain_error_before | no limit | 9.0716 % (tt_27C_1v80) | model fitted to block runs at the corner (dtc extracted, every other block from its schematic) | measured on the schematic (stretch) |
| dtc_gain_error_after | no limit | 0.0158 % (tt_27C_1v80) | model fitted to block runs at the corner (dtc extracted, every other block from its schematic) | measured on the schematic (stretch) |
| lock_time | no limit | 17.36 us (tt_27C_1v80) | model fitted to block runs at the corner (dtc extracted, every other block from its schematic) | measured on the schematic (stretch) |
| divider_ratios | at most 0 | 0 (tt_27C_1v80) | divide bench, transistors (schematic) | met on the schematic |
| output_low | at most 500 MHz | 373.36 MHz (ff_m40C_1v89) | oscillator bench, transistors (schematic) | met on the schematic |
| output_high | at least 1000 MHz | 1224.8 MHz (ss_125C_1v71) | oscillator bench, transistors (schematic) | met on the schematic |
| band_overlap | at least 3 % | 13.742 % (ss_125C_1v71) | oscillator bench, transistors (schematic) | met on the schematic |
| kvco_low | no limit | 0.49301 1/V (tt_27C_1v80) | oscillator bench, transistors (schematic) | measured on the schematic (stretch) |
| kvco_high | no limit | 0.53846 1/V (tt_27C_1v80) | oscillator bench, transistors (schematic) | measured on the schematic (stretch) |
| reset_delay | at most 10 ns | 0.5128 ns (ss_125C_1v71) | detector bench, transistors (schematic) | met on the schematic |
| static_phase_error | at most 100 ps | 65.646 ps (ss_125C_1v71 sample 8) | detector bench, transistors (schematic) | met on the schematic |
| duty_low | at least 45 % | 48.915 % (ss_125C_1v71 sample 5) | clock bench, transistors (schematic) | met on the schematic |
| duty_high | at most 55 % | 51.346 % (ff_m40C_1v89 sample 4) | clock bench, transistors (schematic) | met on the schematic |
| sampler_sign | at most 0 | 0 (tt_27C_1v80 sample 1) | sampler bench, transistors (schematic) | met on the schematic |
| sampler_trim | at least 110 ps | 124.41 ps (ff_m40C_1v89) | sampler bench, transistors (schematic) | met on the schematic |
| dtc_area | no limit | 53369 um2 (the bounding box of dtc) | LVS of the drawn DTC (configured) | measured (stretch) |
| logic_area | no limit |  | flow bench, OpenROAD on sky130hd | not measured (stretch) |
<!-- end of results -->

## Power

| Part | Power | Run and source |
|---|---|---|
| vco (ring and its bias) | 1.83 mW, 1015 uA at the point nearest 1.0 GHz | oscillator bench, tt_27C_1v80, schematic |
| clkbuf | 1.46 mW, 811 uA at 1.0 GHz into 200 fF | clock bench, tt_27C_1v80 sample 1, schematic |
| dtc | 0.52 mW, 290 uA at 50 MHz | delay bench (supply_50mhz_ua), tt_27C_1v80, extracted DTC, clean-clone CI run of 74ffa5a |
| whole analog loop | 4.28 mW at N = 19, F = 0xF000 | loop_whole bench (loop_power_mw), tt_27C_1v80, every block on transistors with the DTC extracted, clean-clone CI run of 74ffa5a |
| logic | 6.55 mW at tt_025C_1v80, both clocks at 50 MHz, default activity | placed estimate of the OpenROAD flow, not routed (note "Logic flow") |

The power row reads the whole transistor loop's supply power with the routed
logic's power added. loop_whole prints the loop's own power as loop_power_mw
(4.28 mW at tt_27C_1v80 over the last 16 periods, CI run of 74ffa5a),
and power_mw only once flow/logic_power.txt names the RTL in rtl/. No run of
the flow has reached the routed design, so the row has no figure yet (power
and logic_power in the pending list).
The vco and clkbuf figures come from schematic runs of blocks that have
not changed since; the logic's is the placed estimate of its note.

## Area

| Part | Area | Source |
|---|---|---|
| dtc | 53,369 um2, bounding box, 337.8 x 158.0 um | LVS of the drawn DTC (drawn checks of signoff/dtc.toml, clean-clone CI run of 74ffa5a) |
| logic | 119,354 um2 of cells after synthesis, 270,763 um2 core at 45 % utilisation | flow/synth.tcl and the ORFS floorplan |
| biasgen, pfd, chargepump, loopfilter, vco, clkbuf, divider, bbpd | not drawn | |

## Loop, from the model

The model bench (`grainclk/model_bench.py`) measures at each corner the band
table (16 bands at 0.5, 0.85 and 1.2 V), the pump current from pulses at code
19 (benches/pump_unit.sp), the loop filter from an AC run at three frequencies
(benches/filter_ac.sp), the DTC's delay at every tap and every fine code
(benches/dtc_codes.sp, on the extracted DTC) and the
noise runs, and fits the phase-domain model to them. Each column is the model
bench's run at that corner in the clean-clone sign-off run of 74ffa5a, on the
schematic's blocks and the extracted DTC, with every tap and fine code
measured. The open loop holds the delay of a divided edge
through the divider and the DTC at mid code (loop_delay_ns), and so does the
jitter. The jitter row is judged at tt alone.

| Figure | tt_27C_1v80 | ss_125C_1v71 | ff_m40C_1v89 | Source |
|---|---|---|---|---|
| bandwidth (open-loop unity-gain frequency, where the margin is read) over every word | 1.80 to 3.22 MHz | 1.49 to 2.60 MHz | 1.93 to 3.47 MHz | model |
| phase margin, least over words | 53.5 deg | 52.4 deg | 55.9 deg | model |
| loop delay, divider and DTC at mid code | 5.00 ns | 6.35 ns | 3.95 ns | extracted DTC, INL deck |
| hop settling to 100 ppm, 3 % hops with the band decision | 1.22 us | 1.64 us | 0.90 us | model |
| hop that changes band, search and acquisition | 11.64 us | 12.16 us | 11.22 us | model |
| reset to lock, worst word | 17.36 us | 17.36 us | 17.36 us | model |
| pump unit, filter R, C1, C2 | 5.38 uA, 8.48 kOhm, 38.2 pF, 2.54 pF | 4.14 uA, 10.18 kOhm, 42.8 pF, 2.85 pF | 6.64 uA, 7.07 kOhm, 33.8 pF, 2.24 pF | schematic, pump and filter decks |
| DTC fine and coarse step | 3.36 and 124.6 ps | 5.26 and 152.6 ps | 2.09 and 102.0 ps | extracted DTC, INL deck |
| DTC INL, coarse and fine, against their lines | 3.27 and 3.30 ps | 4.77 and 4.38 ps | 2.49 and 2.27 ps | extracted DTC, INL deck |
| DTC gain error before and after LMS | 9.1 % to 0.016 % | 70.9 % to -0.017 % | -32.0 % to 0.021 % | model, measured fine step |
| LMS, enable to the last gear | 122.9 us | 158.7 us | 169.0 us | model |
| worst fractional spur over the spur words | -43.7 dBc (N = 19, F = 64881, 4.00 MHz) | -42.6 dBc (N = 17, F = 2048, 1.56 MHz) | -44.2 dBc (N = 18, F = 12288, 3.12 MHz) | model, extracted DTC's INL |
| random jitter, 10 kHz to 25 MHz at 1.0 GHz | 10.64 ps (ring 10.54 ps) | 15.22 ps (ring 15.13 ps) | 11.84 ps (ring 11.76 ps) | model, from the noise runs (estimate) |
| ring 1/f^3 corner, noise crossing | 23.4 MHz, 13.3 MHz | 17.1 MHz, 12.7 MHz | 35.3 MHz, 16.1 MHz | model, from the noise runs |

At ff the extracted coarse line covers 31 taps of 102.0 ps, 3.16 ns (the
delay bench's dtc_range), above the 2.0 ns that N = 10 asks. The datapath clamps
the code at tap 31 and fine 63, and the model's DTC does the same.

The LMS follows the logic's calibration (grainclk_lms): G starts at 6,500 fine
steps per reference period, within 3,000 to 14,000, and its step falls from 8 to
1/64 fine step through ten gears, each shifted at a reversal of the sign sum
between 256-decision windows. The gain error after LMS is the mean over the
last 2,048 of 17,408 cycles. The model learns G alone and takes K as learned.

The spur takes the INL of the extracted DTC code by code: two runs side by
side walk the 32 taps at fine 0 and the 64 fine codes at tap 0, one code a
period after ten periods at code 0, and each table is taken against its own
least-squares line, as LMS learns the gain and K. No tap is rebuilt from
others. On the layout before the leaf gating this gave -22.95 dBc at ss; with
the gating the model at ss read -39.9 dBc (build/signoff/g6-model-ss,
doc/notes/dtc-layout.md), and with the fine units drawn alike -42.6 dBc (the
column above).

The margin is that of the exact sampled loop, with the pump charge landing at
the reference edge after the loop delay through the divider and the DTC. The
same loop with a plain half-period delay gives 43.9, 44.9 and 45.7 deg at tt,
ss and ff. The random jitter is estimated from the noise
runs of the ring and the reference path on the schematic, as an estimate
from device noise and sensitivities. The ring's long-channel bias and its
0.4 MHz filter keep its flicker corner near 23 MHz at tt
(`doc/notes/noise-runs.md`, `doc/notes/vco-flicker-noise.md`).
