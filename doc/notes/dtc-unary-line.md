# dtc: unary coarse line and selection tree

The coarse line is 32 taps in a row, each two current-starved inverters on the tap bias, followed by a dummy tap. Every tap output drives the next tap and one leaf of a balanced selection tree. The tree has five levels of one 2:1 cell (two transmission gates and an inverter), and level k is steered by code bit c(k-1). The code c4..c0 therefore selects tap 0 to 31 directly, and the edge leaves through exactly one leaf and five tree cells whatever the code.

| Port | Use |
|---|---|
| in | divided edge, rising edge delayed |
| out | delayed edge, to the pfd, sampler and fb logic |
| c4..c0 | coarse tap, 0 to 31 |
| f5..f0 | fine count, 0 to 63 (f0 one unit, f5 32 units) |
| ib_dtc | 10 µA from biasgen |
| vdda, vssa | supply |

## Why a unary line

The binary line before it added a section of 1, 2, 4, 8 or 16 taps per code bit. Each section was entered and left through gates that could match a tap at one corner only, so the major carries kept 4 to 10 ps of DNL (see the note on sections shorter than their taps). In the closed loop at N = 19, F = 0xF000 the code crosses those carries from one reference edge to the next, and the frequency averaged over a single reference period then moves by more than the 100 ppm row allows. That row needs the deterministic detector error to change by less than about 3 ps from edge to edge.

In the unary line the delay of code k is the first k+1 taps plus one path through the tree. Every tap is loaded by the same gate (the next tap or the dummy tap) and the same leaf, and every path through the tree passes the same five cells. No gate or stack is special to any code, so in the schematic the coarse DNL is left to second-order coupling.

## Tap

The first inverter is starved at 90 µA and sets the coarse step with the rising edge. The second inverter is starved at 240 µA. A rising input edge passes it on its unstarved PMOS, so it only sets the falling edge, which must clear all 33 taps before the load window can open (see the note on code timing). The leaf is two inverters, so the select-dependent load of the first tree level does not reach the tap (see the note on tap load through the selection tree).

## Residual coarse DNL

Through out, the coarse steps scatter by about ±0.3 ps in a pattern tied to the select bits. At tt_27C_1v80 (scratch runs of codes 0 to 8 and 14 to 17 with the delay testbench's fixture, schematic, not kept in the repository) the step from 0 to 1 read 100.2 ps and the steps into codes 2 and 8 read 99.6 and 99.4 ps. A rerun at reltol 1e-5 gave the same steps within 0.1 ps, so the pattern is in the cell. Select drivers four times wider moved the pattern but did not shrink it. A 200 fF MIM on each select line made it far worse (steps from 86 to 120 ps), because the first latch inverter could not settle its line inside the load window.

We have not isolated the cause. The likely path is the unselected input of a tree cell, which switches about one tap delay after the selected one for even codes and one tap delay before it for odd codes, and reaches the shared node through the overlap capacitance of its transmission gate, which is off, and the select line. The scatter is well inside the 1 ps we allow the DNL, so it stays.

## Results

Delay testbench (schematic, runs of 16:55 on this cell), figures at fine 0 for the coarse line:

| Corner | coarse_step_mean_ps | range_ns | dnl_coarse_ps | inl_coarse_max_ps |
|---|---|---|---|---|
| tt_27C_1v80 | 99.91 | 3.10 | 0.41 | 0.60 |
| ss_125C_1v71 | 130.11 | 4.03 | 0.40 | 1.07 |
| ff_m40C_1v89 | 77.65 | 2.41 | 0.36 | 0.31 |
