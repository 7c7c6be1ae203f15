# dtc: line drive and load window

The tap line no longer runs from in. An internal line input x is set by the rising edge of in while the block is armed, and cleared when that edge reaches the dummy tap (tail rises). Its complement xb is the fine stage's switch gate, and the tap line follows the fine stage, so the pulse in the line is as long as the line itself whatever in's high time. The code latches open on NOR(in, x, tail), which holds only once in, the line input and the dummy tap are all low. A short high time therefore only delays the window, and the window never opens with an edge still in the line (design review, findings R1 and U5).

| Signal | Set by | Cleared by |
|---|---|---|
| x (xb low) | in rising while armed | tail rising |
| armed | load high | xb falling |
| load | in, x and tail all low | in, x or tail high |

xb is a static complex gate with a keeper. The set path is two 6 µm NMOS in series, in next to xb and armed below it. The keeper holds xb low through x and tailb after in falls, and the reset path pulls xb up through armed low and tailb low. armed is a second complex gate of minimum devices and falls 0.9 to 1.7 ns after x has closed the keeper. In normal operation in falls after the falling edge has left the line, so in opens the window. With a short high time the dummy tap opens it instead.

## What was seen

Two scratch decks on the extracted netlist of the previous layout, in high for 14 ns and low for 6 ns at 50 MHz, the coarse code switching between tap 0 and tap 31 every period, fine code 0, ideal 10 µA into ib_dtc (build/helper-dtc/base_range_*, not kept in the repository):

| | ss_125C_1v71 | ff_m40C_1v89 |
|---|---|---|
| tail falls after in falls | 4.33 ns | 2.60 ns |
| load at 0.9 V after in falls | 5.43 ns | 3.45 ns |
| load at 0.9 V before the next rising input | 0.58 ns | 2.59 ns |
| s0 at the next rising input | still at its old rail | 0.61 to 0.90 V |
| Delay at tap 0 and tap 31 | 3.33 and 3.40 ns | 2.14 and 4.92 ns |

At ss the delay did not follow the coarse code at all, because the select lines never moved. At ff the code was taken, but s0 was still half-way when the next edge entered the line.

## Cause

- The window opened late. The falling edge takes almost as long as the rising one to cross the extracted line, and the load gate had 0.84 µm PMOS in series on 58 fF of wire.
- The latch buffers were 0.84/0.42 µm inverters, while each g line carries 72 to 110 fF of extracted wire and each s and sb line 97 to 119 fF, plus up to 32 gates.
- With the window opening on NOR(in, tail), a high time shorter than the line's rising delay would open it with the rising edge still in the line, as finding U5 states. This case was not run on the previous layout.

## Fix

- The line drive above replaces the input inverter, so the window waits for the whole line and the dummy tap, not for in.
- The load gate is a NOR3 of three 4 µm PMOS in series (in nearest load) and 1 µm NMOS, and loadb is a 2/1 µm inverter.
- Every latch bit drives its lines through a 2/1 (g) or 4/2 µm (sb) first inverter and an 8/4 µm last inverter.
- The first starving device of each tap (xms1) went from 9 to 6 µm, 60 µA. The coarse line then covers 2.35 ns at ff_m40C_1v89 on the schematic alone, where 9 µm gave 1.97 ns (build/helper-dtc/sch_ff_xms1_6 and sch_ff_xms1_9, schematic without wire, previous line drive), so the range no longer rests on wire load. The second starving device, which sets the falling edge, is unchanged.
- The fine stage's bias went from 40 to 30 µA, which widened the fine span by 24 to 31% (build/helper-dtc/v1_a_* against v5_a_*), so it stays above the largest coarse step at ff (see Coupling in the first tree level).

## Coupling into the bias nodes

With the window fixed, the first extraction of the new layout (build/helper-dtc/v1_a_*) still gave fine steps that alternated with the code's LSB, for example +18.6 ps then −12.2 ps at tt_27C_1v80, although every g line had settled 4.7 ns before the edge. The alternation sat in the fine stage (in to t0), and the odd codes were slow. In that layout the g0 track ran beside vbp for about 80 µm (8.1 fF). g0 kicked vbp in every load window, and xcbp with its diode held the kick until the next ramp, so the fine source's current depended on the direction of the last g0 change.

