# dtc: layout

The DTC is drawn by layout/dtc.py, a klayout.db script that writes build/gds/dtc.gds (`make layout`, under a second). It reads the device sizes from spice/dtc.sp and draws every device from the kit's layers. signoff/dtc.toml judges the drawn cell with Magic and KLayout DRC, Magic and Netgen LVS and Magic's capacitance extraction, and runs benches/delay_fine.sp on the extracted netlist for the row dtc_drawn_fine_step.

## Floorplan

The top cell dtc is 334.2 × 155.5 µm. From the bottom up it holds:

- the control row (207 × 25.5 µm) with the 106 devices of the bias, line drive, fine stage, detector, code latches, load window and output inverter;
- the fine array and the two large MIMs above the control row;
- a band where root returns to the left zone and tail crosses to the load window, both on met2;
- the tap line, 33 taps abutted in signal order;
- five rows of the selection tree, one row a level.

A zone 14 µm wide on the left carries the met3 risers of root, s0 to s4, sb0 to sb4 and one strap for each supply. No riser therefore crosses the tap line or the tree, and every row's rails meet the straps there. Right of the zone, the risers of t0, ib_dtc and g0 to g5 rise from the control row, with a vssa strip on met3 between ib_dtc and g0, because a code line beside the line's bias shifted the delay by the direction of its last change (see the note on the DTC's line drive and load window). Tail does not use the zone. It leaves the dummy tap at the right end of the line, runs along the band only as far as the load window and drops on met3 to its own short track in the control row, over a part of the block that holds nothing else above the control row. The load window therefore sits at the right end of the control row, and x and tailb run along the row from the line drive at its left end.

| Cell | Size (µm) | Instances | Contents |
|---|---|---|---|
| tap | 9.69 pitch × 9.79 | 33 | dtc_tap, 10 devices |
| mux | 10.89 × 8.6 | 31 | dtc_mux, 6 devices |
| unit_f0 to unit_f5 | 2.6 × 8.0 | 63 | one 1 × 1 µm MIM and its switch, gate on g0 to g5 |
| control | 212.2 × 25.5 | 1 | every other device of dtc but the MIMs |

### Row cells

The mux and the control row are row cells. Every row cell has its PMOS along the top in one n-well, with the n-taps under the vdda rail, and its NMOS along the bottom, with the p-taps under the vssa rail. Each device gets its own column. Between the two rows runs a channel of horizontal met2 tracks. Each row cell has its own table of net to track in layout/dtc.py, where nets whose spans lie apart may share a track, and the script stops if two nets on one track overlap. In the control row the fine ramp's track lies between vbp and g1, which do not switch while the ramp runs. Every source, drain and gate reaches its track on its own met1 strip, so no two columns share metal. Devices wider than 4 µm are split into fingers of equal width (xmfs 30 × 4 µm, xmfp 4 × 4 µm, xmdf 2 × 4 µm, and 2 × 4 µm for the PMOS of every s and g driver), which LVS merges again.

### Tap cell

The tap is drawn like a standard cell rather than as a row cell, so that its inner nodes never reach metal:

- The two starving devices share one diffusion along the bottom, 10 fingers of 3 µm at L = 0.5 µm on one poly bar (ib_dtc). xms1 takes two fingers from na and xms2 eight from nb, and the two meet on a shared vssa strip.
- The pitch stays at 9.69 µm, although the diffusion now needs only 8.9 µm, so each first-level mux input still sits straight above its leaf. The spare 0.79 µm lies at the right end of the cell, where the line's met1 runs on to the next tap.
- The four inverters (xmp1/xmn1, xmp2/xmn2, xmlp/xmln, xmkp/xmkn) stand above as PMOS-over-NMOS columns on common gates. Each gate is contacted at mid height over its own source column, where there is no other li1.
- Node a is the drain strip of the first inverter and a 0.8 µm li1 stub to the next gate, and lm is done the same way. na and nb reach their sources on li1 strips from the starving diffusion.
- The line crosses the cell on met1 at gate height. Out leaves the second inverter's drain, takes the gate of xmlp/xmln on its way, and runs to the right edge, where it becomes the next tap's in and ends on that tap's first gate. Every line node therefore has the same 8.3 µm of met1.
- The vssa sources of the last two inverters drop to the rail on met1, because the starving strips take the li1 below them. ib_dtc runs across the cell on met2 and leaf rises from a met2 pad on the drain of xmkp.

The old tap was a row cell of 22.13 µm with a met1 column and a met2 track for every terminal.

### Tap line and tree

The taps abut, and a tap's out meets the next tap's in at the cell edge, so every tap drives the same wire into the next. The dummy tap closes the line and gives tail. Each leaf rises on met3 straight into its first-level mux, which is made 10.89 µm wide so that its inputs sit exactly above the two leaves (a jog of 0.3 µm would break the via2 spacing). Higher levels use a met2 jog. Every mux is centred between its two children, so each of the 32 paths has the same wire at every level. Inside the mux, the inputs' track lies between s and sb, with y at the bottom and out at the top. With the inputs beside y, the unselected leaf of a first-level mux coupled 1.0 to 1.3 fF into y, and every odd tap came out about 40 ps late (see the note on the DTC's line drive and load window). A tap-to-tap difference in wire load would show as DNL at the detector, which is why the line is abutted rather than routed.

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

