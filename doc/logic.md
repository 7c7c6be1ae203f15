# Control logic

grainclk_ctrl is the synthesisable control logic of grainclk. It has two clocks. The reference domain (ref_clk, 50 MHz) holds the register block, the start-up sequencer with band search, hop control and the calibration bursts, lock detection and the word path. The calibration (grainclk_lms and grainclk_reciprocal) runs on the falling ref_clk edge through the kit's clock gate, only in band search and in bursts. The fb domain (fb_clk, the DTC output) holds the fractional datapath (grainclk_frac), the fb edge counter and the fb side of the word crossing.

| Module | Domain | Contents |
|---|---|---|
| grainclk_ctrl | all | top, crossings, the calibration clock gate |
| grainclk_timing | | package of every cycle count of the sequence, read by the RTL and the model |
| grainclk_regs | ref, gated by writes | register block, read-back multiplexer |
| grainclk_sequencer | ref, search registers gated | start-up states, band search, hop decision, bursts, clock gate enable |
| grainclk_lock_detect | ref | 64-cycle windows, lock and loss of lock |
| grainclk_word | ref, gated | gain G·64/(N + α) by a bit-serial divide, sent with N and F |
| grainclk_handshake | ref to fb | request and acknowledge crossing; its fb side is clocked only at a load |
| grainclk_count_sync | ref | Gray count synchroniser |
| grainclk_fb_counter | fb | free-running fb edge count in Gray code |
| grainclk_sync, grainclk_reset_sync | either | two-flop synchronisers for a bit and for a reset release |
| grainclk_clock_gate | | one sky130_fd_sc_hd__dlclkp_1 |
| grainclk_frac | fb | accumulator, ratio, DTC code in four stages |
| grainclk_reciprocal | falling ref, gated | K and its reciprocal, refreshed by a free-running divide |
| grainclk_lms | falling ref, gated | sign-error LMS of G and K, loop replica, trim integrator, sampler capture |

## Ports

| Port | Direction | Description |
|---|---|---|
| ref_clk | input | buffered reference, 50 MHz |
| fb_clk | input | DTC output |
| rst_n | input | chip reset, asynchronous assertion |
| reg_we, reg_addr[3:0], reg_wdata[15:0] | input | register writes, sampled on the rising ref_clk |
| reg_rdata[15:0] | output | read data of reg_addr, one cycle later |
| locked, lock_lost | output | STATUS bits 0 and 1 |
| sign_in | input | bbpd decision, 1 when the fb edge came before the sampling instant |
| band[3:0] | output | ring band, a set bit makes the ring faster |
| pump_code[4:0] | output | charge pump DAC code, N while the pump runs and 0 (both sources off) otherwise |
| preset_en | output | vctrl preset to 0.85 V |
| ratio[4:0], coarse[4:0], fine[5:0] | output | divider ratio and DTC code |
| trim[5:0] | output | sampler trim, a higher code samples later |
| clk_gate_en | output | tile clock gate, low from the start of every band search until lock |

The datasheet (section Ports) names the top cell's port that each of these drives or comes from.

## Registers

The register map, with every field, reset value and access, is in the datasheet (section Registers). grainclk_regs implements it on the reference clock.

## Sequencer

The states, their outputs and their times are in the datasheet (section Start-up). Every count of the sequence is in rtl/grainclk_timing.sv. The model reads the same file, so its lock time (1,016 reference cycles at N = 19, F = 0xF000) is the one the logic bench measures. LOCKED moves to CALIBRATE for a calibration burst while CTRL.lms and CTRL.fractional are both set: after lock, after every hop's re-lock and every 131,072 cycles in lock. A burst ends when the LMS reports settled, and the state returns to LOCKED with the LMS clock gated. A search's counting and the acquisition's lock windows start only once the fb side holds the running word and its gain (word_ready). Loss of lock in ACQUIRE, LOCKED or CALIBRATE sets STATUS.lost and goes back to PRESET, so band search runs again.

### Band search

Each step sets one band bit from the top, lets the ring settle for 16 cycles and counts fb edges over 128 cycles. The accumulator runs, so the count compares the ring at 0.85 V with 50 MHz × (N + α). A bit stays set while the count is below 128. The four steps find the fastest band whose frequency at 0.85 V lies below the target, and the last trial that ran fast is always the next band up, so both counts are at hand. When every trial ran fast, band 0 is counted in one more step.

