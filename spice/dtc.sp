.subckt dtc vdda vssa in out c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 ib_dtc

* BIAS
xmbn ib_dtc ib_dtc vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ diode for the 10 uA from biasgen, L=0.5 as the starving devices
xmbf vbp ib_dtc vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ 30 uA into the fine-stage diode, so the fine span stays above the largest coarse step at ff
xmdf vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ 1:15 with the fine source
* The fine source kicks vbp through its overlap capacitance on every edge, so vbp
* is held by about 1.8 pF and recovers within a reference period.
xcbp vbp vdda sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* LEAF DISABLE
* One line a residue of the tap index mod 4, low for the taps whose two low code
* bits match. It moves only in the load window, while every leaf is held low by
* the idle line, so a code change never makes a leaf edge. Each line carries 8 NOR
* gates and about 340 um of wire.
xmdp0a dis0 sb1 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ 2 um a device for the 92 to 111 fF that each extracted line carries
xmdp0b dis0 sb0 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xmdn0a dis0 sb1 dn0 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xmdn0b dn0 sb0 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xmdp1a dis1 sb1 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xmdp1b dis1 s0 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xmdn1a dis1 sb1 dn1 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xmdn1b dn1 s0 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xmdp2a dis2 s1 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xmdp2b dis2 sb0 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xmdn2a dis2 s1 dn2 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xmdn2b dn2 sb0 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xmdp3a dis3 s1 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xmdp3b dis3 s0 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xmdn3a dis3 s1 dn3 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xmdn3b dn3 s0 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* LINE DRIVE
* The line runs from x, set by the rising input while armed and cleared when the
* rising edge reaches the dummy tap, so its pulse is as long as the line whatever
* the input's high time. xb is the fine stage's switch gate.
xmxn1 xb in xs1 vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ in next to xb, so armed has opened the stack before in rises
xmxn2 xs1 armed vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1
xmxn3 xb x xs2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ holds xb low after a short input pulse
xmxn4 xs2 tailb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xmxp1 xp in vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xmxp2 xp armed vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ reset path with xmxp4, sets the falling edge into the fine stage
xmxp3 xb x xp vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xmxp4 xb tailb xp vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xmxip x xb vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 $ closes the keeper well before armed falls
xmxin x xb vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
* armed is set by the load window and cleared once xb has fallen.
xmanl armedb load vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xmanh armedb armed am vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xmanx am xb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xmapl ap load vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xmaph armedb armed ap vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xmapx armedb xb ap vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, so armed falls two slow stages after x has risen
xmaip armed armedb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xmain armed armedb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* FINE STAGE
* The drawn plates now carry about half the wiring they had in the first layout,
* so an open unit loads fine less and the step grew by 21%. The source is 20%
* wider to bring it back.
xmfs fs vbp vdda vdda sky130_fd_pr__pfet_01v8 w=120 l=0.5 ad=34.8 as=34.8 pd=240.58 ps=240.58 nf=1 $ sets the fine step, about 3.6 ps at tt
xmfp fine xb fs vdda sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 $ series switch, well below its own limit at ss
xmfn fine xb vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ clears about 0.6 pF on the falling input
* The fixed load slows the ramp at every code, so the detector sees a slope that
* varies by less than 1.5:1 over the fine range. Without it the detector's own
* slope dependence gave several ps of INL.
xcbase fine vssa sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ about 400 fF
* Units hang on a node that idles low, so an open switch never sees its plate below ground.
* f0, 1 unit
xc0_0 fine m0_0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ smallest MIM, 2.6 fF
xmsw0_0 m0_0 g0 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ on resistance times 2.6 fF well under 1 ps, little junction in series with an open unit
* f1, 2 units
xc1_0 fine m1_0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xmsw1_0 m1_0 g1 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xc1_1 fine m1_1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xmsw1_1 m1_1 g1 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* f2, 4 units
xc2_0 fine m2_0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xmsw2_0 m2_0 g2 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xc2_1 fine m2_1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xmsw2_1 m2_1 g2 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xc2_2 fine m2_2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xmsw2_2 m2_2 g2 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xc2_3 fine m2_3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xmsw2_3 m2_3 g2 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* f3, 8 units
xc3_0 fine m3_0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xmsw3_0 m3_0 g3 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xc3_1 fine m3_1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xmsw3_1 m3_1 g3 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xc3_2 fine m3_2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xmsw3_2 m3_2 g3 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xc3_3 fine m3_3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xmsw3_3 m3_3 g3 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xc3_4 fine m3_4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xmsw3_4 m3_4 g3 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xc3_5 fine m3_5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xmsw3_5 m3_5 g3 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xc3_6 fine m3_6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xmsw3_6 m3_6 g3 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xc3_7 fine m3_7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xmsw3_7 m3_7 g3 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* f4, 16 units
xc4_0 fine m4_0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xmsw4_0 m4_0 g4 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xc4_1 fine m4_1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xmsw4_1 m4_1 g4 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xc4_2 fine m4_2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xmsw4_2 m4_2 g4 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xc4_3 fine m4_3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xmsw4_3 m4_3 g4 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xc4_4 fine m4_4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xmsw4_4 m4_4 g4 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xc4_5 fine m4_5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xmsw4_5 m4_5 g4 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xc4_6 fine m4_6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xmsw4_6 m4_6 g4 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xc4_7 fine m4_7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xmsw4_7 m4_7 g4 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xc4_8 fine m4_8 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xmsw4_8 m4_8 g4 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xc4_9 fine m4_9 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xmsw4_9 m4_9 g4 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xc4_10 fine m4_10 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xmsw4_10 m4_10 g4 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xc4_11 fine m4_11 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xmsw4_11 m4_11 g4 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xc4_12 fine m4_12 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xmsw4_12 m4_12 g4 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xc4_13 fine m4_13 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xmsw4_13 m4_13 g4 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xc4_14 fine m4_14 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xmsw4_14 m4_14 g4 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xc4_15 fine m4_15 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xmsw4_15 m4_15 g4 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* f5, 32 units
xc5_0 fine m5_0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xmsw5_0 m5_0 g5 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xc5_1 fine m5_1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xmsw5_1 m5_1 g5 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xc5_2 fine m5_2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xmsw5_2 m5_2 g5 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xc5_3 fine m5_3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xmsw5_3 m5_3 g5 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xc5_4 fine m5_4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xmsw5_4 m5_4 g5 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xc5_5 fine m5_5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xmsw5_5 m5_5 g5 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xc5_6 fine m5_6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xmsw5_6 m5_6 g5 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xc5_7 fine m5_7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xmsw5_7 m5_7 g5 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xc5_8 fine m5_8 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xmsw5_8 m5_8 g5 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xc5_9 fine m5_9 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xmsw5_9 m5_9 g5 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xc5_10 fine m5_10 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xmsw5_10 m5_10 g5 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xc5_11 fine m5_11 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xmsw5_11 m5_11 g5 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xc5_12 fine m5_12 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xmsw5_12 m5_12 g5 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xc5_13 fine m5_13 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xmsw5_13 m5_13 g5 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xc5_14 fine m5_14 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xmsw5_14 m5_14 g5 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xc5_15 fine m5_15 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xmsw5_15 m5_15 g5 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xc5_16 fine m5_16 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xmsw5_16 m5_16 g5 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xc5_17 fine m5_17 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xmsw5_17 m5_17 g5 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xc5_18 fine m5_18 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xmsw5_18 m5_18 g5 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xc5_19 fine m5_19 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xmsw5_19 m5_19 g5 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xc5_20 fine m5_20 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xmsw5_20 m5_20 g5 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xc5_21 fine m5_21 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xmsw5_21 m5_21 g5 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xc5_22 fine m5_22 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xmsw5_22 m5_22 g5 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xc5_23 fine m5_23 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xmsw5_23 m5_23 g5 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xc5_24 fine m5_24 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xmsw5_24 m5_24 g5 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xc5_25 fine m5_25 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xmsw5_25 m5_25 g5 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xc5_26 fine m5_26 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xmsw5_26 m5_26 g5 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xc5_27 fine m5_27 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xmsw5_27 m5_27 g5 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xc5_28 fine m5_28 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xmsw5_28 m5_28 g5 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xc5_29 fine m5_29 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xmsw5_29 m5_29 g5 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xc5_30 fine m5_30 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xmsw5_30 m5_30 g5 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xc5_31 fine m5_31 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xmsw5_31 m5_31 g5 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xmdp det fine vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ threshold detector, wide so its delay varies little with the ramp slope
xmdn det fine vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xmtp t0 det vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 $ restores the edge for tap 0
xmtn t0 det vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1

