.subckt pfd vdda vssa ref_in fb up upb dn dnb refbuf

* INPUT BUFFERS
* W=5 both ways keeps a slow reference edge from adding delay
xmnref1 ref_mid ref_in vssa vssa sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmpref1 ref_mid ref_in vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* W=4/8 drives refbuf (30 fF) and the up clock
xmnref2 refbuf ref_mid vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpref2 refbuf ref_mid vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* same as the reference side
xmnfb1 fb_mid fb vssa vssa sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmpfb1 fb_mid fb vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmnfb2 fb_buf fb_mid vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpfb2 fb_buf fb_mid vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 30 fF dummy stands in for the load on refbuf, so both paths see the same delay
xcfb fb_buf vssa sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72

* UP FLIP-FLOP
* precharge stack, W=1 is enough for a node that has a half period to charge
xmpup1 s1_up rst vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpup2 x_up refbuf s1_up vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* W=1 discharges x within 25 ps of reset
xmnup1 x_up rst vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* evaluate stack, W=2 series for a fast clock edge, W=3 pull-up for a fast reset
xmpup3 qb_up x_up vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmnup2 qb_up x_up s2_up vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnup3 s2_up refbuf vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* inverter and pass gate sized so up and upb cross within 3 ps
xmnup4 q_up qb_up vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpup4 q_up qb_up vdda vdda sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
xmnup5 qb_up vdda tg_up vssa sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
xmpup5 qb_up vssa tg_up vdda sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
* W=1.5/3 drives 10 fF of pump switch gates
xmnup6 up tg_up vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmpup6 up tg_up vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmnup7 upb q_up vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmpup7 upb q_up vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* DOWN FLIP-FLOP
* sized as the up flip-flop
xmpdn1 s1_dn rst vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpdn2 x_dn fb_buf s1_dn vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmndn1 x_dn rst vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpdn3 qb_dn x_dn vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmndn2 qb_dn x_dn s2_dn vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmndn3 s2_dn fb_buf vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmndn4 q_dn qb_dn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpdn4 q_dn qb_dn vdda vdda sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
xmndn5 qb_dn vdda tg_dn vssa sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
xmpdn5 qb_dn vssa tg_dn vdda sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
xmndn6 dn tg_dn vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmpdn6 dn tg_dn vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmndn7 dnb q_dn vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmpdn7 dnb q_dn vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* RESET
* NOR of qb_up and qb_dn. W=1.5 pull-up keeps the gate load on qb small,
* because a larger one slows whichever flip-flop fires second and bends the gain near zero.
xmprst1 rst_n1 qb_up vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmprst2 rst_a qb_dn rst_n1 vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmnrst1 rst_a qb_up vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnrst2 rst_a qb_dn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* delay stage, minimum size, so both outputs stay up about 0.2 ns at tt
xmnrst3 rst_d rst_a vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmprst3 rst_d rst_a vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* W=1/2 drives the four reset gates
xmnrst4 rst rst_d vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmprst4 rst rst_d vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WIRES
* wire estimate
cw_rst rst vssa 3f
* wire estimate
cw_refbuf refbuf vssa 3f
* wire estimate
cw_fb_buf fb_buf vssa 3f
.ends pfd