The first delay_fine deck, with trtol=1 and every node saved, had not finished after 20 minutes at tt_27C_1v80 on the schematic (build/signoff/fine-sch-tt, 11.3 minutes of CPU on a loaded machine). It now keeps only in, out and vdd, runs at the default trtol with reltol 1e-4, and has a 45-minute bound. The run was not profiled, so which change saved the most is not known.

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

signoff/grainclk.toml still simulates the schematic DTC, without the wire
estimates that LVS refused, so every figure of the DTC in that configuration
is from the schematic alone (dtc_layout_key in the pending list). With the
dtc's layout key given, `signoff sim` runs of the delay, model and loop_whole
benches started on the extracted netlist at ss_125C_1v71 and ff_m40C_1v89
(build/x7, not kept). Beside them are the schematic's figures from the last
whole sign-off run.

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

The whole sign-off with the key was not run. The extracted delay bench costs
about 2.3 times the schematic's, and the fine-step deck of signoff/dtc.toml
runs the same netlist beside it, so the two decks take about 90 CPU-minutes a
corner against lines of 20 and 10. In the last whole run the three schematic
delay runs took 54 to 60 minutes of wall time each and the run took 107
minutes in CI, and an estimate from these costs puts the whole run with the
extracted DTC past 120 minutes. Every input edge and its falling edge run all
33 taps at every code, so every period of a delay deck costs about the same
(doc/notes/dtc-bench-cost.md).

## Fine array on the extracted netlist

The CI run of signoff/dtc.toml before this change read fine steps of −4.6 to 10.4 ps at tt_27C_1v80 against a mean of 3.6 ps (−0.8 to 8.3 ps at ff_m40C_1v89, −0.6 to 9.0 ps at ss_125C_1v71), while the schematic had given 0.96 to 5.44 ps. We looked for the cause in scratch copies of benches/delay_fine.sp on the extracted netlist at tt_27C_1v80 (decks under build/scratch, not kept). They measure every period twice, from in to t0 (the fine stage) and from in to out, so the line's share (t0 to out) is read apart. One deck counts the code from 0 to 63 as the bench does. The other visits 1, 8, 16, 31, 32, 47, 48, 62 and 63 from several previous codes and holds some of them for two or three periods, and it saves vbp and one plate of each bit.

### What was seen