* CODE LATCHES
* Dynamic, transparent while load is high. Each bit is stored on an inverter gate and
* buffered twice, so the tree and the unit switches see driven, full-swing levels.
* The select and gate lines carry 85 to 130 fF of wire each, so their last inverters
* are sized to settle them within 20 mV inside the shortest load window at ss.
xmlcn0 c0 load q0 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum transmission gate
xmlcp0 c0 loadb q0 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xmicp0 sb0 q0 vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ sb line and the s driver's gate
xmicn0 sb0 q0 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xmocp0 s0 sb0 vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ s line across the tree row, 32 gates at level 1
xmocn0 s0 sb0 vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xmlcn1 c1 load q1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xmlcp1 c1 loadb q1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xmicp1 sb1 q1 vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xmicn1 sb1 q1 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xmocp1 s1 sb1 vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
xmocn1 s1 sb1 vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xmlcn2 c2 load q2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xmlcp2 c2 loadb q2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xmicp2 sb2 q2 vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xmicn2 sb2 q2 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xmocp2 s2 sb2 vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
xmocn2 s2 sb2 vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xmlcn3 c3 load q3 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xmlcp3 c3 loadb q3 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xmicp3 sb3 q3 vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xmicn3 sb3 q3 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xmocp3 s3 sb3 vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
xmocn3 s3 sb3 vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xmlcn4 c4 load q4 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xmlcp4 c4 loadb q4 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xmicp4 sb4 q4 vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xmicn4 sb4 q4 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xmocp4 s4 sb4 vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
xmocn4 s4 sb4 vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xmlfn0 f0 load r0 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum transmission gate
xmlfp0 f0 loadb r0 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xmifp0 gb0 r0 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ local node, fan-out 4 into the g driver
xmifn0 gb0 r0 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xmofp0 g0 gb0 vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ g line through all 63 units, up to 32 switch gates
xmofn0 g0 gb0 vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xmlfn1 f1 load r1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xmlfp1 f1 loadb r1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xmifp1 gb1 r1 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xmifn1 gb1 r1 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xmofp1 g1 gb1 vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
xmofn1 g1 gb1 vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xmlfn2 f2 load r2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xmlfp2 f2 loadb r2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xmifp2 gb2 r2 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xmifn2 gb2 r2 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xmofp2 g2 gb2 vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
xmofn2 g2 gb2 vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xmlfn3 f3 load r3 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xmlfp3 f3 loadb r3 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xmifp3 gb3 r3 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xmifn3 gb3 r3 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xmofp3 g3 gb3 vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
xmofn3 g3 gb3 vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xmlfn4 f4 load r4 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xmlfp4 f4 loadb r4 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xmifp4 gb4 r4 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xmifn4 gb4 r4 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xmofp4 g4 gb4 vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
xmofn4 g4 gb4 vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xmlfn5 f5 load r5 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xmlfp5 f5 loadb r5 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xmifp5 gb5 r5 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xmifn5 gb5 r5 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xmofp5 g5 gb5 vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
xmofn5 g5 gb5 vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* LOAD WINDOW
* The latches are open only while in, x and the dummy tap are all low, which is after
* the falling edge has left the whole line and before the next rising edge enters it.
* A short input pulse therefore only delays the window and never opens it with an
* edge still in the line.
xmtbp tailb tail vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xmtbn tailb tail vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xmwp1 wn1 tail vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ three in series charge load and its 75 fF of wire
xmwp2 wn2 x wn1 vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xmwp3 load in wn2 vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ in last, the input that opens the window at long high times
xmwn1 load in vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xmwn2 load x vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xmwn3 load tail vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xmwip loadb load vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ 11 gates and 31 fF of wire
xmwin loadb load vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* COARSE LINE
xtap0 vdda vssa t0 b0 l0 ib_dtc dis0 dtc_tap
xtap1 vdda vssa b0 b1 l1 ib_dtc dis1 dtc_tap
xtap2 vdda vssa b1 b2 l2 ib_dtc dis2 dtc_tap
xtap3 vdda vssa b2 b3 l3 ib_dtc dis3 dtc_tap
xtap4 vdda vssa b3 b4 l4 ib_dtc dis0 dtc_tap
xtap5 vdda vssa b4 b5 l5 ib_dtc dis1 dtc_tap
xtap6 vdda vssa b5 b6 l6 ib_dtc dis2 dtc_tap
xtap7 vdda vssa b6 b7 l7 ib_dtc dis3 dtc_tap
xtap8 vdda vssa b7 b8 l8 ib_dtc dis0 dtc_tap
xtap9 vdda vssa b8 b9 l9 ib_dtc dis1 dtc_tap
xtap10 vdda vssa b9 b10 l10 ib_dtc dis2 dtc_tap
xtap11 vdda vssa b10 b11 l11 ib_dtc dis3 dtc_tap
xtap12 vdda vssa b11 b12 l12 ib_dtc dis0 dtc_tap
xtap13 vdda vssa b12 b13 l13 ib_dtc dis1 dtc_tap
xtap14 vdda vssa b13 b14 l14 ib_dtc dis2 dtc_tap
xtap15 vdda vssa b14 b15 l15 ib_dtc dis3 dtc_tap
xtap16 vdda vssa b15 b16 l16 ib_dtc dis0 dtc_tap
xtap17 vdda vssa b16 b17 l17 ib_dtc dis1 dtc_tap
xtap18 vdda vssa b17 b18 l18 ib_dtc dis2 dtc_tap
xtap19 vdda vssa b18 b19 l19 ib_dtc dis3 dtc_tap
xtap20 vdda vssa b19 b20 l20 ib_dtc dis0 dtc_tap
xtap21 vdda vssa b20 b21 l21 ib_dtc dis1 dtc_tap
xtap22 vdda vssa b21 b22 l22 ib_dtc dis2 dtc_tap
xtap23 vdda vssa b22 b23 l23 ib_dtc dis3 dtc_tap
xtap24 vdda vssa b23 b24 l24 ib_dtc dis0 dtc_tap
xtap25 vdda vssa b24 b25 l25 ib_dtc dis1 dtc_tap
xtap26 vdda vssa b25 b26 l26 ib_dtc dis2 dtc_tap
xtap27 vdda vssa b26 b27 l27 ib_dtc dis3 dtc_tap
xtap28 vdda vssa b27 b28 l28 ib_dtc dis0 dtc_tap
xtap29 vdda vssa b28 b29 l29 ib_dtc dis1 dtc_tap
xtap30 vdda vssa b29 b30 l30 ib_dtc dis2 dtc_tap
xtap31 vdda vssa b30 b31 l31 ib_dtc dis3 dtc_tap
* The dummy tap gives tap 31 the same load as every other tap and times the load window.
* Its leaf goes nowhere, and it takes tap 31's disable so that it is drawn like every tap.
xtapd vdda vssa b31 tail lend ib_dtc dis3 dtc_tap

