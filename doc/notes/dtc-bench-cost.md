# dtc: cost of the delay testbenches

Two decks measure the DTC. benches/delay.sp runs the schematic dtc with biasgen for the rows dtc_range, dtc_fine_step, dtc_fine_span, dtc_glitches and dtc_dnl, and benches/delay_fine.sp runs the extracted dtc alone for dtc_drawn_fine_step. The CPU budget gives the first 20 core-minutes a corner and the second 10. In the clean-clone sign-off run the delay bench took 62.4, 56.5 and 67.6 minutes at tt_27C_1v80, ss_125C_1v71 and ff_m40C_1v89, and the last sign-off run of delay_fine took 34 to 37 minutes a corner.

## Where the time goes

Every input edge runs through the whole line of 33 taps and the selection tree, whatever the code, so a period costs the same at every code. In a trial at tt (run t3 below) the time points sit in the 6 ns after each input edge, and there is less than one point a period between the end of the rising edge and the falling input. A shorter quiet part would therefore save nothing, and the period stays at the reference period of 20 ns.

The code fixture cost as much as the DTC. Its window is formed by copies of out through two ideal delay lines. ngspice's lossless line sets a breakpoint one delay after every point where the slope of its input reverses and both slopes exceed its `abs` parameter, 1 V/s by default, so every ripple on out set breakpoints 1 ns and 1.5 ns later, each with a cut step and a first-order restart. With `abs=1e9` (1 V/ns) the lines give the same delayed waveforms and no breakpoints on ripple.

## Comparison runs

Both groups ran at tt_27C_1v80 on the committed schematic (xf on the extracted netlist), one ngspice thread a run. The coarse trials run the delay bench's first 222.5 ns (warm-up and taps 0 to 9). The fine trials run the delay_fine deck on the schematic dtc with its ideal 10 µA bias for 17 periods (fine codes 0 to 15 at tap 15), because the fine steps are the figures that a looser setting moves most. Wall and CPU times are from /usr/bin/time, with 2 to 9 other ngspice runs on the eight cores, so the time points are the better measure of cost.

| Run | Settings | Time points | Wall | CPU | Against the first run of its group |
|---|---|---|---|---|---|
| t1 | bench as committed: every node saved, reltol 1e-4, trtol 1, 2 ns maximum step | 23,468 | 302 s | 300 s | reference, steps 77.36 to 77.85 ps |
| t2 | only in, out, vdd and i(vdtc) saved | 23,468 | 285 s | 284 s | the same delays |
| t3 | t2 with the default trtol (7) | 18,114 | 214 s | 213 s | steps up to 1.22 ps and delays up to 4.05 ps off |
| x_noreg | t2 with the code pins driven directly, to cost the fixture | 12,022 | 199 s | 197 s | steps within 0.26 ps, codes one period earlier |
| x_tabs | t2 with `abs=1e9` on the fixture's delay lines | 12,096 | 244 s | 222 s | steps within 0.29 ps, delays within 0.42 ps |
| fs_tight | fine trial, reltol 1e-4, trtol 1 | 19,065 | 304 s | 303 s | reference, steps 3.08 to 3.58 ps |
| fs_tr2 | trtol 2 | 14,562 | 311 s | 269 s | steps up to 0.32 ps off |
| fs_t7 | default trtol | 8,847 | 162 s | 160 s | steps up to 1.21 ps off, largest step 4.32 ps |
| fs_t7r3 | default trtol, reltol 3e-4 | 5,702 | 137 s | 136 s | steps from −14.4 to 16.5 ps, the delay no longer follows the code |
| xf | delay_fine as committed on the extracted dtc, 11 periods | 5,795 | 277 s | 231 s | |

The run folders are under build/helper-bench/. The 0.29 ps by which x_tabs moves the steps of t2 comes only from where the breakpoints placed the time points, so it is the scatter of the tight setting itself.

