.subckt clkbuf vdda vssa in clk_out div_clk

* INPUT COUPLING
xcc in g1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ 27 fF, four times the slicer gate, passes 90% of the ring swing
xrf n1 g1 vssa sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kOhm, high-pass under 60 MHz at every corner

* SLICER
xm1p n1 g1 vdda vdda sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ P/N 2.3 puts the trip near vdda/2
xm1n n1 g1 vssa vssa sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.32 as=0.32 pd=2.78 ps=2.78 $ area sets duty spread, width sets ring load

* RESTORE
xm2p n2 n1 vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ light load on the slicer, fanout 6 forward
xm2n n2 n1 vssa vssa sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ same P/N as the slicer

* DIVIDER TAP
xm3p div_clk n2 vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ own stage, so the divider sees no big gate
xm3n div_clk n2 vssa vssa sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ edges near 60 ps into the 25 fF of the first TSPC cell

* OUTPUT CHAIN
xm4p n4 n2 vdda vdda sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ P/N 2.3 trims the output duty to 50%
xm4n n4 n2 vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ fanout 3 into the driver
xm5p clk_out n4 vdda vdda sky130_fd_pr__pfet_01v8 w=44 l=0.15 ad=12.76 as=12.76 pd=88.58 ps=88.58 $ rise under 100 ps into 200 fF at ss
xm5n clk_out n4 vssa vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fall under 100 ps into 200 fF at ss

cw_in in vssa 2f $ wire estimate
cw_g1 g1 vssa 1f $ wire estimate
cw_n1 n1 vssa 1f $ wire estimate
cw_n2 n2 vssa 3f $ wire estimate
cw_n4 n4 vssa 5f $ wire estimate
.ends
