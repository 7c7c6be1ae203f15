# dtc: code timing at the latches

The code latches are open while both in and the output of the dummy tap after tap 31 are low. Every tap switches on every edge whatever the code, so this is the quiet time after the falling edge has left the whole line. The latches close on the next rising edge of in.

## Testbench code timing

The first testbench of the binary-section line changed the code 0.5 ns after the rising edge of in, before out rose. At tt_27C_1v80 (schematic) code 31 measured 4033 ps where 4099 ps was due, the step from 30 to 31 was 12 ps, and one output edge was missing over the run.

With in high for 3 ns and a delay of 4 ns, in fell while the edge was still in the line. The window then also opened, and the new code steered the edge mid-flight. The logic that feeds the DTC changes the code 0.5 to 1 ns after the rising edge of out, so the fault was in the testbench, not in the DTC.

The testbench therefore holds each code bit in a track-and-hold that follows the next code while out, delayed by 1 ns, is high. Every code change lands 1 ns after a rising edge of out, as in the logic.

## Falling edge through the line

With the unary line the window waits for the falling edge to pass all 33 taps at every code. In a scratch deck with a static code (tt_27C_1v80, schematic, not kept in the repository), both tap inverters starved at 90 µA let the dummy tap fall 4.6 ns after in, which scales to about 6 ns at ss_125C_1v71. At 1 GHz in is low for only 6 output cycles, so the window would not open in time and the latches would keep the old code for one more period.

The second inverter of each tap is now starved at 240 µA. It sets only the falling edge, because the rising edge passes it on its unstarved PMOS. In the same deck the dummy tap then fell 2.8 ns after in at tt_27C_1v80 and 3.8 ns at ss_125C_1v71, while the coarse step stayed with the first inverter.

## Timing rules

| Rule | Value |
|---|---|
| Code may change | from the rising edge of out |
| Code must be stable | from the falling edge of in, or from tail falling if that comes later, until the next rising edge of in |
| in high | any length: the line runs from x, which is held until the edge reaches the dummy tap |
| in low | long enough for the window and the latch buffers; the shortest low time, 6 ns, left 4.3 ns of margin at ss_125C_1v71 on the extracted netlist (doc/notes/dtc-load-window.md) |

The divider keeps in high for as little as 2.0 ns (the divide bench's out_high_min_ns) and low for 6 output cycles, 6 ns at 1 GHz. The window waits for x and tail as well as in, so a high time shorter than the line only delays the load. If in rises before the window opens, the latches keep the old code for one more period and no extra edge appears.