trtol was then compared over the whole new delay bench at tt, once on the committed schematic (wh_tt against wh2_tt) and once on the dtc schematic as it stood in the work tree during its redesign at 22:27 (whole-tt against wt2).

| Figure | Committed, trtol 1 | trtol 2 | Change | Redesign, trtol 1 | trtol 2 | Change | Tenth of the margin (committed) |
|---|---|---|---|---|---|---|---|
| range_ns | 2.4089 | 2.4121 | +0.0031 | 2.7505 | 2.7535 | +0.0030 | 0.041 |
| fine_step_ps | 4.057 | 3.910 | −0.147 | 4.791 | 4.774 | −0.017 | 1.09 |
| fine_span_ratio | 2.4552 | 2.4469 | −0.0083 | 2.4861 | 2.4812 | −0.0049 | 0.146 |
| extra_edges | 2 | 2 | 0 | 0 | 0 | 0 | |
| dnl_max_ps | 1.017 | 0.870 | −0.148 | 1.272 | 1.254 | −0.018 | 0.198 |
| dnl_coarse_ps | 0.330 | 0.473 | +0.143 | 0.544 | 0.838 | +0.294 | 0.267 |
| dnl_fine_ps | 1.017 | 0.870 | −0.148 | 1.272 | 1.254 | −0.018 | 0.198 |
| fine_step_min_ps | 2.863 | 2.733 | −0.130 | 3.385 | 3.147 | −0.238 | |
| coarse_step_max_ps | 77.995 | 78.281 | +0.286 | 89.187 | 89.390 | +0.203 | |
| inl_fine_max_ps | 1.154 | 1.033 | −0.121 | 1.489 | 1.404 | −0.085 | |
| inl_coarse_max_ps | 0.483 | 0.722 | +0.239 | 0.870 | 0.942 | +0.072 | |
| repeat_ps | −0.047 | 0.299 | +0.346 | 0.036 | −0.029 | −0.065 | |
| supply_50mhz_ua | 166.83 | 166.85 | +0.01 | 167.77 | 168.11 | +0.34 | |
| extra_edges_short_high | 2 | 2 | 0 | 0 | 0 | 0 | |
| CPU | 39.9 min | 25.6 min | | 49.5 min | 26.8 min | | |

In both, every figure that a row reads moved by less than a tenth of its margin. On the redesign's netlist dnl_coarse_ps, the coarse half of dtc_dnl that no row reads alone, moved by 0.29 ps, more than a tenth of its own margin (0.25 ps there), while dnl_max_ps moved by 0.02 ps. The figures without a limit moved by up to 0.35 ps, about what the tight setting itself gives when only the placement of its time points changes (below).

## Settings

| Deck | Saved | reltol | trtol | Maximum step | Fixture lines |
|---|---|---|---|---|---|
| delay | in, out, vdd, i(vdtc) | 1e-4 | 2 | 2 ns | abs=1e9 |
| delay_fine | in, out, vdd | 1e-4 | 2 | 2 ns | none |

- Only the measured nodes are saved, which saves 5%.
- The fixture's lines take `abs=1e9`, which halves the time points and keeps the sampling window 1 ns to 1.5 ns after each rising edge of out.
- The delay bench runs at trtol 2, which saves another 23% of the time points (36% of the CPU time on the committed schematic). The default trtol moved single steps by 1.2 ps and is not used.
- reltol stays at 1e-4 in both decks, since 3e-4 loses the order of the fine codes.
- The maximum step stays at 2 ns. At the tight tolerance the step inside the edges is already a few ps, and a bound tied to the edges would only add points in the quiet part.
- delay_fine ran at the default trtol on the schematic, where its largest step moved by 0.74 ps in the fine trials, within a tenth of the row's margin. On the extracted netlist the default moved single edges by up to 4.3 ps, so it went to trtol 1 and then to trtol 2 (On the extracted DTC, cost of a period, below).

