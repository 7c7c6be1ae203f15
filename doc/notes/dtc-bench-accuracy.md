# dtc: accuracy and cost of the delay testbench

The delay testbench runs 105 input periods in one transient at reltol 1e-4 and trtol 2: the 32 taps at fine 0, the 64 fine counts at tap 15, four jumps between the ends of the code for the glitch count, and four more jumps with the input high for only 2.0 ns, the divider's shortest high time. Every edge runs through the whole unary line and the selection tree, so the cost no longer depends on the code.

## What was seen

- With trtol 7 and reltol 1e-3, a fine sweep of the first DTC at tt_27C_1v80 (schematic) gave steps from 3.9 to 11.8 ps, where a run at reltol 1e-4 and trtol 1 gave 8.40 to 8.67 ps. The present bench keeps the tight tolerance for every period.
- The `bypass=1` option cut the time by a fifth but gave a false operating point with 75 mA through the dtc and the driver stuck at mid-rail. bypass stays off, and KLU is used.
- At ss_125C_1v71 the bench read a repeated code 5.2 ps apart and one negative fine step (schematic, runs of 16:55). A later scratch run traced this to the code fixture, not to the cell: each bit tracks the next code for as long as out, delayed by 1 ns, is high, and with the input high for 14 ns out stays high past the point where the next code moves on. When out falls late, as at ss, a code is taken one period early. The dtc_dnl figure at ss (4.82 ps, a reported row) is therefore not the cell's. The fixture now samples each code only from 1 ns to 1.5 ns after each rising edge of out, through a window formed by two delayed copies of out. A 15-period run of the first coarse codes at ss_125C_1v71 (build/signoff/short-ss against build/signoff/short-old-ss, the two fixtures) gave the same delays within 0.5 ps, 2.250 ns at code 0 and steps of about 130 ps. The clean-clone sign-off run then read a DNL of 1.52 ps at ss with this fixture.

## Cost

In the clean-clone sign-off run the bench took 56 to 68 minutes a corner. About half of its time points came from the code fixture's delay lines rather than from the DTC. The cost, the settings and the comparison runs behind them are in "dtc: cost of the delay testbenches".