Nine more cycles pick the nearer of the two bands in log frequency. The upper band is taken when the product of the two counts, formed a bit a cycle on the sequencer's one adder, is below 128², which puts the target within half a band step of 0.85 V. The band below alone is not enough at ss_125C_1v71, where bands 12 and 13 at 1.2 V stay 0.8% and 3.2% below the next band's frequency at 0.85 V (doc/notes/hop-band-window.md).

The chosen band's frequency at 0.85 V is stored in units of the reference (count × (N + α) / 128, 5.7), and the two hop window edges, band frequency × (1 − HOP_WINDOW) and × (1 + HOP_WINDOW_UP), follow on the same adder, a bit a cycle, before the search ends. A valid bit rises when both edges are registered. Every search start and every HOP_WINDOW or HOP_WINDOW_UP write clears it, and a write forms the edges again. A word committed during the search restarts it.

### Lock detection

A window is 64 reference cycles. Its fb count is the difference of two samples of the fb edge counter. Lock is declared after four windows in a row whose count is exactly 64. While locked, the count error of every window is added up, and lock is lost when the sum reaches ±2. A small steady error therefore trips the loss even when no single window is two edges off. A constant 0.3% error trips it after 8 windows in the logic bench (case S5), because the first extra edge is counted after half a period of drift.

### Hops

A word commit in ACQUIRE, LOCKED or CALIBRATE is a hop. The band stays, and the sequencer goes to ACQUIRE with the clock gate open, when CTRL.hop is set, the window edges are valid and the new N + α lies between them (or when the band is overridden). The check is two compares in the commit's cycle. A commit while the edges are being formed again reruns band search. Any other commit goes to PRESET and band search runs again with the gate closed. In integer mode the target is N alone.

The two windows are set from the band tables of the oscillator bench at the three corners:

- A word lies at most half a band step from its band, and a 3% hop adds 3%. The widest step in the range is 19.4% (bands 13 and 14 at ss_125C_1v71), so the hops of the model's sweep land up to 12.4% above and 11.1% below the band. The search count adds up to 0.8%.
- A band reaches at least 15.1% above and 14.0% below its frequency at 0.85 V over the control window at every corner, in the bands that the range uses.

HOP_WINDOW_UP (13.5%) and HOP_WINDOW (12.0%) hold the first and stay at least 1.6% and 2.0% inside the second. A wider window would keep a band that cannot reach the target. A narrower one sends some 3% hops at ss through band search. These margins come from the band tables of the ring before its bias was changed for flicker. On the present ring the model bench at ss_125C_1v71 kept every 3% hop of its sweep in band (hop_settle 1.64 us), but the reach on each side was not derived again.

### Integer mode

With CTRL.fractional clear the accumulator, the DTC and the LMS are off. The ratio is N and the DTC code is 0.

## Crossings

| Signal | From | To | Scheme | Constraint in flow/constraint.sdc |
|---|---|---|---|---|
| running word N, F and its gain, 38 bits | ref | fb | request and acknowledge from the word path's own registers; the fb side takes all three at one edge of a clock gated open for that edge alone | held data, request and acknowledge each bounded to 10 ns |
| fb edge count, 9 bits | fb | ref | Gray code from a flop; the first synchroniser stage samples on the falling ref_clk | bounded to 10 ns, one fb period, so the count is off by one edge at most |
| fractional and enable (frac_run), dtc_on | ref | fb | two-flop synchronisers, each from a flop | bounded to 10 ns into the first stage |
| soft reset | ref | fb | asserts the fb reset at once, released by two fb flops | soft reset and rst_n into the fb reset synchroniser bounded to 10 ns |
| chip reset | ref | fb side of the word crossing | released without a synchroniser; every flop there holds its reset value and its clock is gated off | false path |
| sign_in | bbpd | falling ref | captured on the LMS clock | input delay on ref_clk |
| residue and fine count of the code in the DTC | fb | falling ref | captured on the LMS clock without a synchroniser | bounded to 8 ns |
| K and its reciprocal | falling ref | fb | read by the datapath without a synchroniser | bounded to 8 ns |

Paths between the reference domain and the calibration domain on the falling edge of the same clock (G to the word path, settled and cal_failed to the sequencer, G, K and the trim to the read-back multiplexer) are timed by the tools as half-cycle paths. Every bound above is a `set_max_delay -ignore_clock_latency` on the data path alone, with `set_false_path -hold` on the same paths, and each names its crossing in a comment. Any path between the two clocks that is not listed is timed as a synchronous path between a 20 ns and a 10 ns clock, so a crossing added without a constraint shows up as a large setup miss.