* SELECTION TREE
* Five levels of the same 2:1 cell. Level k is steered by code bit k-1, so every
* tap reaches out through exactly five cells and one select line per level.
xmux1_0 vdda vssa l0 l1 x1_0 s0 sb0 dtc_mux
xmux1_1 vdda vssa l2 l3 x1_1 s0 sb0 dtc_mux
xmux1_2 vdda vssa l4 l5 x1_2 s0 sb0 dtc_mux
xmux1_3 vdda vssa l6 l7 x1_3 s0 sb0 dtc_mux
xmux1_4 vdda vssa l8 l9 x1_4 s0 sb0 dtc_mux
xmux1_5 vdda vssa l10 l11 x1_5 s0 sb0 dtc_mux
xmux1_6 vdda vssa l12 l13 x1_6 s0 sb0 dtc_mux
xmux1_7 vdda vssa l14 l15 x1_7 s0 sb0 dtc_mux
xmux1_8 vdda vssa l16 l17 x1_8 s0 sb0 dtc_mux
xmux1_9 vdda vssa l18 l19 x1_9 s0 sb0 dtc_mux
xmux1_10 vdda vssa l20 l21 x1_10 s0 sb0 dtc_mux
xmux1_11 vdda vssa l22 l23 x1_11 s0 sb0 dtc_mux
xmux1_12 vdda vssa l24 l25 x1_12 s0 sb0 dtc_mux
xmux1_13 vdda vssa l26 l27 x1_13 s0 sb0 dtc_mux
xmux1_14 vdda vssa l28 l29 x1_14 s0 sb0 dtc_mux
xmux1_15 vdda vssa l30 l31 x1_15 s0 sb0 dtc_mux
xmux2_0 vdda vssa x1_0 x1_1 x2_0 s1 sb1 dtc_mux
xmux2_1 vdda vssa x1_2 x1_3 x2_1 s1 sb1 dtc_mux
xmux2_2 vdda vssa x1_4 x1_5 x2_2 s1 sb1 dtc_mux
xmux2_3 vdda vssa x1_6 x1_7 x2_3 s1 sb1 dtc_mux
xmux2_4 vdda vssa x1_8 x1_9 x2_4 s1 sb1 dtc_mux
xmux2_5 vdda vssa x1_10 x1_11 x2_5 s1 sb1 dtc_mux
xmux2_6 vdda vssa x1_12 x1_13 x2_6 s1 sb1 dtc_mux
xmux2_7 vdda vssa x1_14 x1_15 x2_7 s1 sb1 dtc_mux
xmux3_0 vdda vssa x2_0 x2_1 x3_0 s2 sb2 dtc_mux
xmux3_1 vdda vssa x2_2 x2_3 x3_1 s2 sb2 dtc_mux
xmux3_2 vdda vssa x2_4 x2_5 x3_2 s2 sb2 dtc_mux
xmux3_3 vdda vssa x2_6 x2_7 x3_3 s2 sb2 dtc_mux
xmux4_0 vdda vssa x3_0 x3_1 x4_0 s3 sb3 dtc_mux
xmux4_1 vdda vssa x3_2 x3_3 x4_1 s3 sb3 dtc_mux
xmux5_0 vdda vssa x4_0 x4_1 root s4 sb4 dtc_mux

