# lms: path lengths at 10 ns

The fb domain is timed at 10 ns, its shortest period in hops and band search.

## What was seen

A rough check of commit 7adab02: Yosys 0.69 generic synthesis, dfflibmap and abc (10 ns target) onto sky130_fd_sc_hd at ss_100C_1v60, then OpenSTA with the fb clock at 10 ns, ideal clocks, no wire load and no resizing. The worst setup slack was −36.7 ns. The same check gave −22.5 ns for grainclk_frac.

## Cause

The worst path ran from the residue mean through the mean subtraction, the decorrelation product, the replica's subtraction and sum, the replica's product and its add into the advance register, all in one cycle. The G update held the gear shift, the negation, a three-term add and the clamp in one cycle as well.

## Fix

Two register stages now sit in the regressor path (after the means and after the decorrelation), the slope learns from the registered residual, and the G and K steps are registered before they are added and clamped. The same check on commit 85e0622 gave −16.5 ns. In the LMS bench every case still passed, and the last gear came after at most 10,954 cycles against 8,990 before.

The replica's own recursion (subtraction, sum, product and add) cannot be split without changing its response, and it stays in one cycle. Generic synthesis builds ripple adders, so the check overstates the paths, and whether the module meets 10 ns is open until the flow runs on it.