A ramp-timed window (run x_ramp) gave the same delays as x_tabs, but it sampled only when out stayed high for 1 ns, which fails in the short-high periods below, so it was not kept.

## Whole runs

| Run | Deck | Netlist | Corner | Time points | Wall | CPU |
|---|---|---|---|---|---|---|
| clean-clone sign-off | delay as committed | committed schematic | tt, ss, ff | | 62.4, 56.5, 67.6 min | |
| wh_tt | delay, new, trtol 1 | committed schematic | tt | 119,849 | 40.1 min | 39.9 min |
| wh2_tt | delay, new, trtol 2 (as committed now) | committed schematic | tt | 92,269 | 25.7 min | 25.6 min |
| whole-tt | delay, new, trtol 1 | dtc during its redesign (22:27) | tt | | 49.9 min | 49.5 min |
| wt2 | delay, new, trtol 2 | the same | tt | | 27.1 min | 26.8 min |
| whole-ss | delay, new, trtol 1 | dtc during its redesign (22:49) | ss | | 47.2 min | 47.1 min |
| wf_tt | delay_fine as committed | extracted dtc, layout of 17:22 | tt | 34,318 | 20.4 min | 20.2 min |

The machine carried six to nine ngspice runs on its eight cores throughout, so these are times under load, as in the sign-off.

On the committed schematic the new delay bench at trtol 1 (wh_tt) against the clean-clone sign-off run at tt:

| Figure | Clean clone | wh_tt | Change | Tenth of the margin |
|---|---|---|---|---|
| range_ns | 2.4070 | 2.4089 | +0.0019 | 0.041 |
| fine_step_ps | 3.877 | 4.057 | +0.180 | 1.11 |
| fine_span_ratio | 2.4555 | 2.4552 | −0.0003 | 0.146 |
| extra_edges | 0 | 2 | +2, both in the short-high periods | 0 |
| dnl_max_ps | 0.835 | 1.017 | +0.183 | 0.217 |
| dnl_coarse_ps | 0.410 | 0.330 | −0.080 | |
| inl_fine_max_ps | 1.357 | 1.154 | −0.203 | |
| inl_coarse_max_ps | 0.783 | 0.483 | −0.300 | |
| fine_step_min_ps | 2.635 | 2.863 | +0.228 | |
| coarse_step_mean_ps | 77.646 | 77.708 | +0.061 | |
| delay0_ns | 1.4003 | 1.4003 | 0 | |
| supply_50mhz_ua | 166.75 | 166.83 | +0.08 | |
| extra_edges_short_high | | 2 | | |
| short_high_ns | | 1.997 | | |

The tolerances are the same in both, so these changes show how far the figures move when only the placement of the time points changes. The INL figures move by up to 0.3 ps.

delay_fine on the present extracted netlist read fine_step_ps 85.52 ps and fine_step_min_ps −85.11 ps, as the last sign-off run did. That layout is being redrawn, so these figures are not the drawn DTC's.

## Short input high time

The delay bench now ends with four periods in which in is high for 2.0 ns, the divider's shortest high time, while the code jumps between its ends (tap 0 at fine 0, and tap 31 at fine 63) as in the four periods before them. A series source cuts the pulse, so the first 101 periods are unchanged. Their rises are counted into extra_edges with the rest, and the deck also prints them alone as extra_edges_short_high, with the measured high time as short_high_ns.

We ran these nine periods alone (the four long jumps first) on the committed schematic at each corner, with the bench's settings (runs xs2_tt, xs2_ss and xs2_ff).

| Corner | in high | out high at tap 31, fine 63 | Extra rises of out |
|---|---|---|---|
| tt_27C_1v80 | 1.997 ns | 0.83 ns | 2 |
| ss_125C_1v71 | 2.003 ns | 0.37 ns | 2 |
| ff_m40C_1v89 | 1.992 ns | 1.12 ns | 2 |

