.subckt bbpd vdda vssa clk data t0 t1 t2 t3 t4 t5 q

* CLOCK PATH WITH TRIM
xm1 ckt clk vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ sets the trim step, C/I of the bank
xm2 ckt clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ restores the bank within the low phase
xm3 ck ckt vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xm4 ck ckt vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ drives the latch tail and precharge
cw_ckt ckt vssa 2f $ wire estimate
cw_ck ck vssa 2f $ wire estimate

* trim bank, binary units of 2.6 fF
xc0 ckt s0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=1
xc1 ckt s1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2
xc2 ckt s2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4
xc3 ckt s3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=8
xc4 ckt s4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16
xc5 ckt s5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=32
xs0 s0 t0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ width scales with the unit count to keep RC equal
xs1 s1 t1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
xs2 s2 t2 vssa vssa sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 nf=1
xs3 s3 t3 vssa vssa sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3 nf=1
xs4 s4 t4 vssa vssa sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=14.02 ps=14.02 nf=1
xs5 s5 t5 vssa vssa sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.9 as=3.9 pd=27.46 ps=27.46 nf=1

* DATA PATH
xm5 dtn data vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ copy of the clock-side driver
xm6 dtn data vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xm7 dp dtn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xm8 dp dtn vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xm9 dn dp vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ small, only the latch gate behind it
xm10 dn dp vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
cw_dtn dtn vssa 2f $ wire estimate
cw_dp dp vssa 1f $ wire estimate
cw_dn dn vssa 1f $ wire estimate

* mid-scale load, code 32 on and 31 off
xc6 dtn s6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=32
xc7 dtn s7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=31
xs6 s6 vdda vssa vssa sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.9 as=3.9 pd=27.46 ps=27.46 nf=1 $ same as the bit 5 switch
xs7 s7 vssa vssa vssa sky130_fd_pr__nfet_01v8 w=13.02 l=0.15 ad=3.78 as=3.78 pd=26.62 ps=26.62 nf=1 $ junction of the five lower switches, off

* STRONGARM LATCH
xm11 tail ck vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xm12 x1 dp tail vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xm13 x2 dn tail vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xm14 sn sp x1 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xm15 sp sn x2 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xm16 sn sp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xm17 sp sn vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xm18 sn ck vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 nf=1
xm19 sp ck vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 nf=1
xm20 x1 ck vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 nf=1
xm21 x2 ck vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 nf=1
cw_sn sn vssa 1f $ wire estimate
cw_sp sp vssa 1f $ wire estimate

* SR LATCH
xm22 q sn vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
xm23 q qb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
xm24 q sn n1 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
xm25 n1 qb vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
xm26 qb sp vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
xm27 qb q vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
xm28 qb sp n2 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
xm29 n2 q vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
.ends