The last two rows are timed by construction. In lock the fb edge sits near the rising ref_clk, so the falling edge is about 10 ns from both, the LMS learns only in lock, and K and its reciprocal move only in a burst. The flow treats them as paths of half a reference period, not as asynchronous. Their 8 ns bound leaves 2 ns of the 10 ns for the difference between the clock trees and the offset of the fb edge. A hold miss cannot occur there, because the launching and capturing edges are 10 ns apart.

The first stage of the fb count synchroniser clocks on the falling ref_clk for the same reason. In lock every window then reads the same fb edges, and the lock windows do not see a count of 63 or 65 from an edge that lands at the sampling instant. It leaves the synchroniser 10 ns of resolution time.

The fb side of the word crossing is reset by the chip reset alone, so a soft reset keeps the running word (doc/notes/logic-soft-reset-word.md).

## Logic bench

tb/logic_tb.sv runs grainclk_ctrl in Icarus around tb/loop_behavioural.sv: a ring with 16 bands from 0.47 to 1.06 GHz at 0.85 V and a Kvco/f of 0.45 per volt, the divider, the DTC with a gain error and a 2 ps INL, a pfd with a 0.3 ns reset, a charge pump of N × 5 µA with 1% mismatch into the loop filter (8.4 kΩ, 37.8 pF, 2.5 pF), and a sampler with an offset, a delay, 1 ps rms of seeded noise and the 4 ps trim. Every run is limited by reference cycles. `make logic` runs it (tb/run_logic.sh, about 7 minutes), and it prints `failures` and `reset_unknowns` for the rows logic_bench and logic_reset. The script first synthesises the RTL in Yosys and lists its flip-flops by clock net (grainclk/flops.py), so the bench can count the flip-flops that are clocked in a window, and compiles the kit's own model of the clock gate.

Each case prints PASS or FAIL lines, and a failed check stays in the count. The one exception is a check named in the bench's list of known misses, with its reason beside it: it is still run and printed, and counted in `listed_misses` instead of `failures`. The list holds only the gain after the hop from N = 10, F = 0xA000 at the 1.9 ps step (doc/notes/lms-eight-residue.md). The LMS cases also print the DTC gain error before and after calibration at the case's word, from the gain the datapath uses against the DTC's true fine steps per output period.

| Case | Set-up | Judged |
|---|---|---|
| start-up, S2 | N = 19, F = 0xF000 | 2 us of settling, vctrl at 0.85 V in the search, the band nearest the target in log frequency (within 1.6%), the stored band frequency within 1.5%, 50 ppm, vctrl inside 0.5 to 1.2 V, lock no sooner than four windows, the gate closed through preset and search |
| R2 | sampler delay 0.1, 0.55 and 1 ns at N = 14, F = 0x8000 and 0x4000, DTC 3% slower than the start | calibration with no limit, trim within 10 ps of the fb edge, detector error spread under 15 ps |
| R4 | five 3% hops from N = 14, F = 0x8000, then a 25% hop | band kept or searched as the stored band frequency, HOP_WINDOW and HOP_WINDOW_UP ask, the gate, lock, frequency and vctrl (0.5 to 1.2 V) after each |
| R5, S4 | sampler offsets of 50, 110 and 150 ps, then 50 ps again | gain within 1%, trim; calibration failed at 150 ps and cleared after it |
| S4 | DTC steps of 1 and 10 ps, then back to 3.19 ps | calibration failed at each limit, gain within 1% after recovery |
| R6 | N = 19, F = 655, DTC 2% slower | gain within 1% |
| R7 | learning at N = 14, F = 0x3C00 and at F = 0x8000, then a 3% hop from each | gain for the new word within 1% of the DTC's 40 cycles after the commit |
| T8 | fine steps of 1.9 and 4.75 ps against a start for 3.1 ps | gain within 1% |
| V8 | N = 10, F = 0xA000 (eight residues) at fine steps of 1.9 and 4.75 ps with the corner's taps (39.5 and 29.5 fine steps), each followed by a 3% hop | gain and K errors after LMS and after the hop printed, gain within 1% 40 cycles after the hop (the 1.9 ps case is a listed miss) |
| S5 | a ring forced 0.3% fast after lock | loss after 6 to 16 windows, STATUS.lost, a new search and lock, the flag cleared by a write |
| S6 | 3% hops between 500 and 515 MHz and between 999.2 and 970 MHz | band kept, lock, frequency and vctrl |
| ss bands | the ring's bands at 0.85 V and Kvco/f (0.413 per volt) of the ss oscillator run; hops 875 to 901.2 to 875 to 940 to 902 to 875 to 835 MHz, 500 to 515 to 560 to 500 MHz, 999.2 to 970 to 999.2 MHz | the window defaults, the band at each lock, kept or searched as for R4 (940 and 835 MHz lie past the reach of bands 13 and 14, 560 MHz past band 9), the gate, lock, frequency and vctrl after each |
| integer mode | N = 15 with WORD_FRAC written | ratio 15 and DTC code 0 on every edge, LMS off, 50 ppm |
| refused word | N = 9, N = 20 and a word with bit 5 set | STATUS bit 3, the running word kept, no search, the flag cleared by a write |
| resets | chip reset and soft reset during band search | no output X or Z after reset, the sequencer off, lock afterwards |
| start-up lock time | N = 19, F = 0xF000 | the cycles from SETTLE to locked, printed beside the model's (tb/run_logic.sh passes `python3 -m grainclk.model lock-cycles`), within one lock window |
| W1 | after the R7 burst, then a 3% hop | the LMS clock enable low once settled, the flip-flops clocked in 512 locked cycles (at most 300), the enable rising after the hop and falling after its burst |
| W2 | every fb edge of the whole run with the DTC on | the gain in use equals G·64/(N + α) of the word in use, for a G the LMS held in the last 64 cycles |
| W3 | commits 1, 5 and 30 cycles after a search, one cycle after a HOP_WINDOW write, and after a narrower and the default HOP_WINDOW_UP | searched or kept as the window edges ask, decided in the commit's cycle, the pump and gate closed from the commit in a search |