The two extra rises come in the two short periods that start at tap 0. Out rises through tap 0, the fixture presents tap 31 1 ns later, and because in has already fallen and the edge has not reached the dummy tap, the latches are open. The selection moves to tap 31 while it is still low, so out falls, and it rises a second time when the edge arrives there (at tt, out rises 1.40 ns after in, falls at 2.79 ns and rises again at 3.81 ns). This is the failure of finding U5 in the design review, and dtc_glitches fails at every corner on the committed schematic.

Out stays high for only 0.37 to 1.12 ns in these periods, because the falling edge passes the DTC faster than the rising one (at ss, 3.72 ns against 5.35 ns at tap 31, fine 63). The fixture's window still opens, for as long as out was high, since it is formed from delayed copies of out.

The whole runs on the dtc during its redesign (whole-tt, wt2 and whole-ss) read no extra edge in the short-high periods at tt and ss.

## Open items

- The delay bench costs 25.6 CPU-minutes at tt on the committed schematic (wh2_tt), over its line of 20. On the redesign's netlist the trtol 1 runs took 47 minutes at ss against 50 at tt, so ss costs about what tt does. Nothing else in the bench can go without dropping a code or case.
- delay_fine costs 20.2 CPU-minutes at tt on the present extracted netlist (wf_tt), twice its line of 10, and none of the levers above applies to it.
- dtc_glitches fails at every corner on the committed schematic, with 2 extra rises in the short-high periods.
- In the short-high periods out stays high for only 0.37 ns at ss. Whether the fb-domain logic, clocked by out, takes so short a high time has not been checked.
- Not run: the whole delay bench at ff, and at ss on the committed schematic; delay_fine at ss and ff; the comparison runs at any corner other than tt.

## On the extracted DTC

With the dtc's layout key given, the delay bench at ff_m40C_1v89 took 61
CPU-minutes on the extracted netlist of the present layout (build/x7/delay-ff,
one signoff sim run with six to nine other runs on the machine), and the
fine-step deck of signoff/dtc.toml about 32 minutes of wall time beside it
(build/x7/fine-ff). The schematic's delay bench takes about 26 CPU-minutes at
tt on an idle machine. Each period costs about 35 CPU-seconds on the extracted
netlist, against about 15 on the schematic, so the bench, which must keep
every code and case, runs at about three times its line of 20 there. The
layout key is therefore not given yet (doc/notes/dtc-layout.md).

## Model bench, DTC codes from the operating point

The model bench reads the delay of every tap at fine 0 and every fine code at tap 0 from two periodic walks of benches/dtc_codes.sp, each code one 20 ns period after ten periods of warm-up. In the clean-clone CI run the two walks took 21 and 29 minutes side by side at ss_125C_1v71, about 50 of the bench's CPU-minutes, against a line of 12 core-minutes a corner. We tried reading each code from its own operating point instead, with benches/dtc_codes_op.sp (run by `python3 -m grainclk.model_bench --dtc-from-op`). Each of the 96 codes gets one transient that starts at the operating point with the code loaded and the DTC idle, applies one rising input edge and stops once out has crossed half the supply. It has no falling edge and no warm-up, and it keeps reltol 1e-4 and trtol 2.

The form does not stand, because its tables differ from the periodic ones by more than the bench's rule allows. spur_dbc moved by 1.49 dB at ss and 1.68 dB at ff, more than a tenth of its margin to frac_spur at both (0.01 dB at tt), and the INL by up to 2.2 ps (below, and the spur comparison in doc/notes/dtc-layout.md, section INL tap by tap in the model bench). The bench therefore still runs the periodic walk.

### Cost