* OUTPUT
xmop out root vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ drives about 35 fF in 40 ps
xmon out root vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
.ends

.subckt dtc_tap vdda vssa in out leaf ib_dtc dis
xmp1 a in vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 $ unstarved edge of the falling input, kept short
xmn1 a in na vssa sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 nf=1 $ above minimum, so the stack passes the full starving current
xms1 na ib_dtc vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ 60 uA, L=0.5 for matching, sets the coarse step
xmp2 out a vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 $ fast rising output, so the leaf sits on a sharp edge
xmn2 out a nb vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xms2 nb ib_dtc vssa vssa sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 nf=1 $ 240 uA, the falling edge clears the line well inside the load window
* Two inverters into the tree. A single one passed the select-dependent load of its
* transmission gate back to the tap through its Miller capacitance (0.8 ps alternation).
xmlp lm out vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, the smallest load on the tap
xmln lm out vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
* The leaf is a NOR2 with the tap's disable, so only one tap in four drives the
* tree and no unselected edge reaches the first two mux levels. The lm device
* sits at the rail and the disable device at the leaf, where it holds a disabled
* leaf low. Both PMOS at twice the old inverter's width, so the leaf rises as fast.
xmkp km lm vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1
xmkd leaf dis km vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1
xmkn leaf lm vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xmkx leaf dis vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
.ends

.subckt dtc_mux vdda vssa in0 in1 out s sb
xmn0 in0 sb y vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum transmission gates, in0 passes while s is low
xmp0 in0 s y vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xmn1 in1 s y vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xmp1 in1 sb y vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xmip out y vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 $ drives the next level's wire and gate
xmin out y vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
.ends