- The line's share moved from period to period with the coarse code fixed, by 9.7 ps at the bench's default trtol (3521.0 to 3530.7 ps, build/signoff/scr-all-tt-0) and by 0.9 ps at trtol 1 (3512.7 to 3513.6 ps over 45 periods, build/signoff/scr-hist-t1-tt). In the count from 0 to 63 the line alone gave steps of −6.5 to 8.7 ps, so most of the CI figure came from the time step, not from the cell. The bench's own deck rerun with trtol 1 on the same netlist gave steps of 1.44 to 5.83 ps (mean 3.58 ps, build/scratch/bench-t1-tt-old), with the largest errors at 16 and 17, 32 and 33, and 48 and 49 (−2.1 and +2.3 ps at 32 and 33).
- The fine stage read one code up to 3.5 ps apart, depending on the code before it (code 32 read six times, 1604.9 to 1608.4 ps at trtol 1). It was early after a change that cleared g0 to g4, and the steps into 16, 32 and 48 came out between −1.2 and 0.3 ps.
- vbp at the next rising input followed the last change of the code. It sat 0.34 mV low after the change from 63 to 32 and 0.35 mV high after 32 to 63, against 600.70 mV with 32 held, and a held code read about 8 ps later for each mV of vbp.
- The plate of an open unit sat between −60 and −264 mV before the ramp, depending on which gate lines had changed since its switch opened. Every plate of f0 to f4 moved by about 85 mV on each change of g5. With the gate lines' capacitors to vbp deleted (see Cause), code 31 read 2.4 ps later when the 32 plates of f5 sat 250 mV lower.

All figures in this list are from the extracted layout before this change.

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

Run folders are under build/signoff. "bench" is benches/delay_fine.sp through `signoff sim` as committed, at the default trtol. "trtol 1" is the same count with trtol 1, either the scratch deck or the bench's own deck rerun by hand with only that option changed.

| Corner | Deck | Largest step (ps) | Smallest step (ps) | Mean step (ps) | Fine span (ps) | Run |
|---|---|---|---|---|---|---|
| tt_27C_1v80 | trtol 1, before this change | 5.83 | 1.44 | 3.58 | 225.2 | build/scratch/bench-t1-tt-old |
| tt_27C_1v80 | bench | 10.37 | −4.24 | 3.60 | 226.8 | fine-tt-3 |
| tt_27C_1v80 | trtol 1 | 4.30 | 2.30 | 3.57 | 224.6 | scr-all-t1-tt-3 |
| ff_m40C_1v89 | bench | 7.24 | −2.79 | 2.79 | 175.6 | fine-ff-3 |
| ff_m40C_1v89 | trtol 1 | 3.61 | 1.89 | 2.78 | 175.4 | build/scratch/bench-t1-ff-3 |
| ss_125C_1v71 | bench | 9.45 | −0.18 | 4.52 | 284.6 | fine-ss-3 |
| ss_125C_1v71 | trtol 1 | 5.29 | 3.11 | 4.52 | 284.8 | build/scratch/bench-t1-ss-3 |

All but the first row are from the extracted layout of attempt 3. At trtol 1 every step lies within 1.3 ps of the mean at tt, 0.9 ps at ff and 1.4 ps at ss. At tt the scratch count reads the same in the fine stage (t0) as at out, and the line's share stays within 0.7 ps. At the default trtol the bench's steps lie up to 7.8 ps from the mean (tt), with the same mean and span, and dtc_drawn_fine_step (at most 15 ps) is met at all three corners. The schematic with the wider source gives a mean step of 3.65 ps and a span of 230.1 ps at tt (build/signoff/fine-sch-tt-3, default trtol), within 3% of the extracted layout. The whole generator simulates that schematic, and its runs were not repeated.

### Open points

- At the bench's default trtol the time step alone moves single steps by about ±6 ps on the extracted netlist, so dtc_drawn_fine_step reads the tolerance rather than the cell. The same count at trtol 1 took 22 to 25 minutes of wall time at tt and ff, against 12 to 13 minutes for the bench, beside other runs. The row and the bench were left as they are.
- The fine span against the coarse step was not run here. The coarse steps still alternate between even and odd taps (147 to 156 ps and 89 to 108 ps at tt, see the note on the DTC's line drive and load window), and the fine span stays where it was before this change.
- A plate that has not been switched since start-up sits near 0 V (2 to 18 mV in the count), against about −100 mV once its switch has opened. In the count from 0 to 63 that holds for every f5 plate up to code 31, and it is worth about 1 ps over the 32 units. A reset of every open plate in the load window would remove it, but it needs a line from the control row into the array.