Every run is on the extracted DTC (build/extracted/dtc_merged.spice of the committed layout, the same netlist as the CI run's), one ngspice thread a run and two runs side by side, with four to seven other runs on the machine.

| Run | Corner | Codes | Wall | CPU |
|---|---|---|---|---|
| build/mc-op-tt, DTC part alone | tt_27C_1v80 | 98 | 7.1 min | 12.7 min |
| build/mc-op-ss, DTC part alone | ss_125C_1v71 | 98 | 6.5 min | 10.5 min |
| build/mc-op-ff, DTC part alone | ff_m40C_1v89 | 96 | 7.4 min | 13.1 min |
| build/signoff/mc-tt, whole bench (`signoff sim`) | tt_27C_1v80 | 96 | 8.7 min | 16.7 min |
| CI run, the periodic walk | ss_125C_1v71 | 98 read, 118 periods | 29 min | about 50 min |

The DTC parts alone ran through build/scratch/ci_codes.py with the CI run's header and cells. The tt and ss runs still read code 0 again at the end of each list, and it read the same to the last printed digit. The operating point converged at every corner, ff_m40C_1v89 included. build/signoff/mc-tt ran from the work tree with the bench reading the operating-point form by default, the path that `--dtc-from-op` now selects, and gave the same delays as build/mc-op-tt. In it the two DTC runs took 6.0 and 4.4 minutes of wall time, about 10.4 CPU-minutes, so the rest of the bench (band table, pump, filter and noise decks) costs about 6.3 CPU-minutes at tt.

One code costs 4.0 s at tap 0 (1.5 s for the operating point and 2.5 s for 231 accepted time points), 6.6 s at tap 16 and 12.1 s at tap 31 (build/scratch/cost1, ngspice's own times at tt). Without the stop the same transient at tap 0 ran 20 ns and cost 18.8 s of analysis for the same delay, because the edge goes on along the whole line. Every stop leaves `doAnalyses: Too many iterations without convergence` and `tran simulation interrupted` in the log. Without the stop, taps 0, 16 and 31 read the same delays to the last digit, so the message only reports the pause. Letting Newton try the operating point before gmin stepping (no `noopiter`) gave the same delays and saved no clear time under the machine's load.

Even if the form stood, the bench would cost 16.7 CPU-minutes at tt against its line of 12. The DTC part would have to fit in about 5.7 of them, which is about 3.6 CPU-seconds a code.

### Why the delays differ

Scratch decks on the CI run's netlist start from the operating point and run two or twelve input periods at 50 MHz (build/scratch/hist). All delays are in ps, from in to out at half the supply.

| Run | Corner | Code in period 1, then | First edge | Second edge | Periodic walk (CI) | vbp before edge 1, 2 |
|---|---|---|---|---|---|---|
| h2 | tt | fine 16, 16 | 3,179.00 | 3,163.59 | 3,163.77 | 597.09, 595.21 mV |
| h1 | tt | fine 15, 16 | | 3,163.10 | | 597.09, 594.97 mV |
| d1 | tt | fine 15, 15 | 3,175.67 | 3,160.72 | 3,162.13 | 597.09, 595.20 mV |
| s2 | ss | tap 14, 14 | 6,222.45 | 6,205.78 | 6,207.09 | 647.29, 645.25 mV |
| s1 | ss | tap 13, 14 | | 6,204.13 | | 647.29, 645.16 mV |

Held at one code for twelve periods, the delay and the bias nodes move as follows (h8 at tt, fine 0 at tap 0, and s3 at ss, tap 14):

| Period | 1 | 2 | 3 | 5 | 8 | 12 |
|---|---|---|---|---|---|---|
| tt delay | 3,121.87 | 3,107.16 | 3,107.46 | 3,108.44 | 3,109.17 | 3,108.59 |
| tt vbp (mV) | 597.09 | 595.19 | 595.12 | 595.26 | 595.33 | 595.36 |
| tt ib_dtc (mV) | 840.69 | 840.51 | 840.40 | 840.29 | 840.23 | 840.22 |
| ss delay | 6,222.45 | 6,205.78 | 6,203.98 | 6,206.04 | 6,207.83 | 6,208.76 |
| ss vbp (mV) | 647.29 | 645.25 | 645.01 | 645.14 | 645.29 | 645.35 |
| ss ib_dtc (mV) | 820.12 | 819.92 | 819.78 | 819.61 | 819.50 | 819.46 |

Three things separate the first edge from the periodic one.

- Bias settling. The fine source's kick on every edge pulls vbp about 2 mV below its operating point, and the 1.8 pF on vbp does not recover it within a period. The first edge after the operating point is therefore 7 to 19 ps late (13 to 16 ps at tap 0). With vbp held 1.9 mV low for the operating point (d2, fine 16 at tt), it had relaxed halfway back by the input edge, and the first edge came 8.1 ps earlier, so vbp carries this shift.
- A slower drift. Over the next ten periods vbp recovers by about 0.3 mV and ib_dtc, which starves every tap, falls by 0.5 to 0.7 mV, so the delay creeps up again by 1.4 ps (tt) to 4.8 ps (ss). The weaker tap current fits the 0.13% by which the first edge's coarse step is smaller than the periodic one.
- Code history. Loading 16 after 15 instead of after 16 moved the next edge by −0.5 ps at tt, and tap 14 after tap 13 instead of after 14 by −1.6 ps at ss. In the walk every code follows its lower neighbour, so this is part of its tables. At ss the taps that come after a change of s0 from high to low and of s1 from low to high (taps 2, 6, 10 and so on) have 0.7 to 1.8 ps less INL in the walk than from the operating point.

Neither the shift from the first edge nor the history is the same from one code to the next (fine 15 and 16 at tt moved by 14.95 and 15.41 ps within one period), so neither drops out of the INL. The vbp value one period after the edge was the same at fine 15 and 16 within 0.01 mV, so the code-to-code part does not come through vbp. Which node carries it was not found.

### What is left

- The periodic walk stays, at about 50 CPU-minutes at ss, four times the line. A form that reproduces the periodic state needs several periods a code (the delay was still moving by about 1 ps after eight periods), which costs more than the walk.
- The loop changes the code every reference period by the fractional step, so its history is neither the walk's (one step up) nor none. Neither table holds the loop's own history term.
- Not run: the whole bench with the operating-point form at ss and ff, and the diagnostic decks at ff.

## On the extracted DTC, cost of a period

The budget gives the delay bench (extracted dtc_merged.spice with the biasgen schematic) 25 core-minutes a corner and the fine-step deck of signoff/dtc.toml (extracted dtc alone, ideal 10 µA bias) 15. We cut both decks to a few periods to see where the time points go, tried the simulator's settings one at a time on the cuts, and took to whole runs only what gained more than 20% of the time points. Every run below is on the extracted netlist of the present layout (the same dtc_merged.spice as the last sign-off run), at tt_27C_1v80 unless a corner is given, with one ngspice thread. The run folders are under build/scratch/ and build/signoff/ in the delay-cost work tree. Four to seven other ngspice runs shared the eight cores throughout, and the load time of one Newton iteration of the same cut went from 2.1 ms to 3.5 ms as that load changed, so time points and iterations are the measure of cost here and CPU seconds only a guide.

### Where the points go

The delay cut (run base) is the bench's first 182.5 ns, the warm-up period and taps 1 to 8. The fine cut (run fbase) is the fine-step deck's first 302.5 ns, nine warm-up periods and codes 0 to 5. Accepted points a period, counted from the time vector over every period but the first, by time after the rising input edge:

| Part of the period | Delay cut (base) | Fine cut (fbase) |
|---|---|---|
| rising edge through the line, 0 to 7.5 ns | 499 | 655 |
| second wave through the line, 7.5 to 11.5 ns | 345 | 477 |
| quiet, 11.5 to 14 ns | 8 | 10 |
| falling input and load window, 14 to 17.5 ns | 106 | 100 |
| quiet, 17.5 to 20 ns | 16 | 3 |
| accepted, total | 973 | 1,245 |
| accepted and rejected, from the run's totals | 1,380 | 1,830 |

The rising input sets the line input x, and the edge runs through all 32 taps and the dummy tap whatever the code. When it reaches the dummy tap, x is cleared and a second wave runs through the whole line behind it. These two waves hold 87% of the points in the delay cut and 91% in the fine cut. The falling input costs little, because it only moves the drive, the output and the load window. The quiet time costs 2.4% and 1.1% of the points, so a shorter reference period could gain no more than that, and none was run.

Inside the waves the median step is 11 ps on the rising wave and 8 ps on the second wave (6 to 9 ps in the fine cut at trtol 1), and it does not grow while any tap switches, so the taps' own edges set the step, one after the other, about ten points a tap. The step doubles after each accepted point and is cut back at the next tap's edge, which rejects 31% of the points (32% in the fine cut). Steps under 1 ps, where a breakpoint restarts the integration, come 13 times a period in the delay cut: at the input pulse's corners, 1 ns after each rise of out (the fixture's delay lines) and at the falling input. With the few points each restart adds they are a few percent of the total, which is below the 20% that would justify a whole run, so the fixture and the input slopes were left as they are.

A point costs 3.6 Newton iterations. Device load takes 69% of the analysis time and the matrix factor 14%, with about 860 MOSFETs in the delay bench. Early in the session an iteration's device load took 2.1 ms in the delay cut and 1.8 ms in the fine cut, which has no biasgen. Only the measured vectors are saved already, and in an earlier cut (build/scratch/cost1 in the main work tree) the option bypass=1 gave no gain in time.

### Trials on the delay cut

| Run | Change from the bench | Time points | Rejected | Newton iterations | CPU | Largest move of a delay | Largest move of a tap step |
|---|---|---|---|---|---|---|---|
| base | none (reltol 1e-4, trtol 2) | 12,561 | 3,848 | 45,255 | 141 s | | |
| gear | method=gear, maxord=2 | 17,928 | 5,614 | 62,002 | 193 s | 0.61 ps | 0.63 ps |
| chg2 | chgtol=2e-14 | 9,502 | 2,834 | 36,333 | 139 s | 3.77 ps | 1.11 ps |
| tr3 | trtol=3 | 10,314 | 2,965 | 38,191 | 146 s | 1.88 ps | 0.71 ps |
| vnt | vntol=1e-4, abstol=1e-10 | 12,482 | 3,784 | 43,133 | 216 s | 0.72 ps | 0.47 ps |

Gear takes 43% more points than the trapezoidal rule. chgtol sets the floor of the charge tolerance, which at reltol 1e-4 is what most small nodes are held to, so a higher chgtol acts like a higher trtol on exactly the nodes of the line and moved delays by up to 3.8 ps. trtol 3 saved 18% of the points.

The vnt trial changes only the Newton tolerances. It saved 0.6% of the points, and yet moved single tap steps by up to 0.47 ps, because the points were placed a little differently. That is the scatter of the tight setting itself, about ten times the tenth of dtc_dnl's margin at tt (2.52 ps against 3 ps, so 0.05 ps). Any change that moves the time points therefore moves dtc_dnl by more than the rule allows at tt, whatever its own accuracy, and none of the levers above can be kept for this bench. chg2 gained 24% of the points but moved the tap steps by 22 times the allowed 0.05 ps, so no whole run was spent on it.

The bench as committed was run whole at tt through signoff sim (build/signoff/ref_tt). It took 29 minutes of wall time with five to seven other runs on the machine, and printed every figure equal, to the last digit, to the last sign-off run at tt (dnl_max_ps 2.5173, range_ns 3.8629, fine_step_ps 5.477, fine_span_ratio 1.6731, extra_edges 0).

### The fine-step deck at trtol 2

On the fine cut, trtol 2 (run ftr2) took 20,643 time points against 27,618 at trtol 1 (fbase), 25% fewer, and moved single fine steps by up to 0.91 ps. It was then run whole at tt and ss beside the deck at trtol 1. Only dtc_drawn_fine_step reads this deck, through fine_step_ps.

| Run | Corner | trtol | Time points | Rejected | Newton iterations | CPU | fine_step_ps | Move | Tenth of the margin |
|---|---|---|---|---|---|---|---|---|---|
| fw1_tt | tt_27C_1v80 | 1 | 136,474 | 44,004 | 481,197 | 29.4 min | 5.699 | | 0.93 |
| fw2_tt | tt_27C_1v80 | 2 | 101,560 | 30,763 | 372,487 | 21.6 min | 5.611 | −0.088 | |
| fw1_ss | ss_125C_1v71 | 1 | 121,977 | 37,149 | 431,415 | 33.7 min | 6.562 | | 0.84 |
| fw2_ss | ss_125C_1v71 | 2 | 96,237 | 30,195 | 356,740 | 27.1 min | 6.759 | +0.197 | |

The largest step stays at the same code at both corners (code 48 to 49 at tt, 16 to 17 at ss), and the row's figure moved by a tenth and a quarter of its allowance. Single steps moved by up to 1.21 ps at tt and 0.70 ps at ss (0.42 and 0.30 ps rms), and fine_span_ps by 0.28 ps at tt. The deck now runs at trtol 2, which saves 26% of the time points at tt and 21% at ss. The two runs of each pair ran side by side, so their CPU times compare, but both are under load.

### Where this leaves the two benches

- The delay bench stays as it was. At about 1,380 time points a period and 105 periods it needs about 145,000 points a corner, which took 29 minutes of wall time at tt (ref_tt) beside five to seven other runs, against its line of 25 core-minutes. The points are set by the two waves through the line, which every code and case needs, and the tight setting's own scatter (0.47 ps on a tap step in run vnt) is larger than the 0.05 ps that dtc_dnl allows to move at tt, so no tolerance or method change can pass the comparison rule. It stays a listed miss.
- The fine-step deck at trtol 2 takes 21.6 CPU-minutes at tt and 27.1 at ss under load, still over its line of 15. A shorter warm-up (nine periods of 73, 12%) was not tried, since the bias was still drifting by 0.2 ps a period at the end of it (fbase). It stays a listed miss.
- Not run: the whole delay bench at any setting other than the committed one, the fine-step deck at ff, and any trial on the input driver's slopes or the fixture's breakpoints, which hold a few percent of the points.

### trtol 2 on the present layout

The comparison above was made on the layout before the fine array was drawn
alike. On the present layout (the fine units drawn alike, doc/notes/dtc-layout.md)
the fine-step deck ran at trtol 1 in runs fa-fine-tt, fa-fine-ss and
fa-fine-ff, and at trtol 2 in runs t2-fine-tt_27C_1v80, t2-fine-ss_125C_1v71
and t2-fine-ff_m40C_1v89 (`signoff sim signoff/dtc.toml delay`, three runs
side by side on an otherwise idle machine):

| Corner | fine_step_ps, trtol 1 | fine_step_ps, trtol 2 | Move | Tenth of the margin to 15 ps | Wall time, trtol 2 |
|---|---|---|---|---|---|
| tt_27C_1v80 | 4.231 | 4.847 | +0.616 | 1.08 | 21.1 min |
| ss_125C_1v71 | 5.346 | 5.894 | +0.548 | 0.97 | 19.2 min |
| ff_m40C_1v89 | 4.221 | 3.748 | −0.473 | 1.08 | 22.8 min |

Every move is inside a tenth of the margin, so trtol 2 stands on this layout
too. Single steps move by more (the smallest step at tt went from 2.75 to
2.00 ps), which the row does not read; the fine code stays monotonic at every
corner at both settings.
