.subckt clkbuf vdda vssa in clk_out div_clk gate_en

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
* Own restore stage off n1, so the gate's load on n2, which changes when it
* closes, does not move the tap's edges.
xm2q n3 n1 vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fanout 5 into the tap stage
xm2m n3 n1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ same P/N as the slicer
xm3p div_clk n3 vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ own stage, so the divider sees no big gate
xm3n div_clk n3 vssa vssa sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ edges near 60 ps into the 25 fF of the first TSPC cell

* SYNCHRONISER CLOCK
* Both flops take gate_en as n2 falls, so en moves only while the gate's clock
* input is low.
xm6p sck n2 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 4 fF more on n2
xm6n sck n2 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives eight clock gates and sckb
xm7p sckb sck vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ second phase for the transmission gates
xm7n sckb sck vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ sckb lags sck by one short stage

* SYNCHRONISER, FIRST FLOP
* Static master-slave flops, so a sample taken on an edge of gate_en
* regenerates within the period instead of resting on a dynamic node.
xa1n gate_en sckb am vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master open while sck is low
xa1p gate_en sck am vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as its partner
xa2p amb am vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum
xa2n amb am vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xa3p ak1 amb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper
xa3q am sckb ak1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper, on while sck is high
xa3c am sck ak2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as its partner
xa3n ak2 amb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper
xa4n amb sck asl vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave open while sck is high
xa4p amb sckb asl vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as its partner
xa5p aq asl vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum
xa5n aq asl vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xa6p ak3 aq vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper
xa6q asl sck ak3 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper, on while sck is low
xa6c asl sckb ak4 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as its partner
xa6n ak4 aq vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper

* SYNCHRONISER, SECOND FLOP
xb1n aq sckb bm vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master open while sck is low
xb1p aq sck bm vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as its partner
xb2p bmb bm vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ drives the wider slave gate
xb2n bmb bm vssa vssa sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as its partner
xb3p bk1 bmb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper
xb3q bm sckb bk1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper, on while sck is high
xb3c bm sck bk2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as its partner
xb3n bk2 bmb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper
xb4n bmb sck bsl vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ slave open while sck is high
xb4p bmb sckb bsl vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as its partner
xb5p en bsl vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the enable pair, en settles 340 ps after n2 falls at ss
xb5n en bsl vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as its partner
xb6p bk3 en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper
xb6q bsl sck bk3 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper, on while sck is low
xb6c bsl sckb bk4 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as its partner
xb6n bk4 en vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper

* OUTPUT CHAIN
* The first stage is a NAND of n2 and en. en changes only while n2 is low,
* when n4 is held high by n2 alone, so clk_out never carries a partial pulse.
xm4p n4 n2 vdda vdda sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ with the stack below, trims the output duty to 50%
xm4e n4 en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds n4 high while closed, light on n4
xm4n n4 n2 n5 vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ clock input next to the output, for speed
xm4g n5 en vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ static, 10 um keeps the output duty near 50%
xm5p clk_out n4 vdda vdda sky130_fd_pr__pfet_01v8 w=44 l=0.15 ad=12.76 as=12.76 pd=88.58 ps=88.58 $ rise under 100 ps into 200 fF at ss
xm5n clk_out n4 vssa vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fall under 100 ps into 200 fF at ss

cw_in in vssa 2f $ wire estimate
cw_g1 g1 vssa 1f $ wire estimate
cw_n1 n1 vssa 1f $ wire estimate
cw_n2 n2 vssa 3f $ wire estimate
cw_n3 n3 vssa 2f $ wire estimate
cw_n4 n4 vssa 5f $ wire estimate
cw_sck sck vssa 2f $ wire estimate
cw_sckb sckb vssa 2f $ wire estimate
cw_gate gate_en vssa 2f $ wire estimate
cw_en en vssa 3f $ wire estimate
.ends
