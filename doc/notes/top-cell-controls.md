# Top cell: the tile gate and the pump code from the logic

## What failed

The top cell (spice/grainclk.sp) tied clkbuf's gate_en to vdda and had no port for it, so grainclk_ctrl's clk_gate_en drove nothing. clk_out carried every trial band of every band search and the whole acquisition. With biasgen, vco and clkbuf on transistors, 200 fF on clk_out and vctrl held at the preset, the trial bands at N = 19, F = 0xF000 ran at 523, 812, 1090 and 926 MHz at tt_27C_1v80, 1029 MHz at ss_125C_1v71 and 1176 MHz at ff_m40C_1v89. At N = 10, F = 0 the ff search tried band 8 at 773 MHz, 55 % above the word, for 144 cycles. This is the case that the design review rates as corrupting the tile (S2).

The chargepump has no enable, and grainclk_ctrl had a pump_en bit but no pump code. Nothing in the IP set the code from N or turned the pump off. With the code tied to N = 19, preset on and fb 20 % off the reference (a trial band off its target), vctrl sat 130 to 149 mV above the preset with fb slow and 20 to 33 mV below it with fb fast, over the three corners. With code 0 it stayed within 0.5 mV. At a Kvco/f of about 0.5 per volt that is up to about 7 % on the counts that band search compares and on the stored band frequency from which the hop windows are formed.

The figures in this section come from the runs that found the fault. They were not repeated here.

## Why no bench saw it

The clock bench drives clkbuf's gate_en from its own source. The logic bench checked clk_gate_en and pump_en in RTL around a behavioural loop whose pump honoured pump_en, an input that the transistor pump does not have. loop_whole runs the top cell with the gate open and the pump code from held sources, the state the logic holds in lock. No bench or netlist joined the logic's outputs to the top cell.

## Fix

- grainclk has a port gate_en, wired to clkbuf's gate_en.
- grainclk_ctrl has an output pump_code[4:0], the running N while the sequencer's pump bit is set and 0 otherwise. pump_en is now internal to the logic. Both inputs of the multiplexer are flops of the reference domain.
- The behavioural pump of the logic bench has no enable. Its current is the code times the unit, as on transistors, so code 0 is the only way it turns off.
- The datasheet (section Ports) has a table of every logic port and the top cell port that it drives or comes from.

The pump and every other circuit are unchanged. In loop_whole gate_en comes from a held source at vdd, the same voltage that the tied pin had, and the pump code from its held sources as before.

## Checks

- tests/test_top_wiring.py reads grainclk_ctrl's ports, the top cell's subcircuit and the datasheet's table. Every control port of the top cell must be driven by one logic port of the right width and direction, every logic port outside the register port must reach the top cell, clkbuf's gate_en must sit on the port that clk_gate_en drives, and chargepump's cp0 to cp4 on pump_code's bits in order. On the commit before the fix it failed on three counts: pump_en reached no port, pump_code did not exist and gate_en was not a port. Its own cases plant a gate tied to vdda, a missing pump_code, swapped pump bits, a dangling output, a narrow bus and a missing or garbled table.
- The logic bench checks the pump code on every reference cycle, 1 ns after the falling edge: N while the pump is on, and 0 in reset, OFF, SETTLE, PRESET and SEARCH. A first version sampled on the falling edge itself, where the bench moves rst_n, and counted 31 cycles in which the asynchronous reset had not yet cleared the sequencer. That was a race in the bench, not in the logic.
- benches/top_gate.sp runs the whole top cell on transistors in the state that the logic holds through band search: pump code 0, preset on, the fastest band, ratio 19, DTC code 0, trim 32, gate_en low for 40 ns and then high. Runs `signoff sim signoff/grainclk.toml top_gate --corner CORNER --schematic` (the DTC's schematic), 5,550 to 5,577 time points and 2 to 3.5 CPU-minutes each:

| Corner | clk_out rises, gate closed (5 to 40 ns) | div_clk rises, same span | clk_out rises, gate open (43 to 55 ns) | clk_out highest, closed |
|---|---|---|---|---|
| tt_27C_1v80 | 0 | 45 | 16 | 0.66 mV |
| ss_125C_1v71 | 0 | 36 | 12 | 0.69 mV |
| ff_m40C_1v89 | 0 | 63 | 21 | 0.49 mV |

The fastest band runs at 1.30, 1.03 and 1.79 GHz there, and vctrl stays at the preset (0.840, 0.798 and 0.882 V) with the pump code at 0. The first clk_out pulse after the gate opens is full width at every corner. The run is not in CI, because no row reads it.

At ss and ff neither gmin nor source stepping found an operating point of the whole top cell while the DTC's and the sampler's latches were free. The deck therefore sets the detector, the DTC and the sampler at their idle levels, the buffer's synchroniser closed and the slicer's two following stages low, and skips gmin stepping. Started from 0 V with uic instead, biasgen took about 45 ns to settle and the ring ran at half speed for the first 20 ns.