At F = 0x8000 the residue takes two values, so the word cannot tell G from K, and the LMS holds K there and learns G alone (DTC calibration, Learning rule). The gain is judged there by the detector error's spread, and by the gain after a hop to a word with many residues.

## Flow

`make flow` runs flow/run.sh, which synthesises the logic with flow/synth.tcl and takes the netlist through ORFS on sky130hd (floorplan, placement, clock tree, routing) in build/flow. The flow repairs timing at two corners, ss_100C_1v60 and ff_n40C_1v95, with 0.1 ns of hold margin, and uses two threads at most. It is not a bench of the sign-off yet, because one run takes longer than CI's time can hold beside the loop runs. After routing it reads the design back once for each corner with the extracted parasitics and flow/constraint.sdc, and prints:

| Figure | Meaning |
|---|---|
| route_violations | detailed router's violations after its last iteration |
| setup_slack_ns, hold_slack_ns | worst of the two corners, with the 5 % derate of the SDC |
| setup_slack_slow_ns and the like | the same for each corner |
| core_area_um2 | core area of the floorplan |
| power_mw | total power at tt_025C_1v80 with both clocks at 50 MHz and the default input activity of 0.1 |
| flow_minutes | run time of synthesis and ORFS |

A figure that is missing from its report, or a stage that fails, makes the script exit non-zero. `make flow` also writes power_mw to flow/logic_power.txt, so that the loop's power row can include the logic.

Synthesis maps cells with the slow corner's Liberty and a 10 ns delay target. The stock ORFS synthesis was not used, for the reasons in the note "Flow: synthesis stalls and ripple adders".

`make synth` (flow/synth.sh) runs that synthesis alone, splits the cells by module and times the netlist before placement at both corners (note "Logic flow: figures and run time"). On the rebuilt logic no ORFS run has been made yet.

## Gate-level run

`make gate` (tb/run_gate.sh) runs tb/logic_tb.sv on the netlist that synthesis wrote, with the kit's functional cell models (primitives and sky130_fd_sc_hd, `FUNCTIONAL` defined) and no timing. tb/gate_wrapper.py wraps the netlist under the name grainclk_ctrl, and hands the bench's hierarchical probes (state, word_n, lms.gain, sequencer.step and the like) the Q pins of the flip-flops named after those registers. sequencer.band_frequency is the one probe that is not a register: the wrapper forms it from band_count and search_word, as the RTL does. The run is not part of the sign-off.

| Run | failures | reset_unknowns |
|---|---|---|
| netlist of commit 4915480 | not obtained | not obtained |

tb/gate_wrapper.py still names the probes of the logic before the rebuild (lms.gain, band_count, search_word), so the rebuilt logic has no gate-level run yet. The netlist builds in Icarus in a few seconds, but the run is far slower than the RTL bench. Two runs were stopped, after 4 and after 12 minutes, before the first case (start-up, S2) had printed its result, so no count exists yet.
