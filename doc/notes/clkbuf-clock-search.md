# clock testbench: band and vctrl search

The clock testbench has to set the ring near 1.0 GHz at each corner and mismatch sample before it measures duty. It picks the band by successive approximation at vctrl = 0.85 V and then trims vctrl. All of this runs inside one transient that is paused with `stop when time`, and the band bits and vctrl are changed with `alter` before each `resume`.

The figures below are from the schematic. Until the divider was committed, the runs used the ring of spice/vco.sp with a one-inverter stand-in on div_clk, except where a draft divider is named.

## Run time

The first version ran a separate transient for each search step (nine operating points and 128 ns in all). With a draft of the divider (215 MOSFETs) on div_clk, one run took 3 minutes at tt_27C_1v80. Every operating point needed dynamic gmin stepping (about 1,900 iterations, 8 s), and each iteration cost 3.5 ms with the divider in the netlist.

We moved the search into one transient with a single operating point. The same run then took 77 s with that divider and 9 s with a one-inverter stand-in. With the divider now in spice/divider.sp (192 MOSFETs) a run takes about 45 s a corner.

## Band choice at the slow corner

Successive approximation ends on the band next to 1 GHz on the slow side. In mismatch samples 6 and 8 at ss_125C_1v71 (schematic), band 14 ran at 1010 MHz at 0.85 V and band 13 reached only 970 MHz at 1.2 V. The search kept band 13 and stopped at the 1.2 V clamp, so the duty was measured at 971 MHz.

The search now tries the next band after the last bit and keeps whichever of the two lies nearer 1 GHz at 0.85 V, as a ratio. Both samples then settled at 1001 MHz in band 14 with vctrl near 0.82 V.

## vctrl steps

The ring's starving bias takes a few ns to follow a step on vctrl. With 5 ns trim segments the second trim saw a frequency that was still moving, and tt_27C_1v80 ended at 1016 MHz. The two trim segments now last 8 ns each, and every corner ends within 0.2% of 1 GHz.