With vbp moved between nets that switch the same way every period (build/helper-dtc/v2_a_*), the fine stage became even, and the line itself showed odd codes 6 to 14 ps early. The g0 riser ran 1.1 µm from the ib_dtc riser (3.4 fF). A vssa strip on met3 now separates the two risers, and after it the steps no longer alternate (build/helper-dtc/v3_a_*). In the final layout no code line couples to vbp or ib_dtc by more than 0.25 fF.

## Coupling in the first tree level

A sweep of all 32 taps on the extracted netlist (build/helper-dtc/v3_sweep_*) gave coarse steps that alternate between even and odd taps: 158 to 168 ps and 87 to 99 ps at tt_27C_1v80, 189 to 194 ps and 98 to 107 ps at ss_125C_1v71, 134 to 140 ps and 91 to 98 ps at ff_m40C_1v89. The previous layout shows the same pattern (136 and 53 ps for the first steps at ff, build/helper-dtc/base_sweep_ff). The line itself did not alternate (tail moved by at most 10 ps over the whole sweep), and the extra delay of the odd taps appeared in the first-level mux, 14 ps between the leaf and y and 27 ps between y and the mux output at ss (build/helper-dtc/diag_ss).

Every tap switches on every edge, so the unselected input of a first-level mux carries an edge too. When an even tap is selected, its odd partner rises one tap later, while y is still rising, and its 1.0 to 1.3 fF of wiring into y speeds y up. When an odd tap is selected, its partner rose a tap earlier, before y moved. Removing only the two leaf-to-y capacitors of mux1_0 from the extracted netlist brought the step from tap 0 to tap 1 at ss from 189 to 156 ps against a mean of 149 ps (build/helper-dtc/diag_nocouple_ss).

The mux's track table now puts the inputs between s and sb, with y at the bottom, which brings that coupling to 0.67 fF on both inputs. The steps from even to odd taps fell by about 10 ps at tt and ss and by 2 to 5 ps at ff (build/helper-dtc/v5_sweep_* and v5n_sweep_ff_m40C_1v89), and the alternation that remains is given in Results. It repeats at every pair of taps, so the learned ratio of fine steps to coarse taps cannot absorb it, and it is left open.

## Results

Extracted netlist of the final layout (build/signoff/dtc), ideal 10 µA into ib_dtc, in at 50 MHz. Case a holds tap 15 with in high for 14 ns and counts the fine code from 0 to 8, then 63 and 0 (build/helper-dtc/v5_a_*). Case b switches the coarse code between tap 0 and tap 31 every period with in high for 2.0 ns (v5_b_*). The sweep runs every tap at fine code 0 with in high for 14 ns (v5_sweep_*). Times are from in's rising edge at 0.9 V, and a line counts as settled when it stays within 20 mV of its rail.

| | tt_27C_1v80 | ss_125C_1v71 | ff_m40C_1v89 |
|---|---|---|---|
| in to xb falling | 95 ps | 130 ps | 68 ps |
| in to x rising | 351 ps | 423 ps | 298 ps |
| in to t0 rising, fine code 0 | 1.48 ns | 1.62 ns | 1.36 ns |
| armed falls | 1.58 ns | 2.11 ns | 1.18 ns |
| tail rises | 5.82 ns | 6.67 ns | 5.30 ns |
| x falls | 7.20 ns | 8.50 ns | 6.37 ns |
| tail falls | 10.23 ns | 12.46 ns | 8.74 ns |
| load at 0.9 V, in high for 14 ns | 14.39 ns | 14.48 ns | 14.30 ns |
| load at 0.9 V, in high for 2.0 ns | 10.44 ns | 12.68 ns | 8.93 ns |
| g0 to g5 settled before the next rising input, case a | 4.66 ns | 4.31 ns | 4.98 ns |
| s0 to s4 settled before the next rising input, case b | 8.24 ns | 5.64 ns | 10.07 ns |
| Output rises per input rise, case b | 1 | 1 | 1 |
| Range, tap 0 to tap 31, sweep | 3.98 ns | 4.64 ns | 3.61 ns |
| Coarse steps, even to odd tap | 147 to 156 ps | 178 to 186 ps | 130 to 139 ps |
| Coarse steps, odd to even tap | 89 to 108 ps | 97 to 124 ps | 87 to 101 ps |
| Fine steps, codes 0 to 8, case a | 4.5 to 7.9 ps | 2.7 to 10.9 ps | 1.2 to 8.0 ps |
| Fine span, code 63 against the next period's code 0 | 221 ps | 289 ps | 175 ps |
| Fine span over the largest coarse step | 1.42 | 1.55 | 1.26 |

