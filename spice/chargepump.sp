.subckt chargepump vdda vssa up upb dn dnb cp0 cp1 cp2 cp3 cp4 preset ib_cp vpre vctrl

* NMOS REFERENCE
* ib_cp enters the cascode gate, and the drop across rbn leaves the unit
* about 0.2 V.
xrbn ib_cp vbn vssa sky130_fd_pr__res_high_po w=0.5 l=75 $ 50 kOhm, 0.25 V at 5 uA
xm1 vbn ib_cp sr vssa sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode at code-19 density
xm2 sr vbn s0 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one DAC unit
xm6 s0 vdda vssa vssa sky130_fd_pr__nfet_01v8 w=0.67 l=0.15 ad=0.19 as=0.19 pd=1.92 ps=1.92 $ closed DAC switch at 5 uA of 7.5
cw_ib ib_cp vssa 10f $ wire estimate

* PMOS CASCODE BIAS
xm3 vbpc vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA sink
xrbp vbpr vbpc vssa sky130_fd_pr__res_high_po w=0.5 l=75 $ 50 kOhm, leaves the up source 0.2 V
xm4 vbpr vbpc spr vdda sky130_fd_pr__pfet_01v8_lvt w=1.7 l=0.35 ad=0.49 as=0.49 pd=4 ps=4 $ cascode at code-19 density
xm5 spr vbpr vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ up source at code-19 density

* DOWN DAC
xm10 xn vbn d0 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA unit
xm11 xn vbn d1 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
xm12 xn vbn d2 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
xm13 xn vbn d3 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8
xm14 xn vbn d4 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16 mult=16
xm15 d0 cp0 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 mV at 7.5 uA
xm16 d1 cp1 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
xm17 d2 cp2 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
xm18 d3 cp3 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
xm19 d4 cp4 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16

* DOWN STEERING
xm20 sn dn xn vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 12 mV at 95 uA
xm21 vctrl ib_cp sn vssa sky130_fd_pr__nfet_01v8 w=19 l=0.25 ad=5.51 as=5.51 pd=38.58 ps=38.58 $ 19 copies of xm1
xm22 sd dnb xn vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm23 dump ib_cp sd vssa sky130_fd_pr__nfet_01v8 w=19 l=0.25 ad=5.51 as=5.51 pd=38.58 ps=38.58

* UP SOURCE AND STEERING
xm30 xp vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=48 l=1 ad=13.9 as=13.9 pd=96.6 ps=96.6 $ L=1 and large area for matching
xm31 sp upb xp vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 25 mV at 95 uA
xm32 vctrl vbpc sp vdda sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.6 ps=64.6 $ 19 copies of xm4
xm33 su up xp vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm34 dump vbpc su vdda sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.6 ps=64.6

* REPLICA AT HALF CURRENT
xm60 rxn vbn d0 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half unit
xm61 rxn vbn d1 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm62 rxn vbn d2 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
xm63 rxn vbn d3 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
xm64 rxn vbn d4 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8
xm65 rsn vdda rxn vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ closed copy of xm20
xm66 vrep ib_cp rsn vssa sky130_fd_pr__nfet_01v8 w=9.5 l=0.25 ad=2.76 as=2.76 pd=20 ps=20
xm67 rxp vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.6 ps=48.6
xm68 rsp vssa rxp vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ closed copy of xm31
xm69 vrep vbpc rsp vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.6 ps=32.6

* REPLICA AMPLIFIER
* Moves the up gate until the replica output sits on vctrl.
xm40 ta vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA tail
xm41 da vrep ta vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low-Vt for vctrl at 0.5 V
xm42 vbp vctrl ta vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm43 da da vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm44 vbp da vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcc vbp vrep sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF Miller compensation

* DUMP FOLLOWER
xm45 tb vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 $ 10 uA covers the up-down mismatch
xm46 db vctrl tb vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm47 dump dump tb vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm48 db db vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm49 dump db vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcd dump vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF holds dump through one-sided pulses

* BIAS DECOUPLING
* The cascode sources swing at every pulse and kick the shared gates through
* Cgs, so the gates are held by MIM caps to their own rails.
xcbn vbn vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF
xcbc ib_cp vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF
xcbpc vbpc vdda sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF
xcbp vbp vdda sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF

* PRESET
xm50 presetb preset vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm51 presetb preset vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xm52 vctrl preset vpre vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small for little leakage into vctrl
xm53 vctrl presetb vpre vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
