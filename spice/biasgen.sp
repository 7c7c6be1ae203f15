.subckt biasgen vdda vssa ib_vco ib_cp ib_dtc vpre

* REFERENCE LADDER
* Fifteen equal res_high_po segments, about 20 uA. The tap at 3/15 sets the
* forced voltage and the tap at 7/15 gives the preset level for vctrl.
xr1  vdda n14  vssa sky130_fd_pr__res_high_po w=1 l=17 $ 6 kOhm a segment, low Thevenin for vpre
xr2  n14  n13  vssa sky130_fd_pr__res_high_po w=1 l=17
xr3  n13  n12  vssa sky130_fd_pr__res_high_po w=1 l=17
xr4  n12  n11  vssa sky130_fd_pr__res_high_po w=1 l=17
xr5  n11  n10  vssa sky130_fd_pr__res_high_po w=1 l=17
xr6  n10  n9   vssa sky130_fd_pr__res_high_po w=1 l=17
xr7  n9   n8   vssa sky130_fd_pr__res_high_po w=1 l=17
xr8  n8   vpre vssa sky130_fd_pr__res_high_po w=1 l=17
xr9  vpre n6   vssa sky130_fd_pr__res_high_po w=1 l=17
xr10 n6   n5   vssa sky130_fd_pr__res_high_po w=1 l=17
xr11 n5   n4   vssa sky130_fd_pr__res_high_po w=1 l=17
xr12 n4   vref vssa sky130_fd_pr__res_high_po w=1 l=17
xr13 vref n2   vssa sky130_fd_pr__res_high_po w=1 l=17
xr14 n2   n1   vssa sky130_fd_pr__res_high_po w=1 l=17
xr15 n1   vssa vssa sky130_fd_pr__res_high_po w=1 l=17

* V/R CORE
* The amplifier forces vref (vdda/5) across rset, so the master current is
* vdda/(5 rset), about 20 uA, and tracks 1/R with the rest of the loop.
xrset vr vssa vssa sky130_fd_pr__res_high_po w=1 l=55 $ 18 kOhm for 20 uA at 0.36 V
xm1  pg vg vr vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ low-Vt and wide, so vg stays below the amplifier tail
xm2  pg pg vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ master diode, 20 uA

* ERROR AMPLIFIER
* Two stages, because a single stage cannot both take vref at 0.36 V and
* drive the follower gate a threshold above it. PMOS input pair, tail and
* second-stage load are copies of the master.
xm3  tail pg vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 uA tail
xm4  da vr tail vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide pair for low offset
xm5  o1 vref tail vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm6  da da vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
xm7  o1 da vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm9  vg o1 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second stage
xm13 vg pg vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 uA second-stage load
xcc  vg o1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF Miller compensation

* START-UP
* A weak always-on pull-up on the follower gate lifts the core out of the
* zero-current state; it is a few percent of the second-stage current.
xm8  vg vssa vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak leak, L=4 to keep it small

* OUTPUT MIRRORS
xm10 ib_vco pg vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA, 1:1
* The pump takes a whole copy of the master and divides it by four in its own
* reference. A W=1 copy ran 5% above a quarter of the master at tt, from its
* narrow width.
xm11 ib_cp  pg vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA, 1:1
xm12 ib_dtc pg vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA, 1:2
.ends