With in high for 14 ns and the coarse code switching between tap 0 and tap 31, s0 to s4 settled 3.83 ns before the next rising input at ss_125C_1v71 (build/helper-dtc/v5_c_ss_125C_1v71). Case b gave no extra crossing on out or on any saved node at any corner. At ff_m40C_1v89 the decks find a DC operating point only with a node set on every line node and both bias nodes (build/helper-dtc/v5n_*), see Open points.

The delays drift over the first ten periods of each run at a fixed code, by about 6 ps in the fine stage and 10 to 18 ps in the line (build/helper-dtc/v5_sweep_*), so the fine steps of case a include up to about 2 ps of drift. The fine span is therefore taken against the code-0 period that follows code 63, which gives 17 ps (tt) to 10 ps (ss) less than against the first one. The cause of the drift is not found yet.

## Open points

- A DC operating point can leave the xb latch balanced. At ff_m40C_1v89 the first period of one run then gave no output (build/helper-dtc/v1_a_ff_m40C_1v89). On the final netlist at ff, gmin stepping fails and source stepping succeeds only from a node set on xb, x, armed, load, tail, t0, fine, every line node and the two bias nodes. A start from a 1 ns supply ramp with uic held x high with no edge in the line for the whole 122 ns run (build/helper-dtc/v5u2_b_ff_m40C_1v89). xcbp carried vbp up with vdda to 2.38 V, which kept the fine source off, and ib_dtc charged from its 10 µA to only 0.61 V by 110 ns, so xmbf could not pull vbp down. x is cleared only by an edge through the whole line, so the block gives no output until its bias is up. Recovery after that was not run. A deck that holds the dtc and starts from a ramp must start ib_dtc and vbp at their operating points.
- The alternation of the coarse steps between even and odd taps (Coupling in the first tree level).
- in now drives 11.8 µm of gate inside the block against 5.3 µm before, and in to t0 at fine code 0 grew by about 0.4 ns, mostly from the slower fine ramp.

## A missing edge at ff

The delay bench on the schematic of this design (signoff sim at each corner, build/verify/delay-CORNER) counted exactly one output rise per input rise at tt_27C_1v80 and ss_125C_1v71, and one rise fewer than the input's at ff_m40C_1v89 (extra_edges = -1). The four periods with the short high time gave no difference there (extra_edges_short_high = 0), and every step of the tap and fine sweeps stayed in order. A scratch run of the first three periods at ff found the first output edge 1.22 ns after the input's, so in the bench's run the lost edge lies in the four jumps between the ends (periods 97 to 100) or at the end of the run. A plain ngspice rerun of the same deck at ff that also saved x, tail, load, s0, s4 and root (build/scratch/ffedge, not kept) found one output rise in each of the 105 periods, 1.22 ns after the input's in the first, and the deck itself printed extra_edges = 0 there. The two runs differ only in the saved nodes, and why the bench's own run counts one rise fewer is not found yet. The row dtc_glitches bounds extra edges only, so it passes, and the miss stood in the pending list.

Since the line drive and the load window start idle (doc/notes/dtc-operating-point.md), the bench counts one output rise per input rise at every corner, ff_m40C_1v89 included (clean-clone sign-off run of that change), and so did the bench on the extracted DTC at ff. Why the earlier run lost an edge is not found, and the miss is no longer listed.
