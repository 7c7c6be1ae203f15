# clkbuf: clock gate on clk_out

The tile clock must stay low from the start of every band search until lock (design review, S2). The gate sits in clkbuf on the clk_out path only. The divider tap keeps running, because the loop and the band search count its edges.

## Design

| Port | Direction | Description |
|---|---|---|
| gate_en | input | 1.8 V enable from the logic's reference domain, asynchronous to the ring; high opens the gate |

- gate_en passes through two static master-slave flops clocked by sck, an inverter off n2. Both flops take their input as n2 falls.
- The first stage of the output chain is a NAND of n2 and en. en changes only while n2 is low, and n4 is then held high by n2 alone, so a move of en cannot cut or stretch a pulse on clk_out. A closed gate holds clk_out low.
- The enable device sits at the bottom of the NAND stack (10 µm), and the clock device (8 µm) next to n4. en is driven straight from the second flop's slave by a 3/2 µm inverter.
- The tap has its own restore stage off n1 (n3), so the load of the gate on n2 does not reach the divider.

The gate takes effect two or three tap edges after gate_en moves. Its timing holds while en settles before n2 rises again. At ss_125C_1v71 en settles (10 to 90%) 336 ps after n2 falls (scratch run of the clock deck, nominal ss), so we estimate that the gate can move at any ring frequency up to about 1.49 GHz there. The ring runs at most at the output frequency (1.0 GHz) when the gate moves in normal use.

## Clock testbench

After the duty cycles at 59 to 75 ns, the clock testbench moves gate_en sixteen times, one in each 5 ns, alternately closing and opening. The run pauses every 5 ns and places the next move at a set offset from the tap's rising edge two periods ahead, predicted from the last four tap edges: 0, ±5, ±10, ±20, ±40 and ±80 ps for both kinds of move, and ±250 and ±500 ps. gate_en comes from a source with 100 ps edges through 1 kΩ. In a scratch run at nominal tt the moves crossed mid-supply 2 to 5 ps after their planned offsets. The figures below are printed by the bench. They are not rows of the specification.

| Figure | Meaning | Must be |
|---|---|---|
| gate_runts | half cycles on clk_out shorter than 40% of the period, and edges that cross 10% of the supply but not 90% (or the reverse) | 0 |
| gate_toggles, gate_openings, gate_closings | moves of gate_en, then gaps of more than 1.5 periods on clk_out that end and that begin | 16, 8, 8 |
| gate_open_cycles, gate_closed_cycles | rising edges of clk_out, and tap cycles without one, in the window | |
| gate_duty_min_pct, gate_duty_max_pct | each high pulse on clk_out over the ring period, first and last of each burst included | 45 to 55 |
| gate_latency_min, gate_latency_max | tap edges from a move to the first rising edge after an opening or the last falling edge after a closing | 1 to 3 |
| gate_nearest_ps | smallest distance from a move to a rising tap edge | a few ps |

sck rises about 18 ps after the tap crosses mid-supply (scratch run, nominal tt), so a move that lands just after a tap edge is still taken at that edge. It then reads as a latency of one tap edge.

## Results

Schematic, `signoff sim signoff/grainclk.toml clock --corner CORNER -j 1`, folders under build/signoff/ as named.

| Corner | Run | duty_min_pct to duty_max_pct | gate_runts | gate_duty_min_pct to max | latency | gate_nearest_ps | rise_ps, fall_ps | buffer_current_ua |
|---|---|---|---|---|---|---|---|---|
| tt_27C_1v80, 10 samples | clkgate-clock-tt2 | 48.92 to 50.61 | 0 | 48.91 to 50.68 | 1 to 3 | 0.21 to 1.85 | 76.2 to 78.9, 65.7 to 67.2 | 815.2 to 819.0 |
| ss_125C_1v71, 10 samples | clkgate-clock-ss | 48.54 to 50.58 | 0 | 48.48 to 50.67 | 1 to 3 | 0.76 to 1.70 | 92.8 to 94.1, 84.0 to 86.3 | 788.0 to 795.0 |
| ff_m40C_1v89, 10 samples | clkgate-clock-ff | 50.06 to 51.48 | 0 | 50.07 to 51.52 | 1 to 3 | 0.0015 to 1.32 | 61.3 to 65.4, 50.6 to 52.1 | 840.1 to 851.4 |

