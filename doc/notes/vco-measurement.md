# vco: oscillator testbench settling

The first version of the oscillator testbench measured rising edges 3 to 7 of clk_out from the start of each run. Against edges 13 to 17 it read up to 1.3% slow in the fast bands (band 15 at 1.2 V, tt_27C_1v80, schematic: 1703.8 MHz against 1726.1 MHz). kvco_rel_min moved by 2% and overlap_min_pct by 0.2 points. The clock buffer's AC-coupled input has a time constant near 3 ns, and its slicer threshold was still settling.

Each run now measures four periods after 8 ns. Against a start at 20 ns this reads within 0.16% in bands 14 and 15. The testbench takes about 70 s at tt_27C_1v80, 58 s at ss_125C_1v71 and 79 s at ff_m40C_1v89.
