.subckt chargepump vdda vssa up upb dn dnb cp0 cp1 cp2 cp3 cp4 preset ib_cp vpre vctrl

* NMOS REFERENCE
* ib_cp enters the cascode gate, and the drop across rbn leaves the unit
* about 0.2 V of drain voltage, as in the output stack. The reference is four
* DAC units with their cascodes and switches, so each DAC unit carries a
* quarter of the 20 uA from biasgen.
xrbn ib_cp vbn vssa sky130_fd_pr__res_high_po w=0.5 l=75 m=4 $ 12.5 kOhm, 0.25 V at 20 uA
xm1 vbn ib_cp sr vssa sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 $ cascode at code-19 density
xm2 sr vbn s0 vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4 $ four DAC units
xm6 s0 vdda vssa vssa sky130_fd_pr__nfet_01v8 w=0.67 l=0.15 ad=0.19 as=0.19 pd=1.92 ps=1.92 m=4 $ closed DAC switch, 5 of 7.5 uA a unit
cw_ib ib_cp vssa 10f $ wire estimate

* PMOS CASCODE BIAS
xm3 vbpc vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit, 5 uA
xrbp vbpr vbpc vssa sky130_fd_pr__res_high_po w=0.5 l=15 $ 10 kOhm, with the Vt step from L=2 to L=0.35 leaves the up source 0.25 V
xm4 vbpr vbpc spr vdda sky130_fd_pr__pfet_01v8_lvt w=1.7 l=0.35 ad=0.49 as=0.49 pd=4 ps=4 $ cascode at code-19 density
xm5 spr vbpr vdda vdda sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ up source at code-19 density

* DOWN DAC
* Binary units of 5 uA, each switched in its source by cp[4:0].
xm10 xn vbn d0 vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, 4 um2 for matching against the replica
xm11 xn vbn d1 vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2 $ 2 units
xm12 xn vbn d2 vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4 $ 4 units
xm13 xn vbn d3 vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 mult=8 $ 8 units
xm14 xn vbn d4 vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16 mult=16 $ 16 units
xm15 d0 cp0 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 mV at 7.5 uA
xm16 d1 cp1 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 $ scaled with the bit
xm17 d2 cp2 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 $ scaled with the bit
xm18 d3 cp3 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 $ scaled with the bit
xm19 d4 cp4 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 $ scaled with the bit
cw_xn xn vssa 5f $ wire estimate

* DOWN STEERING
* The dump gate is dn inverted here, so the main switch always closes before
* the dump opens, whatever the skew between dn and dnb. dnb only drives the
* dummy that cancels the main switch's charge on sn.
xm20 sn dn xn vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 12 mV at 95 uA
xm21 vctrl ib_cp sn vssa sky130_fd_pr__nfet_01v8 w=19 l=0.25 ad=5.51 as=5.51 pd=38.58 ps=38.58 $ 19 copies of xm1
xm22 sd dnl xn vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xm20
xm23 dump ib_cp sd vssa sky130_fd_pr__nfet_01v8 w=19 l=0.25 ad=5.51 as=5.51 pd=38.58 ps=38.58 $ as xm21
xm24 sn dnb sn vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dummy, set by the static-error runs
xm25 dnl dn vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 30 ps into the dump gate
xm26 dnl dn vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ 30 ps into the dump gate
cw_sn sn vssa 2f $ wire estimate

* UP SOURCE AND STEERING
* Same arrangement as the down side, with upb in the role of dn.
xm30 xp vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=96 l=2 ad=27.8 as=27.8 pd=192.6 ps=192.6 $ 192 um2 for matching against the replica
xm31 sp upb xp vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 25 mV at 95 uA
xm32 vctrl vbpc sp vdda sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.6 ps=64.6 $ 19 copies of xm4
xm33 su upl xp vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xm31
xm34 dump vbpc su vdda sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.6 ps=64.6 $ as xm32
xm35 sp up sp vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dummy, half of xm31
xm36 upl upb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 30 ps into the dump gate
xm37 upl upb vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ 30 ps into the dump gate
cw_xp xp vssa 5f $ wire estimate
cw_sp sp vssa 2f $ wire estimate
cw_vctrl vctrl vssa 5f $ wire estimate

* REPLICA AT HALF CURRENT
* Both halves are always on, and share the DAC switches with the output.
xm60 rxn vbn d0 vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half unit
xm61 rxn vbn d1 vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half of xm11
xm62 rxn vbn d2 vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2 $ half of xm12
xm63 rxn vbn d3 vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4 $ half of xm13
xm64 rxn vbn d4 vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 mult=8 $ half of xm14
xm65 rsn vdda rxn vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ closed half of xm20
xm66 vrep ib_cp rsn vssa sky130_fd_pr__nfet_01v8 w=9.5 l=0.25 ad=2.76 as=2.76 pd=20 ps=20 $ half of xm21
xm67 rxp vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=48 l=2 ad=13.9 as=13.9 pd=96.58 ps=96.58 $ half of xm30
xm68 rsp vssa rxp vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ closed half of xm31
xm69 vrep vbpc rsp vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ half of xm32

* REPLICA AMPLIFIER
* Moves the up gate until the replica output sits on vctrl.
xm40 ta vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 $ two units, 10 uA for slew
xm41 da vrep ta vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low-Vt, weak inversion, for vctrl at 0.5 V
xm42 vbp vctrl ta vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xm41
xm43 da da vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L=1 for gain
xm44 vbp da vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xm43
xcc vbp vrep sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF Miller, splits the poles against 2.4 pF of gate on vbp
cw_vbp vbp vssa 10f $ wire estimate

* DUMP FOLLOWER
* PMOS input, because an NMOS pair has no tail voltage left at vctrl 0.5 V
* when cold. The tail copies xm5, and 10 uA covers the up-down mismatch.
xm45 tb vbpr vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2 copies of xm5, 10 uA
xm46 db vctrl tb vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ weak inversion, leaves the tail 0.15 V at vctrl 1.2 V
xm47 dump dump tb vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as xm46
xm48 db db vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L=1 for gain
xm49 dump db vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xm48
xcd dump vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF holds dump through one-sided pulses
cw_dump dump vssa 5f $ wire estimate

* BIAS DECOUPLING
* The cascode sources swing at every pulse and kick the shared gates through
* Cgs, so each gate is held by a MIM cap to its own rail. vbp has 2.4 pF of
* gate already and takes none, to keep the replica loop stable.
xcbn vbn vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF
xcbc ib_cp vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF
xcbpc vbpc vdda sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF

* PRESET
xm50 presetb preset vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xm51 presetb preset vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ static, minimum
xm52 vctrl preset vpre vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small for little leakage into vctrl
xm53 vctrl presetb vpre vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xm52
.ends