Every sample saw 16 moves, 8 openings and 8 closings. An earlier run at tt (clkgate-clock-tt) printed a ninth opening in sample 7, a fault of the deck's count (below), and the same figures otherwise. The rise at ss is 4 to 5 ps slower than the 89 ps recorded before the gate (notes, "clkbuf: output edges at the slow corner"), still under 100 ps. Its cause has not been traced. Before the gate, the same bench gave a duty of 48.74 to 50.41% and 748 to 758 µA over the 10 samples at tt (clkgate-base-clock-tt). The gate and its synchroniser add about 60 µA, so clkbuf draws 1.47 mW at 1 GHz and tt against its budget of 1.5 mW. We expect most of it to be the synchroniser's clock (sck and sckb, 16 gates toggling every cycle), but no run has split the current.

The oscillator bench at tt (clkgate-oscillator-tt, gate_en tied high) gave output_low 280.42 MHz, output_high 1726.87 MHz, band_overlap 13.19% and Kvco/f 0.442 to 0.495 per volt, the same as the datasheet's figures from the cell before the gate (280 to 1726 MHz, 13.2%, 0.442 to 0.494 per volt). The oscillator bench was not run at ss or ff, and the divide, model and loop benches were not run with the gated cell.

The delay from the ring to clk_out grew by about 6 ps (scratch run at nominal tt, ring at band 13 and 0.807 V, with an earlier sizing of the enable driver and a 12 µm enable device).

## First cut: en too slow

In the first cut the slave of the second flop drove en through a 2/1 µm inverter into an 18 µm enable device, and sck came from a 0.84/0.42 µm inverter. In a scratch run of the clock deck at nominal tt, en settled 364 ps after n2 fell, 143 ps before n2 rose. In that run sck rose 91 ps after n2 fell, and en crossed mid-supply 190 ps (opening) and 273 ps (closing) after sck. The chain is slower at ss, so this left too little margin there. The first cut was not run at ss.

The enable device went to 10 µm and the clock device to 8 µm, the slave's gate to 0.84 µm, the inverters to 2/1 µm (sck), 1.68/0.84 µm (sckb) and 3/2 µm (en). en then settled 336 ps after n2 fell at ss (170 ps to spare at 1 GHz) and 209 ps at ff (292 ps to spare), in scratch runs at nominal corners.

## First cut: the tap moved with the gate

With the tap inverter on n2, a scratch run at nominal tt showed one tap period 13 ps short when the gate closed and one 13 ps long when it opened, and the ring's period otherwise unchanged. Runs with gate_en held at either level gave ring periods within 0.15 ps of each other. So the tap's delay, not the ring, moved by 13 ps with the gate. The closed NAND presents less load on n2, because n4 no longer swings, and n2's edges move.

A 13 ps step at the divider input when the gate opens at lock would read as 650 ppm in that reference period. The tap now has its own restore stage off n1. With the gate held open and held closed, the tap's delay from the ring then differs by 0.1 ps (scratch run at nominal tt, same earlier sizing as above).

## Testbench: moves lost at ss

In the first version the run paused before each move and set the next pause from there. In that run at ss_125C_1v71 (clkgate-clock-ss, since rerun), samples 5 and 10 saw only 8 and 12 moves. The run passed a pause set while it was paused and went on to its end. Every pause is now set before the transient starts, and every sample saw all 16 moves. The cause is not found yet. ngspice's transient sets breakpoints for time stops only when it starts, which would fit, but no run has shown it.

## Testbench: a ninth opening at tt

The run at tt_27C_1v80 with the pauses set before the run (clkgate-clock-tt) printed 9 openings and 9 closings in sample 7, against 8 in every other sample. We ran samples 1 to 7 again with a copy of the deck that also wrote the waveforms (clkgate-debug-tt, not committed). clk_out in sample 7 had exactly 8 gaps, and no half cycle shorter than 490 ps. The deck's pulse loop, replayed on that waveform, made a 91st pass after the 90 crossings of the window and found no crossing, so it counted a gap from the last edge to the end of time. The count of crossings was a mean times a length, which came out just above 90. Every such count is now rounded, and the replay then gives 8 openings and 45 open cycles.
