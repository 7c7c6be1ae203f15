# dtc: layout

The DTC is drawn by layout/dtc.py, a klayout.db script that writes build/gds/dtc.gds (`make layout`, under a second). It reads the device sizes from spice/dtc.sp and draws every device from the kit's layers. signoff/dtc.toml judges the drawn cell with Magic and KLayout DRC, Magic and Netgen LVS and Magic's capacitance extraction, and runs benches/delay_fine.sp on the extracted netlist for the row dtc_drawn_fine_step.

## Floorplan

The top cell dtc is 337.8 × 158.0 µm. From the bottom up it holds:

- the control row with the 122 devices of the bias, leaf-disable decoder, line drive, fine stage, detector, code latches, load window and output inverter;
- the fine array and the two large MIMs above the control row;
- a band where root returns to the left zone and tail crosses to the load window, both on met2;
- the tap line, 33 taps abutted in signal order;
- a gap above it holding a vssa guard line and the four leaf-disable lines dis0 to dis3 on met2;
- five rows of the selection tree, one row a level.

A zone 17.6 µm wide on the left carries the met3 risers of root, s0 to s4, sb0 to sb4, dis0 to dis3 and one strap for each supply. No riser therefore crosses the tap line or the tree, and every row's rails meet the straps there. Right of the zone, the risers of t0, ib_dtc and g0 to g5 rise from the control row, with vssa strips on met3 on both sides of ib_dtc, because a line beside the line's bias shifted the delay (see the note on the DTC's line drive and load window, and Only the selected path switches below). Tail does not use the zone. It leaves the dummy tap at the right end of the line, runs along the band only as far as the load window and drops on met3 to its own short track in the control row, over a part of the block that holds nothing else above the control row. The load window therefore sits at the right end of the control row, and x and tailb run along the row from the line drive at its left end.

| Cell | Size (µm) | Instances | Contents |
|---|---|---|---|
| tap | 9.69 pitch × 9.79 | 33 | dtc_tap, 12 devices |
| mux | 10.89 × 8.6 | 31 | dtc_mux, 6 devices |
| unit_f0 to unit_f5 | 2.6 × 8.0 | 63 | one 1 × 1 µm MIM and its switch, gate on g0 to g5 |
| control | 212.2 × 25.5 | 1 | every other device of dtc but the MIMs |

### Row cells

The mux and the control row are row cells. Every row cell has its PMOS along the top in one n-well, with the n-taps under the vdda rail, and its NMOS along the bottom, with the p-taps under the vssa rail. Each device gets its own column. Between the two rows runs a channel of horizontal met2 tracks. Each row cell has its own table of net to track in layout/dtc.py, where nets whose spans lie apart may share a track, and the script stops if two nets on one track overlap. In the control row vbp and the fine ramp's track lie between in and xb, which switch the same way every period. Left of the line drive the track of in is empty, and a vdda line fills it there (see Fine array on the extracted netlist). Every source, drain and gate reaches its track on its own met1 strip, so no two columns share metal. Devices wider than 4 µm are split into fingers of equal width (xmfs 30 × 4 µm, xmfp 4 × 4 µm, xmdf 2 × 4 µm, and 2 × 4 µm for the PMOS of every s and g driver), which LVS merges again.

### Tap cell

The tap is drawn like a standard cell rather than as a row cell, so that its inner nodes never reach metal:

- The two starving devices share one diffusion along the bottom, 10 fingers of 3 µm at L = 0.5 µm on one poly bar (ib_dtc). xms1 takes two fingers from na and xms2 eight from nb, and the two meet on a shared vssa strip.
- The pitch stays at 9.69 µm, although the diffusion now needs only 8.9 µm, so each first-level mux input still sits straight above its leaf. The spare 0.79 µm lies at the right end of the cell, where the line's met1 runs on to the next tap.
- The three inverters (xmp1/xmn1, xmp2/xmn2, xmlp/xmln) and the leaf NOR2 stand above as PMOS-over-NMOS columns on common gates. Each inverter's gate is contacted at mid height over its own source column, where there is no other li1.
- The NOR2 has three strips on two gates, lm first: vssa, leaf, vssa on the NMOS side, and vdda, km (no contact), leaf on the PMOS side. The leaf joins its two strips on li1 through the gap between the wells. The disable gate reaches its contact on a poly stub 0.76 µm right of the leaf and 0.47 µm above the line, and a met2 stub takes it to the top of the cell.
- Node a is the drain strip of the first inverter and a 0.8 µm li1 stub to the next gate, and lm is done the same way. na and nb reach their sources on li1 strips from the starving diffusion.
- The line crosses the cell on met1 at gate height. Out leaves the second inverter's drain, takes the gate of xmlp/xmln on its way, and runs to the right edge, where it becomes the next tap's in and ends on that tap's first gate. Every line node therefore has the same 8.3 µm of met1.
- The vssa sources of the third inverter and the NOR2 drop to the rail on met1, because the starving strips take the li1 below them. ib_dtc runs across the cell on met2 and leaf rises from a met2 pad on its PMOS strip.

The old tap was a row cell of 22.13 µm with a met1 column and a met2 track for every terminal.

### Tap line and tree

The taps abut, and a tap's out meets the next tap's in at the cell edge, so every tap drives the same wire into the next. The dummy tap closes the line and gives tail. Each leaf rises on met3 straight into its first-level mux, which is made 10.89 µm wide so that its inputs sit exactly above the two leaves (a jog of 0.3 µm would break the via2 spacing). Higher levels use a met2 jog. Every mux is centred between its two children, so each of the 32 paths has the same wire at every level. Inside the mux, the inputs' track lies between s and sb, with y at the bottom and out at the top. Each input's two gates stand at its own end of the cell and the inverter in the middle, shifted so that in0 and in1 have met2 tracks of one length (the script stops otherwise). With the inputs beside y, the unselected leaf of a first-level mux coupled 1.0 to 1.3 fF into y, and every odd tap came out about 40 ps late (see the note on the DTC's line drive and load window). A tap-to-tap difference in wire load would show as DNL at the detector, which is why the line is abutted rather than routed.

### Fine array

The 63 units form a 7 × 9 common-centroid array. f0 sits in the centre and every other bit is placed in pairs mirrored through the centre, with the pairs dealt out by the trailing zeros of their index, so each bit spreads over the whole array. The unit pitch is 2.6 µm because bottom plates must lie 1.2 µm apart (capm.2b). Each unit carries g0 to g5 on met2 along its bottom, under its switch, and its plate rises from the switch straight into its MIM (see Fine array on the extracted netlist). The gate lines reach the array on met3 risers, which cross the control row on met4. The top plates (fine) are joined by one met4 strip a row and a met4 spine on the left, fed from the fine stage on met3.

xcbase (14 × 14 µm) sits beside the array. Its bottom plate is vssa and reaches up to the tap line's vssa rail, and it also takes the array's vssa spine. xcbp (30 × 30 µm) stands on the control row's vdda rail, and vbp reaches its top plate on met4.

### Supplies and ports

Every p-tap is on vssa, so vssa is the one ground that taps the substrate. The ports are labelled in the top cell: in, out, c0 to c4, f0 to f5 and ib_dtc on the control row's met2 tracks, vdda and vssa on its met1 rails.

The schematic spice/dtc.sp no longer carries the estimated wire capacitors (cw_*), because LVS refuses ideal elements and the extracted netlist now holds the wiring. The schematic simulations of the whole generator lose those estimates too.

## Results

All figures are from Magic's extraction of the drawn layout (parasitics "c"). The old tap cell's figures are from build/signoff/dtctap-before, which repeats the drawn checks of build/signoff/dtc-full-1 on that layout with the same results. The new tap cell's figures are from build/signoff/dtctap-4 (`signoff run layout/dtc.toml --only drc,lvs,pex`). The last column is the layout with the line drive and the two-finger xms1 (see the note on the DTC's line drive and load window), from build/signoff/dtc (`signoff run signoff/dtc.toml --only drc,lvs,pex`).

| Figure | Old tap cell | New tap cell | Line drive |
|---|---|---|---|
| DRC, Magic and KLayout | no violation | no violation | no violation |
| LVS | matched | matched | matched, 750 devices |
| dtc.area_um2 (bounding box) | 115,440 µm² | 51,130 µm² | 51,965 µm² |
| dtc.wiring_fF | 5,385 fF | 3,235 fF | 3,412 fF |
| Wiring on node a, tap 15 (taps 0 to 31) | 4.42 fF (4.42 to 4.46) | 0.93 fF (0.93 to 0.94) | 0.93 fF (0.93 to 0.94) |
| Wiring on line node b15 (b0 to b31) | 6.88 fF (6.79 to 6.88) | 2.20 fF (2.15 to 2.20) | 2.20 fF (2.15 to 2.20) |
| Wiring on na, tap 15 | 2.73 fF | 1.15 fF | 0.59 fF |
| Wiring on nb, tap 15 | 4.09 fF | 2.66 fF | 2.66 fF |
| Wiring on tail | 123.8 fF | 26.4 fF | 29.3 fF |
| Wiring on t0 | 24.5 fF | 22.6 fF | 29.4 fF |
| Wiring on root | 88.7 fF | 63.5 fF | 70.0 fF |

A node's wiring is the sum of the extracted capacitors on it, to ground and to every other net. b15 is the highest line node in both layouts. In the new one its excess over the other line nodes (0.05 fF) is its coupling to root, which rises past tap 15. The leaves l0 to l31 carry 3.19 to 4.24 fF (6.91 to 7.96 fF before). That spread belongs to the tree and was not looked at.

Tool times in build/signoff/dtctap-4, on a loaded machine at the lowest priority: DRC 20 s, LVS 25 s, extraction 25 s.

### Fine step

The fine-step row was run once on the new tap cell (`make dtc-signoff`, build/signoff/dtc, with the three loop_whole runs and a divide run beside it). DRC, LVS, extraction and the layout fault passed, and the row failed at every corner:

| Corner | fine_step_ps | Smallest step (ps) | Mean step (ps) | Fine span (ps) | Netlist |
|---|---|---|---|---|---|
| tt_27C_1v80 | 85.52 | -85.05 | 3.35 | 211.3 | extracted, new tap cell |
| ss_125C_1v71 | 129.38 | -77.28 | 3.28 | 206.8 | extracted, new tap cell |
| ff_m40C_1v89 | 85.57 | -86.34 | 2.73 | 172.1 | extracted, new tap cell |

The mean step and the span are close to the schematic's (3.21 ps, 202 ps), so the fine code is now loaded, unlike on the old cell at tt and ss. Single steps still swing by about ±85 ps, as on the old cell at ff. The deck prints only these figures, not the delay of each code, so the pattern of the swing and its cause are not found yet.

The figures below are from the old tap cell.

benches/delay_fine.sp drives in at 50 MHz with the divider's shortest low time, holds tap 15 and counts the fine code from 0 to 63, one code a period. The bias is an ideal 10 µA into ib_dtc. fine_step_ps is the largest of the 63 steps.

| Corner | fine_step_ps | Delay at fine 0 (ns) | Steps 16 to 63 (ps) | Netlist | Run time |
|---|---|---|---|---|---|
| tt_27C_1v80 | 43.26 | 5.610 | -2.02 to 3.31 | extracted | 36.7 min |
| ss_125C_1v71 | 21.77 | 7.036 | -3.13 to 3.90 | extracted | 34.1 min |
| ff_m40C_1v89 | 126.45 | 4.673 | -125.9 to 126.4 | extracted | 34.0 min |
| tt_27C_1v80 | 5.44 | 2.609 | 0.96 to 5.44 | schematic | 19.7 min |

The extracted runs are build/signoff/dtc-full-1, run two at a time beside other work on the machine. The schematic run is build/signoff/fine-sch-tt-2, on the schematic without wire estimates, where the mean step is 3.21 ps and the fine range 202 ps. The deck ran 1.9 times longer on the extracted netlist than on the schematic at tt (36.7 against 19.7 minutes, both beside other runs).

At tt and ss none of these steps belongs to the code. The delay climbs by 157 ps (tt) over the first 14 periods and then stays flat within ±4 ps while the code runs on to 63, so the row's figure is the settling of the first periods. At ff the code is taken, but the steps swing between -125.9 and +126.4 ps in a pattern that repeats every four codes. The cause of that pattern is not found yet. The row is not met and is listed in signoff/pending.

The whole run of layout/dtc.toml (build/signoff/dtc-full-1, two cores) took 68.9 minutes, almost all of it in the three corners of the deck. The planted fault tests/faults/dtc_layout_open_unit.patch, which drops the f0 unit's via1 cuts, failed LVS as it must, and the clean copy passed. On the new tap cell the patch applies to layout/dtc.py, and one LVS run of a patched copy failed with 383 nets in the layout against 381 in the schematic and g0 unmatched (build/signoff/dtctap-fault). The whole fault check was not rerun.

## Extracted tap line too slow for the load window

### What was seen

Two short scratch decks of four periods at tt_27C_1v80, fine code 0 for two periods and 63 after, one on the extracted netlist and one on the schematic (build/scratch, not kept in the repository):

| | Schematic | Extracted |
|---|---|---|
| in to out at tap 15 | 2.61 ns | 5.61 ns |
| Rising edge, tap 15 to tap 31 | 79 ps a tap | 171 ps a tap |
| Falling edge, tap 15 to tap 31 | 56 ps a tap | 123 ps a tap |
| tail falls after in falls | 2.32 ns | 5.29 ns |
| Load window before the next rising input | 3.6 ns | 0.7 ns, load reaches 0.15 V |
| g5 after code 63 is applied | 1.8 V | 0 V |

In the schematic deck the delay grew by 200 ps when the code went to 63. In the extracted deck the code never reached g0 to g5.

### Cause

The extraction puts 4.5 fF of wiring on each tap's internal node a, 6.8 fF on each line node b, and 124 fF on tail, which returns along the band across the whole block. The wire estimates had been 1 fF and 2 fF. With this load the taps are 2.2 times slower, the line's falling edge reaches tail only 0.7 ns before the next rising input, and load never rises far enough to open the latches. The codes set at the start are kept, so the fine stage never switches.

### Fix

The tap cell was redrawn with shared diffusion and local poly and li1 wiring (see Tap cell), and tail now drops straight onto the load window instead of returning along the band to the left zone and back along the control row beside root. The extracted wiring fell to 0.93 fF on a, 2.2 fF on b and 26.4 fF on tail (see Results).

Most of what is left on tail is to vssa (18.7 fF), and where it sits along the route was not traced. A return on met4 was tried and saved only 1.0 fF (25.5 fF, build/signoff/dtctap-5), while its via stacks broke the met3 minimum area (met3.6) at both ends, so tail stays on met2 and met3.

The fine-step deck on the new extracted netlist loads the fine code at every corner (mean steps of 2.7 to 3.4 ps, see Fine step), so the load window now opens. The tap delay and the tail timing on the new cell were not read.

## Failures met

### Li1 spacing under the second inverter

Magic and KLayout reported li.3 (li1 spacing under 0.17 µm) once in every tap, at the drain strip of xmn2 (build/signoff/dtctap-1). The li1 that joins the nb strips ran 0.16 µm below that drain strip, the only NMOS of the row wider than 0.55 µm. The join now sits 60 nm lower, and DRC passed in build/signoff/dtctap-2.

### Via2 spacing at the first-level jogs

Both DRC decks reported via2.2 at 32 places on the first tree level (build/signoff/dtctap-1). With the 9.69 µm tap, each leaf lay 0.3 µm from its mux input, so the two via2 cuts of the jog were too close. The mux was widened from 10.26 to 10.89 µm, which puts its inputs straight above the leaves, and DRC passed in build/signoff/dtctap-2.

### N-well enclosure of the n-taps

Magic reported diff/tap.10 (n-well overlap of n-tap under 0.18 µm) in 112 places at the ends of the rows, for example at (11.165, 154.83) (build/signoff/dtclayout-1). The n-well stopped at the cell edge while the n-tap stopped 0.15 µm short of it, which is only enough where a neighbour continues the well. The n-well now runs 0.2 µm past both ends of every row cell and fill.

### Wire estimates in the schematic

LVS refused the schematic because it held ideal capacitors, the cw_* wire estimates, 237 of them after flattening (build/signoff/dtclayout-1). They were removed from spice/dtc.sp.

### Open gate lines in the fine array

LVS found 437 nets in the layout against 381 in the schematic, with g3, g4 and g5 unmatched and 60 single-gate nets in the array (build/signoff/dtclayout-2). A unit cell drew only the g track of its own bit, so each gate line broke at every unit of another bit. Every unit cell now draws all six g tracks across its width, and LVS matched in build/signoff/dtclayout-3.

### Fine-step deck too slow

The first delay_fine deck, with trtol=1 and every node saved, had not finished after 20 minutes at tt_27C_1v80 on the schematic (build/signoff/fine-sch-tt, 11.3 minutes of CPU on a loaded machine). It then kept only in, out and vdd, ran at the default trtol with reltol 1e-4, and got a 45-minute bound. It has since gone back to trtol 1 (see Fine array on the extracted netlist). The run was not profiled, so which change saved the most is not known.

## In CI

signoff/dtc.toml runs in CI beside signoff/grainclk.toml (`make test` starts
both, the drawn DTC on three cores at the lowest priority), with its planted
layout fault. Its deck starts the DTC idle (doc/notes/dtc-operating-point.md)
and runs nine periods at code 0 before it counts, because the first periods
drift by up to about 2 ps a period. With that start the deck found its
operating point at ff_m40C_1v89 too and gave a fine step of 8.31 ps there
(smallest step -0.81 ps, mean 2.73 ps, span 172.2 ps, build/x7/fine-ff, 32
minutes of wall time beside six other runs).

## In the whole generator

signoff/grainclk.toml now gives the dtc its layout key and simulates the merged netlist of its extraction (`extracted = "build/extracted/dtc_merged.spice"`, written by `make extracted`), so the delay, model and loop_whole runs hold the extracted DTC at every corner. The section Results of the gated line and the table in The extracted DTC in the loop below give those runs. The table just below is the comparison made before the leaf gating, on the layout of that time, with the dtc's layout key given by hand (build/x7, not kept), beside the schematic's figures from the last whole sign-off run of that time.

| Figure | Schematic | Extracted | Corner | Bench |
|---|---|---|---|---|
| range | 2.19 ns | 3.17 ns | ff_m40C_1v89 | delay |
| largest fine step | 2.85 ps | 3.56 ps | ff_m40C_1v89 | delay |
| fine span over the largest coarse step | 2.24 | 1.05 | ff_m40C_1v89 | delay |
| extra output edges | -1 | 0 | ff_m40C_1v89 | delay |
| coarse steps | 70.2 to 71.2 ps | 73.0 to 122.5 ps | ff_m40C_1v89 | delay |
| DNL | 1.18 ps | 29.2 ps | ff_m40C_1v89 | delay |
| coarse and fine INL | 0.81 and 1.08 ps | 24.6 and 3.7 ps | ff_m40C_1v89 | delay |
| CPU time of the run | 26 min (tt) | 61 min | ff_m40C_1v89 | delay |
| fine and coarse step | 6.55 and 112.7 ps | 5.40 and 152.8 ps | ss_125C_1v71 | model |
| coarse and fine INL | 3.23 and 3.40 ps | 20.7 and 4.5 ps | ss_125C_1v71 | model |
| loop delay through divider and DTC | 4.09 ns | 6.52 ns | ss_125C_1v71 | model |
| phase margin | 54.1 deg | 52.3 deg | ss_125C_1v71 | model |
| fractional spur | -42.4 dBc | -31.7 dBc | ss_125C_1v71 | model |
| jitter | 15.0 ps | 15.2 ps | ss_125C_1v71 | model |
| per-period frequency error | 472.0 ppm | 572.9 ppm | ss_125C_1v71 | loop_whole |
| phase error | 103.7 ps | 56.7 ps | ss_125C_1v71 | loop_whole |
| sign errors | 0 | 3 | ss_125C_1v71 | loop_whole |
| model agreement | 18.8 % | 18.5 % | ss_125C_1v71 | loop_whole |
| per-period frequency error | 59.3 ppm | 320.6 ppm | ff_m40C_1v89 | loop_whole |
| phase error | 13.3 ps | 23.1 ps | ff_m40C_1v89 | loop_whole |
| sign errors | 0 | 0 | ff_m40C_1v89 | loop_whole |
| model agreement | 4.75 % | 11.4 % | ff_m40C_1v89 | loop_whole |

The schematic's model column predates the DTC INL deck's warm-up (see the note
on the warm-up of the DTC INL deck). The extracted model run at ss first read
a fine INL of 20.0 ps without the warm-up. The loop runs on both sides at ss
used the loop bench with the DTC started idle and the preset's ring checks
spaced by 5 mV (the schematic's from the clean-clone run of that version,
which was stopped before its ff run ended); the schematic's ff column is from
the loop bench as committed, so it is not a like comparison. That loop bench
was taken back (see the note on the loop and its model, attempt 4).

The coarse steps of the extracted line alternate between even and odd taps
(see the note on the DTC's line drive and load window), and the delay bench's
DNL and coarse INL show it at ff. Whether it makes the loop's frequency and
sign misses at ss and the frequency miss at ff is not found yet. The loop runs
took 52 and 68 minutes of wall time at ss and ff beside four to eight other
runs.

Before the merged netlist and the leaf gating, the extracted delay bench cost
about 2.3 times the schematic's, and the fine-step deck of signoff/dtc.toml ran
the same netlist beside it, so the two decks took about 90 CPU-minutes a
corner against lines of 20 and 10. In the whole run of that time the three
schematic delay runs took 54 to 60 minutes of wall time each and the run took
107 minutes in CI, and an estimate from these costs put the whole run with the
extracted DTC past 120 minutes. Every input edge and its falling edge run all
33 taps at every code, so every period of a delay deck costs about the same
(doc/notes/dtc-bench-cost.md). The runs below simulate the merged netlist, and
their costs in a whole run are in doc/notes/ci-cost.md.

## The extracted DTC in the loop

loop_whole on the extracted DTC of attempt 3 (merged netlist), 60 periods
after a 0.5 ns step at N = 19, F = 0xF000, in the clean-clone CI run of
commit 87676b4 (build/signoff/grainclk/spec/loop_whole of that clone). The
loop deck now starts the DTC's selection tree, output and leaf-disable lines
idle as well: from 0 V the tree of the extracted DTC settled through a glitch
that put a feedback edge at 0.25 ns, and the start run stopped
(build/signoff/g4-loop-tt). The bias-point deck gives every node 1 Tohm to
ground: at ff_m40C_1v89 the nodes that sit between two off devices (a
disabled leaf's inner PMOS node, some of the decoder's inner nodes) left its
matrix singular (build/signoff/g6-loop-ff_m40C_1v89).

| Figure | tt_27C_1v80 | ss_125C_1v71 | ff_m40C_1v89 | Row |
|---|---|---|---|---|
| per-period frequency error, largest (mean) | 78.9 ppm (12.5) | 59.0 ppm (16.5) | 133.3 ppm (2.8) | lock_frequency, at most 100 ppm |
| phase error | 35.0 ps | 51.7 ps | 14.9 ps | lock_phase, at most 200 ps |
| count and sign errors | 0 and 0 | 0 and 0 | 0 and 0 | lock_count, lock_sign |
| model agreement | 12.5 % | 7.8 % | 16.3 % | model_agreement, at most 20 % |
| loop delay in the comparison model | 3.91 ns | 4.94 ns | 3.13 ns | |
| loop power | 4.28 mW | 3.50 mW | 4.98 mW | |
| CPU time of the loop transient | 61 min | 55 min | 68 min | |

lock_frequency is met at tt and ss and missed at ff, where the loop has
settled (mean 2.8 ppm) but the detector error moves by up to 8 ps from edge
to edge (-14.9 to -0.8 ps over the last 17 edges), the DTC's error from code
to code at the preset gain; on the schematic DTC the same corner read 108 ppm.
Earlier `signoff sim` runs of the same layout before the 1 Tohm shunts read
75.9 and 72.2 ppm at tt and ss (build/signoff/g6-loop-tt and
g6-loop-ss_125C_1v71), so a few microvolts at the start move the largest
period by some tens of ppm.


## Only the selected path switches

### What was seen

On the extracted DTC before this change the coarse steps alternated between even and odd taps (147 to 156 ps against 89 to 108 ps at tt, 29.2 ps of DNL at ff). Every leaf switched on every edge, and the unselected input of each first-level mux carried its edge one tap away while y was still moving.

### Fix

Each leaf is now a NOR2 of lm and a disable line, dis0 to dis3, one line for each value of the two low code bits. Four NAND2 in the control row decode them from s0, sb0, s1 and sb1, so only the taps whose two low bits match the code drive the tree, and the unselected inputs of the first two levels sit still. A disabled leaf is held low by its NMOS. The disable lines move only in the load window, while every leaf is low, so a code change never makes a leaf edge. The dummy tap takes dis3, so that it is drawn like every other tap. The NOR2's PMOS are twice the old inverter's width, so the leaf rises as fast as before.

### Attempts

| Attempt | Layout | Run | Corner | Coarse steps (ps) | DNL (ps) | Cause found |
|---|---|---|---|---|---|---|
| 1 | leaves gated, mux inputs mirrored | build/signoff/gate-ext-tt (delay bench, extracted) | tt_27C_1v80 | 108.8 to 139.8 | 16.0 | the lowest disable line coupled 2.7 fF into ib_dtc |
| 2 | as 1, with a vssa guard line below the disable lines and a vssa strip between the t0 and ib_dtc risers | build/scratch/coarse-tt-3 (the delay bench's first 33 periods, extracted) | tt_27C_1v80 | 122.4 to 127.6 | about 3.2 | even and odd mux inputs differ by 0.11 fF at every level |
| 3 | as 2, with the mux inputs beside y and y across the whole mux | build/signoff/g6-delay-* (delay bench, extracted) | tt, ss, ff | 122.8 to 127.1, 149.9 to 156.6, 100.0 to 104.2 | 2.52, 4.05, 2.28 | at ss the steps into odd taps are about 1.8 ps longer than into even ones, and the steps around tap 20 are up to 4 ps long; not traced |

In attempt 1 the even leaves carried 3.84 fF and the odd ones 4.82 fF before the mux was changed: the gates of in1 stood in the middle of the cell, so its met2 track ran across the inverter to its input at the right end. With each input's gates at its own end and the devices shifted until the two tracks have one length, the leaves came to 3.99 and 3.88 fF.

The steps of attempt 1 repeated every four taps and grew along the line, the steps into taps 4, 8, ... 28 being 133 to 140 ps. A scratch run that read the line nodes b11 and b15 (build/scratch/linenode, codes 12 to 17) showed the whole line moving with the code: b15 came 7.4 ps early when dis0 rose and 12.2 ps late when it fell. The extraction put 2.74 fF between dis0 and ib_dtc, against 0.25 to 0.29 fF for the other three lines. Moving the lines showed the coupling belonged to whichever line lay lowest in the gap, and a vssa line below them took it (ib_dtc to every disable line 0.25 to 0.29 fF after). The bias holds a kick for tens of nanoseconds, about 4 pF of gate on the diode's conductance, so every code change that moved dis0 moved every later edge. The same extraction put 6.68 fF between t0 and ib_dtc, from their two risers 0.6 µm apart; a vssa strip between them now takes it.

In attempt 2 the leaves of in0 still carried 0.11 fF more than those of in1 at every level of the tree (3.99 against 3.88 fF at the leaves, 5.20 against 5.08 fF at the first level), and the steps into even taps were about 1 ps longer than into odd ones, with the steps where several levels change at once (into taps 4, 8, 12, ...) up to 3.2 ps above the mean. With the inputs' track between s and sb, the sb gate strip of in0's NMOS crossed the in0 track and nothing crossed in1's, and y ran beside in0 for 2.4 µm and beside in1 for 1.5 µm. The inputs now lie between y and the select lines, where each input's NMOS gate strip crosses its own track, and y runs the whole width of the cell. The leaves carry 3.98 and 3.94 fF, the first-level outputs 5.13 and 5.09 fF (build/signoff/gate-6).

### Results of the gated line

The delay bench (benches/delay.sp) on the extracted DTC of attempt 3, simulated from the merged netlist, one run a corner (build/signoff/g6-delay-tt_27C_1v80, -ss_125C_1v71, -ff_m40C_1v89), run three at a time beside a loop run and a model run:

| Figure | tt_27C_1v80 | ss_125C_1v71 | ff_m40C_1v89 | Row |
|---|---|---|---|---|
| range | 3.863 ns | 4.728 ns | 3.161 ns | dtc_range, at least 2 ns |
| coarse steps | 122.8 to 127.1 ps | 149.9 to 156.6 ps | 100.0 to 104.2 ps | |
| largest fine step (mean) | 5.48 ps (3.38) | 7.78 ps (5.42) | 4.27 ps (2.03) | dtc_fine_step, at most 15 ps |
| smallest fine step | 1.70 ps | 2.58 ps | 0.63 ps | |
| fine range over the largest coarse step | 1.67 | 2.18 | 1.22 | dtc_fine_span, at least 1 |
| DNL, coarse and fine | 2.52 and 2.10 ps | 4.05 and 2.84 ps | 2.28 and 2.24 ps | dtc_dnl, at most 3 ps |
| INL, coarse and fine | 6.23 and 5.04 ps | 6.95 and 6.99 ps | 4.43 and 4.61 ps | |
| extra output edges | 0 | 0 | 0 | dtc_glitches |
| delay at tap 0, fine 0 | 3.107 ns | 4.073 ns | 2.365 ns | |
| supply at 50 MHz | 292 uA | 285 uA | 302 uA | |

The coarse steps are now even to within a few picoseconds at every corner, against 73 to 123 ps at ff before. dtc_dnl is met at tt and ff and missed at ss, where the steps into odd taps are still about 1.8 ps longer than into even ones. The first 33 periods of the ss run repeated at trtol 1 and at the bench's trtol 2 (build/scratch/coarse-ss-t1, on the netlist of the clean-clone CI run) gave the same steps within 0.6 ps, 149.6 to 156.1 ps at trtol 1, so the miss belongs to the circuit and not to the time step; the longest steps lie around tap 20 and the shortest around tap 25, and their cause was not traced. The model bench at ss on the same layout read the same table tap by tap (steps 149.9 to 156.6 ps, coarse DNL 4.15 ps) and a fractional spur of -39.9 dBc (build/signoff/g6-model-ss), against -22.95 dBc on the layout before the gating.

The gating adds insertion delay. On the extracted DTC at ss the model's loop delay through the divider and the DTC at mid code went from 6.520 ns before the gating (build/signoff/model-ss-ext) to 6.638 ns (build/signoff/g6-model-ss), 118 ps, and the phase margin from 52.29 to 52.20 deg.

## Merged fingers in the extracted netlist

Magic extracts every finger of a wide device as a transistor of its own, so its netlist of the DTC holds 990 MOSFETs where LVS, after merging parallel devices, counts 685. The benches of signoff/dtc.toml now simulate build/extracted/dtc_merged.spice instead, through `library.extracted`. `make extracted` writes it in a few seconds: it runs `signoff extract` for Magic's netlist (build/extracted/dtc.spice) and then layout/merge_fingers.py, which

- turns every group of MOSFETs with the same model, gate, bulk, other parameters (w, l and any more) and pair of channel nets, in either order, into one instance with m equal to the count;
- sets ad, as, pd and ps of that instance to the group's totals divided by m, taken net by net, so a finger drawn with drain and source exchanged adds its drain terms to the source side;
- sums the capacitors between each pair of nets into one;
- copies every other line and stops with the line number at any line it cannot read.

The groups are found by net names and sizes alone, so the script needs no change when the cell is redrawn. tests/test_merge_fingers.py checks it on a small handwritten netlist (tests/cases/fingers.spice).

Note that with `library.extracted` set, `signoff extract` copies the given netlist back to build/extracted/dtc.spice. The path is therefore the variable `merged` in signoff/dtc.toml, and `make extracted` clears it (`-D merged=`) to get Magic's own netlist. The merged netlist is only as new as the last `make extracted`. The pex check matches it against the schematic and against the amount of Magic's capacitance, not against the layout, so `make signoff` and `make dtc-signoff` both rebuild it first.

| | Magic | Merged |
|---|---|---|
| MOSFETs | 990 | 685 |
| MIM capacitors | 65 | 65 |
| Wiring capacitors | 3,543 | 3,543 |
| Wiring (dtc.wiring_fF) | 3,412 fF | 3,412 fF |
| Equations of the trial deck below | 5,389 | 3,864 |

The 1,055 instances of Magic's netlist are the 990 MOSFETs and the 65 MIMs, and 685 + 65 is the 750 devices that LVS reports. No two wiring capacitors of this netlist share a pair of nets, so the capacitor merge changes nothing on the present layout.

### Checks

`signoff run signoff/dtc.toml --only drc,lvs,pex` passed on the merged netlist (build/signoff/merge-2): no DRC violation, 750 devices and 16 ports matched, and 3,412 fF of wiring. The pex check is where the given netlist is matched. A copy with one m raised from 2 to 3 failed it with "is not an extraction of this cell" (build/signoff/merge-bad). The layout fault keeps `build = "make layout"`. Its lvs check matches Magic's extraction of the patched layout, which failed with 393 nets against 391 in a patched copy of the project under build/scratch, while `signoff extract`, and with it `make extracted`, stops at such a layout.

### Comparison

The trial deck is benches/delay_fine.sp cut to 10 periods (214 ns) at tap 15, with the fine code 0, 0, 0, 1, 2, 21, 31, 32, 42 and 63 in periods 0 to 9. It measures two edges a period: the rising output edge from the rising input edge, as the bench does, and the falling output edge from the falling input edge before it, which is the end of the next period's output pulse. It was run with `signoff sim` at tt_27C_1v80 on Magic's netlist and on the merged one, the two runs side by side with one thread each, on scratch configurations that differ only in `extracted`. All figures are from the extracted layout.

At the deck's own settings (reltol 1e-4, default trtol) the two netlists differed by up to 3.85 ps. Magic's netlist with its lines in reverse order, which is the same circuit, differed from itself by up to 4.32 ps, so at these settings the time step alone moves single edges by several ps. We therefore reran both netlists at tighter tolerances, where the difference fell with the step noise:

| Settings | Worst edge difference, merged | Worst edge difference, Magic's reversed | Time points, Magic / merged | Analysis time, Magic / merged | Per time point, Magic / merged |
|---|---|---|---|---|---|
| reltol 1e-4 (the deck's) | 3.85 ps | 4.32 ps | 8,900 / 8,826 | 119.5 / 88.6 s | 13.4 / 10.0 ms |
| reltol 1e-4, trtol 1 | 0.40 ps | not run | 18,105 / 18,192 | 199.2 / 123.5 s | 11.0 / 6.8 ms |
| reltol 1e-5 | 0.33 ps | 0.17 ps | 20,572 / 20,667 | 235.6 / 154.9 s | 11.5 / 7.5 ms |
| reltol 1e-6 | 0.08 ps | not run | 47,932 / 47,942 | 468.8 / 299.9 s | 9.8 / 6.3 ms |

Every edge, in ps, at the deck's settings and at reltol 1e-6:

| Period (code) | Rising, Magic | Rising, merged | Falling, Magic | Falling, merged | Rising, Magic, 1e-6 | Rising, merged, 1e-6 | Falling, Magic, 1e-6 | Falling, merged, 1e-6 |
|---|---|---|---|---|---|---|---|---|
| 0 (0) | 5,025.36 | 5,023.17 | 16,303.41 | 16,299.80 | 5,006.53 | 5,006.51 | 16,256.27 | 16,256.19 |
| 1 (0) | 5,005.22 | 5,005.45 | 16,299.58 | 16,299.08 | 4,987.70 | 4,987.66 | 16,260.48 | 16,260.46 |
| 2 (0) | 5,005.50 | 5,003.70 | 16,313.44 | 16,311.73 | 4,989.96 | 4,989.96 | 16,269.06 | 16,269.00 |
| 3 (1) | 5,013.62 | 5,010.51 | 16,322.83 | 16,319.77 | 4,996.47 | 4,996.46 | 16,277.52 | 16,277.46 |
| 4 (2) | 5,017.91 | 5,019.64 | 16,413.40 | 16,417.15 | 5,002.49 | 5,002.48 | 16,371.26 | 16,371.20 |
| 5 (21) | 5,091.19 | 5,095.04 | 16,463.99 | 16,461.43 | 5,074.90 | 5,074.86 | 16,421.45 | 16,421.39 |
| 6 (31) | 5,129.11 | 5,129.29 | 16,463.73 | 16,464.98 | 5,113.36 | 5,113.33 | 16,425.09 | 16,425.03 |
| 7 (32) | 5,129.57 | 5,129.18 | 16,514.67 | 16,511.68 | 5,115.13 | 5,115.10 | 16,473.31 | 16,473.27 |
| 8 (42) | 5,168.78 | 5,166.51 | 16,611.09 | 16,611.21 | 5,153.07 | 5,153.05 | 16,565.15 | 16,565.11 |
| 9 (63) | 5,241.52 | 5,240.71 | 16,607.26 | 16,607.37 | 5,224.51 | 5,224.51 | 16,563.66 | 16,563.61 |

At reltol 1e-6 every edge of the merged netlist lies within 0.08 ps of Magic's, so no device is kept unmerged. The merge costs the same number of time points within 1% and 25% less analysis time a point at the deck's settings, 35 to 38% less at the tighter ones, most of it in the device load (85.1 s against 62.0 s at the deck's settings). These times are ngspice's own (rusage) on a machine that carried five to eight other runs, and they move by about 15% between repeats (Magic's reversed netlist took 99.2 s for 8,884 points at the deck's settings).

Runs: build/signoff/trial-magic-1 and trial-merged-1 (the deck's settings), trial-magic-2 and trial-merged-2 (trtol 1 and reltol 1e-5), trial-magic-3 and trial-merged-3 (reltol 1e-6), and trial-reversed-1 (Magic's netlist reversed, at the deck's settings and at reltol 1e-5). The fine-step deck and the delay bench were not rerun on the merged netlist, so their own times are not measured, and no loop bench was run.

The same runs show how far the deck's settings are from converged. At code 0 the rising delay reads 5,025 ps against 5,007 ps at reltol 1e-6, and the step from code 0 to code 1 reads 8.1 ps on Magic's netlist and 6.8 ps on the merged one against 6.5 ps at reltol 1e-6. A single step at these settings can thus be a few ps off, which is a large part of the fine-step row's 15 ps. This was not followed further here.

## INL tap by tap in the model bench

The model bench now reads the delay from in to out (in rising to out rising, at
half the supply) of every tap at fine 0 and every fine code at tap 0, on the
netlist that the configuration simulates, with benches/dtc_codes.sp. Each
table is taken against its own least-squares line, and the spur sweep reads
both tables code by code. Nothing is rebuilt from tap nodes or interpolated
between fine codes. benches/dtc_inl.sp is no longer used by the model bench and
stays for the crossing runs of benches/crossings.toml.

The deck uses the delay bench's code register, so each code reaches the latches
1 ns after a rising edge of out and delays the next edge, one code a period. The
first code is held for periods 0 to 9 and read in period 10. Only in, out and
vdd are saved, at reltol 1e-4 and trtol 2 as in the delay bench. Two runs go
side by side:

| Run | Codes read | Periods |
|---|---|---|
| fine | fine 0 to 63 at tap 0, then fine 0 again | 75 |
| taps | taps 0 to 31 at fine 0, then tap 0 again | 43 |

Both runs read code 0 in period 10 from the same start, so they must agree
there within 0.1 ps, and each table is one walk up from that reading. The runs
are unequal, because splitting a table over the two runs put a history step
into it (below). The deck stops after its last code, so the shorter run costs
only its own periods.

The bench prints these DTC figures:

| Figure | Meaning |
|---|---|
| dtc_fine_step_ps, dtc_coarse_step_ps | slope of the fine and coarse least-squares lines |
| dtc_fine_per_coarse | their ratio K |
| dtc_coarse_inl_ps, dtc_fine_inl_ps | largest distance of a table from its line |
| dtc_dnl_ps | larger of dtc_coarse_dnl_ps and dtc_fine_dnl_ps, the largest step less the table's mean step |
| dtc_fine_step_min_ps, dtc_fine_falls | smallest fine step, and the number of fine steps that do not rise |
| dtc_history_ps | code 0 at the end of a run less code 0 in period 10, the larger of the two runs |
| dtc_mid_delay_ns, loop_delay_ns | delay at tap 16, fine 0, and with the divider's delay added |

A fine table that does not rise everywhere is printed as a figure and goes into
the spur as measured. A missing code, a coarse table that does not rise or a
fine step above the coarse step stops the bench.

### Results at ss_125C_1v71

The new columns are `signoff sim signoff/grainclk.toml model --corner
ss_125C_1v71` on the schematic (build/signoff/model-ss-sch), and the same
bench on the extracted DTC of the layout in this tree (build/signoff/model-ss-ext,
from a scratch copy of the configuration with the dtc's `layout =
"build/gds/dtc.gds"` and `parasitics = "c"`, not kept). The old columns are
the rebuilt tables of the model bench before this change (see In the whole
generator above).

| Figure | Schematic, old | Schematic, new | Extracted, old | Extracted, new |
|---|---|---|---|---|
| fine step | 6.55 ps | 6.50 ps | 5.40 ps | 5.45 ps |
| coarse step | 112.7 ps | 112.54 ps | 152.8 ps | 152.65 ps |
| coarse INL | 3.23 ps | 0.73 ps | 20.7 ps | 26.49 ps |
| fine INL | 3.40 ps | 1.47 ps | 4.5 ps | 4.13 ps |
| coarse DNL | | 0.75 ps | | 50.90 ps |
| fine DNL | | 2.00 ps | | 3.03 ps |
| smallest fine step | | 6.15 ps | | 2.44 ps |
| dtc_history_ps | | 5.61 ps | | 2.92 ps |
| loop delay | 4.09 ns | 4.09 ns | 6.52 ns | 6.52 ns |
| fractional spur | −42.4 dBc | −43.85 dBc (N = 19, F = 0xFFF3) | −31.7 dBc | −22.95 dBc (N = 19, F = 0xFD71) |
| CPU of the bench | | 16.1 min | | 33.4 min |
| CPU of the two DTC runs | | 11.6 min | | 25.7 min |
| wall time | | 9.3 min | | 20.7 min |

CPU is the user time of the whole `signoff sim` command (the extracted one
includes Magic's extraction), and the DTC runs' share is their wall time, one
core each, with other runs on the machine (load average about 5). The schematic's coarse
steps lie between 111.81 and 113.18 ps. Its largest fine step, 8.49 ps from code
31 to 32, agrees with the delay bench's fine_step_ps of 8.484 ps at ss on the
schematic (README results), and its fine DNL of 2.00 ps with that bench's
dtc_dnl of 1.99 ps, although that bench steps the fine code at tap 15.

On the extracted DTC the coarse steps alternate between 183.2 to 189.4 ps (even
tap to odd) and 103.0 to 126.4 ps (odd to even), the pattern of the selection
tree that the old bench's rebuild hid. The spur, −22.95 dBc, misses frac_spur
(−35 dBc) by 12 dB. With the fine INL set to zero the same sweep gives
−23.04 dBc, and with the coarse INL set to zero −39.48 dBc at N = 18,
F = 0x7000, so the tap alternation alone sets the row. The fine steps repeat a
pattern every four codes (about 6.8, 5.6, 6.0 and 4.6 ps), are smallest where
bit 2 or a higher bit turns on (2.44 ps from code 31 to 32) and stay positive.
The noise figures of that run are missing, because the DTC noise deck of
grainclk/noise.py measured a node crossing outside its 14 ns window on the
extracted netlist (`measure crossing ... out of interval` in noise_dtc.log),
so the bench exited non-zero after printing every other figure.

The bench costs 16.1 CPU-minutes on the schematic and 33.4 on the extracted DTC
against its line of 12 core-minutes a corner. The two DTC runs alone take 11.6
and 25.7 minutes for 118 periods, about 6 and 13 CPU-seconds a period. One
reading a code is the least this method can take (96 codes and the warm-up), so
meeting the line needs a cheaper period, not fewer codes. The longer run sets
the wall time, 16.2 minutes on the extracted DTC, well inside the bench's
45-minute bound.

### Delay depends on the codes before it

The first arrangement split both tables over two equal runs of 49 codes, each
starting at code 0 (build/signoff/model-ss-sch-order1, schematic, ss). Fine 17,
the first code of the second run, came 17 codes after code 0, and its step from
fine 16 read 5.00 ps against a mean of 6.50 ps. Tap 1 came after fine 16 and its
step read 115.29 ps against 112.5 ps. Code 0 read again after fine 63 was 5.61 ps
later than at the start, and after tap 31 2.02 ps later. With code 0 and fine 16
put in as lead-in codes (build/signoff/model-ss-sch-order2), code 0 after fine 16
still read 2.69 ps late, fine 16 after a jump from code 0 read 1.36 ps early,
and the step to tap 1 read 114.97 ps. With every table walked up from the
shared start (the arrangement above) the step to tap 1 is 112.92 ps.

The delay of a code therefore depends on the codes held before it, by up to
5.6 ps on the schematic after the fine code falls from 63 to 0, and by less than
1 ps after the taps fall from 31 to 0 (0.14 ps on the schematic, 0.84 ps
extracted). The effect lasts for many periods, since tap 1 to 31 stayed about
2.5 ps late after one visit to fine 16. Which node holds this memory was not
traced. The tables now read each code one step after its neighbour, as the
delay bench does, and dtc_history_ps reports the size of the effect. In the loop
the fine code jumps every reference period, so this part of the DTC's error is
not in the model's tables, and the spur does not include it.

### Operating-point form against the periodic walk

We compared the tables of the CI run's periodic walk with those of benches/dtc_codes_op.sp, which reads each code from its own operating point (doc/notes/dtc-bench-cost.md, section Model bench, DTC codes from the operating point). Both are on the same extracted netlist at the same corner. The new delays are from build/mc-op-tt, build/mc-op-ss and build/mc-op-ff, and the spur of each table is taken with `python3 -m grainclk.model_bench --from-logs CI_FOLDER --dtc-logs RUN_FOLDER`, which refits the model from the CI run's band, pump and filter logs with the DTC delays of either run. With the CI run's own DTC logs it gives the CI run's spur to the last digit.

| Figure | tt, periodic | tt, operating point | ss, periodic | ss, operating point |
|---|---|---|---|---|
| delay at code 0 | 3,108.70 ps | 3,121.87 ps | 4,073.44 ps | 4,089.87 ps |
| shift along the fine codes | | 12.40 to 16.11 ps | | 16.30 to 19.30 ps |
| shift along the taps | | 7.21 to 13.95 ps | | 9.56 to 17.27 ps |
| fine end-point step | 3.3767 ps | 3.3897 ps (+0.39%) | 5.4232 ps | 5.4472 ps (+0.44%) |
| coarse end-point step | 124.564 ps | 124.402 ps (−0.13%) | 152.493 ps | 152.285 ps (−0.14%) |
| largest change of fine INL (end-point line) | | 2.21 ps (code 56), rms 0.67 ps | | 2.05 ps (code 24), rms 0.73 ps |
| largest change of coarse INL (end-point line) | | 1.27 ps (tap 29), rms 0.62 ps | | 1.83 ps (tap 14), rms 0.86 ps |
| dtc_fine_inl_ps | 3.47 | 2.70 | 3.79 | 4.10 |
| dtc_coarse_inl_ps | 3.67 | 3.68 | 4.87 | 4.88 |
| dtc_fine_dnl_ps | 2.39 | 1.15 | 2.41 | 1.09 |
| dtc_fine_step_min_ps | 1.13 | 2.24 | 3.02 | 4.36 |
| spur_dbc | −44.13 (N = 17, F = 0x9000) | −44.15 (N = 19, F = 0xFD71) | −39.90 (N = 18, F = 0x7000) | −41.39 (N = 18, F = 0x7000) |
| change of spur_dbc | | −0.01 dB | | −1.49 dB |
| a tenth of the margin to frac_spur (−35 dBc) | 0.91 dB | | 0.49 dB | |

At ff_m40C_1v89 (build/mc-op-ff) the first edge came 2.71 to 10.89 ps late, the fine end-point step moved by −0.23% and the coarse one by −0.17%, and the INL changed by up to 1.74 ps (fine, code 30) and 1.98 ps (coarse, tap 27). dtc_fine_dnl_ps went from 1.70 to 0.88 and dtc_fine_step_min_ps from 0.34 to 1.23. spur_dbc went from −47.80 dBc (N = 18, F = 0x3000) to −46.12 dBc (N = 17, F = 0x3000), a change of +1.68 dB against a tenth of the margin of 1.28 dB. There the fine table makes the difference (−45.86 dBc with the fine table from the operating point and the periodic coarse table).

At tt the spur moves by 0.01 dB, but at ss by 1.49 dB, three times the tenth of its margin, and at ff by 1.68 dB. At ss the move would carry frac_spur_stretch (−40 dBc) from a miss to a pass. The INL moves by up to 2.2 ps, not well under a ps. The form therefore does not stand, and the bench keeps the periodic walk.

At ss the coarse table makes the difference. With the periodic fine table and the coarse table from the operating point the spur is −41.39 dBc, and with the fine table from the operating point and the periodic coarse table −39.37 dBc (build/scratch/decompose.py). The coarse INL of the walk is 0.7 to 1.8 ps lower at the taps reached by s0 falling and s1 rising (2, 6, 10 and so on), which the walk's history gives and the operating point does not. In the fine table the walk's low readings lie where several bits change (such as codes 16, 24, 40, 48 and 56). At tt one period at the code moved fine 15 by 14.95 ps and fine 16 by 15.41 ps from the operating point. The walk read 16 within 0.2 ps of its one-period delay but 15 1.4 ps later than its own, so the small step into 16 comes from the bias state and the history together.

Neither table has the loop's own history, in which the code moves by the fractional step every reference period. Both the periodic bias state and the history move single codes by 1 to 2.5 ps, which is the size of the INL that sets the spur at ss.

## Fine array on the extracted netlist

The CI run of signoff/dtc.toml on the first fine array, before the leaf gating, read fine steps of −4.6 to 10.4 ps at tt_27C_1v80 against a mean of 3.6 ps (−0.8 to 8.3 ps at ff_m40C_1v89, −0.6 to 9.0 ps at ss_125C_1v71), while the schematic had given 0.96 to 5.44 ps. We looked for the cause in scratch copies of benches/delay_fine.sp on the extracted netlist of that layout at tt_27C_1v80 (decks under build/scratch and runs under build/signoff in a separate working copy, not kept). They measure every period twice, from in to t0 (the fine stage) and from in to out, so the line's share (t0 to out) is read apart. One deck counts the code from 0 to 63 as the bench does. The other visits 1, 8, 16, 31, 32, 47, 48, 62 and 63 from several previous codes and holds some of them for two or three periods, and it saves vbp and one plate of each bit.

### What was seen

- The line's share moved from period to period with the coarse code fixed, by 9.7 ps at the bench's default trtol (3521.0 to 3530.7 ps, build/signoff/scr-all-tt-0) and by 0.9 ps at trtol 1 (3512.7 to 3513.6 ps over 45 periods, build/signoff/scr-hist-t1-tt). In the count from 0 to 63 the line alone gave steps of −6.5 to 8.7 ps, so most of the CI figure came from the time step, not from the cell. The bench's own deck rerun with trtol 1 on the same netlist gave steps of 1.44 to 5.83 ps (mean 3.58 ps, build/scratch/bench-t1-tt-old), with the largest errors at 16 and 17, 32 and 33, and 48 and 49 (−2.1 and +2.3 ps at 32 and 33). benches/delay_fine.sp has run at trtol 1 since.
- The fine stage read one code up to 3.5 ps apart, depending on the code before it (code 32 read six times, 1604.9 to 1608.4 ps at trtol 1). It was early after a change that cleared g0 to g4, and the steps into 16, 32 and 48 came out between −1.2 and 0.3 ps.
- vbp at the next rising input followed the last change of the code. It sat 0.34 mV low after the change from 63 to 32 and 0.35 mV high after 32 to 63, against 600.70 mV with 32 held, and a held code read about 8 ps later for each mV of vbp.
- The plate of an open unit sat between −60 and −264 mV before the ramp, depending on which gate lines had changed since its switch opened. Every plate of f0 to f4 moved by about 85 mV on each change of g5. With the gate lines' capacitors to vbp deleted (see Cause), code 31 read 2.4 ps later when the 32 plates of f5 sat 250 mV lower.

All figures in this list are from the extracted layout of the first fine array.

### Cause

The gate lines change in the load window, and two kinds of node keep the charge that they take until the next ramp:

- vbp. Each gate riser ran on met3 across the control row's vbp track, which starts at the bias devices left of the risers (0.14 to 0.22 fF a line, 0.85 fF from g0 to g4 together). xcbp holds vbp, so a change of several lines in one direction was still there at the next ramp. With the twelve capacitors from g0 to g5 to vbp and ib_dtc (1.17 fF) deleted from a copy of the extracted netlist, every repeated code read within 0.9 ps and the steps into 16, 32 and 48 became 3.4, 2.9 and 3.3 ps (trtol 1, build/scratch/trial-bias).
- The plates of open units, which float. In the old unit the plate rose on met1 across all six gate tracks to a track beside g5 (0.22 fF to g5 on every plate), and the gate strip ran beside the plate for a length that grew with the bit (0.20 fF to the unit's own line at f0, 0.53 fF at f5). Deleting only the plates' capacitors to other gate lines and to other plates (28.9 fF, build/scratch/trial-plates) left the error from vbp in place, so the plates alone do not explain the uneven steps, but they made each code depend on its history by up to 2.4 ps.

### Fix

- The unit is drawn without the row cell. g0 to g5 run on met2 along its bottom, above the vssa rail, and the switch sits above them. Its source strip drops to the rail across the gate lines, and its gate strip runs on met1 across all six lines with via1 only on its own line, so every unit has the same strip. The plate leaves the drain on via1 and via2 and rises on met3 straight into its MIM, so no gate line passes a plate. The unit keeps its 2.6 × 8.0 µm.
- The gate risers leave the control row on met3 and cross its upper tracks on met4, between a hop 0.6 µm above the g5 track and one above the row, over a vdda plane on met3 tied to the row's vdda rail. A met4 strip over the vssa strip between ib_dtc and g0 shields the hop from the ib_dtc riser, which the hop alone had brought from 0.13 to 0.19 fF.
- With less wire on the plates an open unit loads fine less, and the step grew by 21% (mean 4.30 ps at tt, span 270.6 ps at trtol 1, build/signoff/scr-all-t1-tt-1). xmfs went from 100 to 120 µm (30 fingers of 4 µm), which brought the mean step back to 3.6 ps. The control row grew to 212.2 µm.

| Extracted wiring (fF) | Before | After |
|---|---|---|
| Plate of one unit, total | 1.57 to 1.71 | 0.80 to 0.85 |
| Plate to its own gate line | 0.20 to 0.57 | 0.03 to 0.10 |
| Plate to any other gate line, largest | 0.23 | 0.07 |
| Plate to other plates | 0.12 to 0.28 | 0.12 to 0.24 |
| g0, g1, g2, g3, g4, g5 to vbp | 0.15, 0.14, 0.17, 0.22, 0.17, 0.14 | 0.11, 0.07, 0.02, 0.04, 0.04, 0.07 |
| g0 to ib_dtc | 0.13 | 0.13 |
| g5 to fine | 2.28 | 1.68 |

Before is the extraction behind build/signoff/scr-all-tt-0, after the one of build/signoff/fine-3. The g0 line still takes 0.11 fF from vbp where its track and the foot of its riser pass the drain strip of xmbf in the control row. After the change an open plate sits at −70 to −115 mV whatever the history (build/signoff/scr-all-t1-tt-1), and vbp at the rising input stays within 0.2 mV over the count.

### Attempts

DRC (Magic and KLayout) was clean and LVS matched in every attempt. The planted fault tests/faults/dtc_layout_open_unit.patch still applies to the new unit, and LVS of a patched copy of attempt 1 failed with 393 nets in the layout against 391 in the schematic (build/signoff/fine-fault).

| Attempt | Change | Checks | Fine deck at tt_27C_1v80 |
|---|---|---|---|
| 1 | unit redrawn, risers across the control row on met4 | fine-1 | bench: 0.20 to 9.98 ps, mean 4.35 ps, span 274.2 ps (fine-tt-1); trtol 1: 3.30 to 5.30 ps, mean 4.30 ps (scr-all-t1-tt-1) |
| 2 | xmfs 120 µm | fine-2 | stopped for attempt 3 |
| 3 | met4 strip between the ib_dtc riser and the hop | fine-3 | see below |

Run folders are under build/signoff of that working copy. "bench" is benches/delay_fine.sp through `signoff sim` as it then was, at the default trtol. "trtol 1" is the same count with trtol 1, either the scratch deck or the bench's own deck rerun by hand with only that option changed.

| Corner | Deck | Largest step (ps) | Smallest step (ps) | Mean step (ps) | Fine span (ps) | Run |
|---|---|---|---|---|---|---|
| tt_27C_1v80 | trtol 1, before this change | 5.83 | 1.44 | 3.58 | 225.2 | build/scratch/bench-t1-tt-old |
| tt_27C_1v80 | bench | 10.37 | −4.24 | 3.60 | 226.8 | fine-tt-3 |
| tt_27C_1v80 | trtol 1 | 4.30 | 2.30 | 3.57 | 224.6 | scr-all-t1-tt-3 |
| ff_m40C_1v89 | bench | 7.24 | −2.79 | 2.79 | 175.6 | fine-ff-3 |
| ff_m40C_1v89 | trtol 1 | 3.61 | 1.89 | 2.78 | 175.4 | build/scratch/bench-t1-ff-3 |
| ss_125C_1v71 | bench | 9.45 | −0.18 | 4.52 | 284.6 | fine-ss-3 |
| ss_125C_1v71 | trtol 1 | 5.29 | 3.11 | 4.52 | 284.8 | build/scratch/bench-t1-ss-3 |

All but the first row are from the extracted layout of attempt 3. At trtol 1 every step lies within 1.3 ps of the mean at tt, 0.9 ps at ff and 1.4 ps at ss. At tt the scratch count reads the same in the fine stage (t0) as at out, and the line's share stays within 0.7 ps. At the default trtol the bench's steps lie up to 7.8 ps from the mean (tt), with the same mean and span, and dtc_drawn_fine_step (at most 15 ps) is met at all three corners. The schematic with the wider source gives a mean step of 3.65 ps and a span of 230.1 ps at tt (build/signoff/fine-sch-tt-3, default trtol), within 3% of the extracted layout. The whole generator's runs were not repeated on that layout.

The array was built in a separate working copy beside the leaf gating. On the gated layout with the first units, the delay bench at trtol 2 read the fine code monotonic at every corner (smallest steps 1.70, 2.58 and 0.63 ps at tt, ss and ff, see Results of the gated line).

At the default trtol the time step alone moved single steps by about ±6 ps on the extracted netlist, so the row read the tolerance rather than the cell. The count at trtol 1 took 22 to 25 minutes of wall time at tt and ff, against 12 to 13 minutes at the default, beside other runs, and the deck has run at trtol 1 since.

### On the gated layout

The redrawn array was then merged onto the gated layout, which adds the leaf NOR2s, the four NAND2 decoders and dis0 to dis3 to the control row. DRC and LVS passed on the merge at once (build/signoff/merge-check), but its extraction put 0.88 fF between g5 and vbp, against 0.07 fF on the array's own layout. The decoders stand right of the bias devices and push the line drive 25 µm to the right, and with it the left ends of armed and in. Over the 26 µm between the foot of the g5 riser and the line drive, the g5 track faced vbp across two empty tracks. The gated layout with the first units already had the same coupling (0.94 fF), besides the 0.14 to 0.23 fF that each of g0 to g4 took from vbp there through its riser.

A vdda line on the track of in now runs from the left end of vbp to 0.4 µm short of in, and rises at its right end on met3 to the control row's vdda rail. It took g5 to vbp down to 0.03 fF, and every gate line is now at most 0.07 fF to vbp and 0.08 fF to ib_dtc.

| Extracted coupling (fF) | Gated, first units | Redrawn array alone | Merged | Merged, vdda line |
|---|---|---|---|---|
| g0, g1, g2, g3, g4, g5 to vbp | 0.15, 0.17, 0.23, 0.19, 0.14, 0.94 | 0.11, 0.07, 0.02, 0.04, 0.04, 0.07 | 0.09, 0.05, 0.02, 0.03, 0.03, 0.88 | 0.07, 0.01, 0.01, <0.01, <0.01, 0.03 |
| any gate line to ib_dtc, largest (g0) | 0.08 | 0.13 | 0.08 | 0.08 |
| g2 to t0 | 8.72 | 6.68 | 9.11 | 9.11 |
| any other gate line to t0, largest | 0.11 | 0.08 | 0.11 | 0.11 |
| g5 to fine | 3.11 | 1.68 | 2.23 | 2.23 |
| g0 to g4 to fine | 0.65 to 0.96 | 0.70 to 0.94 | 0.70 to 0.94 | 0.70 to 0.94 |
| g0 to g4 to armed, and g5 | 0.12, 2.62 | 0.12, 2.62 | 0.12, 2.62 | 0.12, 2.62 |
| any gate line to dis0 to dis3 | 0.07 to 0.15 | | 0.04 to 0.06 | 0.04 to 0.06 |

The columns are Magic's extractions (`make extracted`) of the gated layout on main before the merge (83bad55), of the redrawn array on its own branch (b31cf3a), of the merge (201db8c, the layout of build/signoff/merge-check) and of this layout (build/signoff/fa-1), all made in copies under build/scratch. g2 shares its track with ib_dtc and runs beside t0 from the bias devices to the detector, about 90 µm, which the decoders and the wider source made longer. g2 moves only in the load window, while t0 is low and driven by the detector's output inverter, and during the edge g2 sits at a rail behind its driver, so the 9.1 fF is a fixed load on t0 whatever the code. In the delay bench at ss the 15 fine steps that change g2 averaged 5.20 ps against 5.26 ps for the others (build/signoff/fa-delay-ss). g5 to armed and g5 to in (7.4 fF) come from the tracks above g5 and are the same as before the merge. armed and in are driven all the time.

vbp still takes 0.36 fF from dis0, 0.17 fF from dis3, 0.13 fF from each of dis1 and dis2, and 0.31 fF from sb1, all as on the gated layout with the first units. These lines move on coarse code changes only, and their strips to the decoders cross the vbp track. They were not changed here.

The checks on this layout (`signoff run signoff/dtc.toml --only drc,lvs,pex`, build/signoff/fa-1, and fa-2 on the committed sources) found no DRC violation, matched 832 devices and 16 ports in LVS and gave 3,916 fF of wiring (3,911 fF on the merge). tests/faults/dtc_layout_open_unit.patch applied to a copy of the tracked files (build/scratch/faultcopy) failed LVS as it must, with 434 nets in the layout against 432 in the schematic and g0 unmatched (build/scratch/faultcopy/build/signoff/fa-fault).

All the runs below are on the merged netlist of the extraction of build/signoff/fa-1, through `signoff sim` as committed, one run a corner, two at a time beside other runs on the machine (load average 2 to 6). The fine deck (benches/delay_fine.sp, trtol 1, ideal 10 µA bias, tap 15):

| Corner | Largest step (ps) | Smallest step (ps) | Mean step (ps) | Fine span (ps) | Wall time | Run |
|---|---|---|---|---|---|---|
| tt_27C_1v80 | 4.23 | 2.75 | 3.53 | 222.2 | 24.0 min | build/signoff/fa-fine-tt |
| ff_m40C_1v89 | 4.22 | 1.90 | 2.75 | 173.0 | 27.8 min | build/signoff/fa-fine-ff |
| ss_125C_1v71 | 5.35 | 3.52 | 4.50 | 283.2 | 22.8 min | build/signoff/fa-fine-ss |

Every step lies within 1.5 ps of the mean at every corner (0.78 ps at tt, 1.47 ps at ff, 0.98 ps at ss), so the count is monotonic, and dtc_drawn_fine_step (at most 15 ps) is met with the largest step 5.35 ps at ss. The means and spans are 0.6 to 1.4% below those of attempt 3 on the ungated layout.

The delay bench of the whole generator (benches/delay.sp, with biasgen, every tap and fine code, trtol 2):

| Figure | tt_27C_1v80 | before | ss_125C_1v71 | before | ff_m40C_1v89 | before | Row |
|---|---|---|---|---|---|---|---|
| range (ns) | 3.863 | 3.863 | 4.728 | 4.728 | 3.160 | 3.161 | dtc_range, at least 2 ns |
| coarse steps (ps) | 122.9 to 126.5 | 122.8 to 127.1 | 150.2 to 156.2 | 149.9 to 156.6 | 100.1 to 103.3 | 100.0 to 104.2 | |
| largest fine step, mean (ps) | 4.52, 3.35 | 5.48, 3.38 | 6.76, 5.25 | 7.78, 5.42 | 3.73, 2.09 | 4.27, 2.03 | dtc_fine_step, at most 15 ps |
| smallest fine step (ps) | 2.20 | 1.70 | 4.29 | 2.58 | 1.15 | 0.63 | |
| fine span over the largest coarse step | 1.67 | 1.67 | 2.12 | 2.18 | 1.28 | 1.22 | dtc_fine_span, at least 1 |
| DNL, coarse and fine (ps) | 1.89, 1.17 | 2.52, 2.10 | 3.64, 1.51 | 4.05, 2.84 | 1.85, 1.64 | 2.28, 2.24 | dtc_dnl, at most 3 ps |
| INL, coarse and fine (ps) | 5.17, 5.83 | 6.23, 5.04 | 6.91, 7.97 | 6.95, 6.99 | 3.94, 4.84 | 4.43, 4.61 | |
| extra output edges | 0 | 0 | 0 | 0 | 0 | 0 | dtc_glitches |
| delay at tap 0, fine 0 (ns) | 2.883 | 3.107 | 3.785 | 4.073 | 2.191 | 2.365 | |
| supply at 50 MHz (µA) | 290 | 292 | 284 | 285 | 301 | 302 | |
| wall time (min) | 38.6 | | 27.1 | | 39.3 | | |

The runs are build/signoff/fa-delay-tt, fa-delay-ss and fa-delay-ff, all from the extracted layout (biasgen from its schematic). The columns "before" are the gated layout with the first units (Results of the gated line). dtc_fine_span holds at every corner, lowest at ff with 1.28 (1.22 before). dtc_dnl is now met at tt and ff and still missed at ss, by the step into tap 21 (156.16 ps against a mean of 152.53 ps). At ss the steps into odd taps are still 1.0 ps longer than into even ones (1.8 ps before). Why the coarse DNL fell at every corner was not traced, since nothing on the coarse path was changed on purpose. At ss the fine steps above code 32 are 0.47 ps shorter than below it (4.99 against 5.45 ps on average), which makes most of the fine INL of 7.97 ps, and its cause was not traced either. The delay at code 0 is 0.17 to 0.29 ns shorter, which the redrawn fine stage (less wire on the plates, a wider source) can explain, although the stage's share was not read apart. The model's loop delay moves with it.

### Open points

- dtc_dnl is missed at ss by 0.64 ps. vbp still takes 0.13 to 0.36 fF from each disable line and 0.31 fF from sb1, which move on coarse code changes. Whether these kicks set the odd and even steps was not tried.
- A plate that has not been switched since start-up sits near 0 V (2 to 18 mV in the count), against about −100 mV once its switch has opened. In the count from 0 to 63 that holds for every f5 plate up to code 31, and it is worth about 1 ps over the 32 units. A reset of every open plate in the load window would remove it, but it needs a line from the control row into the array.
- The schematic was not run with the wider source at ss and ff. Both configurations ran on this layout in the clean-clone CI run of 74ffa5a: the delay bench gave the figures above again to the last digit, the model bench read frac_spur −43.7, −42.6 and −44.2 dBc at tt, ss and ff (−44.1, −39.9 and −47.8 dBc on the layout before, CI run of 87676b4), loop_whole read lock_frequency 70.4, 72.0 and 134.4 ppm, and signoff/dtc.toml passed with its layout fault caught.
