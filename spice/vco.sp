.subckt vco vdda vssa vctrl b0 b1 b2 b3 ib_vco out

* FIXED CURRENT
* Slow noise here moves all three stages together, so the fixed share comes
* from long devices behind a 0.4 MHz filter (time constant about 0.4 us).
xmib ib_vco ib_vco vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ L=4 cuts flicker 16 times at the same current
xrf ib_vco gf vssa sky130_fd_pr__res_high_po w=1 l=120 $ 39 kOhm
xcf gf vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF
xcg vssa gf vssa vssa sky130_fd_pr__nfet_01v8 w=45 l=20 nf=1 ad=13.05 as=13.05 pd=90.58 ps=90.58 $ 7.7 pF of gate, gf is about 0.82 V at tt
xmfix vp gf vssa vssa sky130_fd_pr__nfet_01v8 w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 2:1, 40 uA fixed share, L=4 as xmib

* CONTROL CURRENT
* The wide lvt device is already conducting at 0.5 V, so the low end of the
* window keeps its gain at the cold corner.
xmv vp vctrl sv vssa sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ wide, so the gain is set by the degeneration
xrv sv sa vssa sky130_fd_pr__res_high_po w=1 l=62 $ 20 kOhm degeneration, gain tracks V/R
xrva sa sb vssa sky130_fd_pr__res_high_po w=1 l=4 $ shorted in bands 8 to 15
xrvb sb vssa vssa sky130_fd_pr__res_high_po w=1 l=8 $ shorted in bands 12 to 15
xmga sa b3 sb vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide, so it shorts most of its segment
xmgb sb b3 sc vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ b3 and b2 in series
xmgc sc b2 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* A long, lightly degenerated device adds a square-law share from mid-window
* up, which offsets the ring's falling frequency-to-current slope there.
xmvq vp vctrl sq vssa sky130_fd_pr__nfet_01v8 w=0.7 l=4 nf=1 ad=0.2 as=0.2 pd=1.98 ps=1.98 $ L=4 keeps it square-law
xrvq sq vssa vssa sky130_fd_pr__res_high_po w=1 l=5 $ 1.9 kOhm, light degeneration

* STARVING BIAS
* lvt on the p side because the kit's pfet needs about 1.2 V of gate drive,
* which would leave the control devices no drain headroom at 1.71 V. The lvt
* minimum length is 0.35.
xmpd vp vp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 nf=1 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ 1:6.8 to the p starvers
xmpc vn vp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=17 l=0.35 nf=1 ad=4.93 as=4.93 pd=34.58 ps=34.58 $ full starver current, so the n-side diode mirrors 1:1 and its flicker is not multiplied
xmnd vn vn vssa vssa sky130_fd_pr__nfet_01v8 w=17 l=0.3 nf=1 ad=4.93 as=4.93 pd=34.58 ps=34.58 $ 1:1 to the n starvers

* RING
* The inverters are at minimum length so that they stay stronger than the
* starvers at ss and 125 C. Longer inverters made the frequency follow the
* starving current less closely and Kvco/f drop there.
xmps0 tp0 vp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=17 l=0.35 nf=1 ad=4.93 as=4.93 pd=34.58 ps=34.58 $ 380 uA at mid-window, wide for low saturation voltage
xmpi0 out ring2 tp0 vdda sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ stronger than the starver at ss
xmni0 out ring2 tn0 vssa sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ stronger than the starver at ss
xmns0 tn0 vn vssa vssa sky130_fd_pr__nfet_01v8 w=17 l=0.3 nf=1 ad=4.93 as=4.93 pd=34.58 ps=34.58 $ 380 uA at mid-window, wide for low saturation voltage

xmps1 tp1 vp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=17 l=0.35 nf=1 ad=4.93 as=4.93 pd=34.58 ps=34.58
xmpi1 ring1 out tp1 vdda sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmni1 ring1 out tn1 vssa sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmns1 tn1 vn vssa vssa sky130_fd_pr__nfet_01v8 w=17 l=0.3 nf=1 ad=4.93 as=4.93 pd=34.58 ps=34.58

xmps2 tp2 vp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=17 l=0.35 nf=1 ad=4.93 as=4.93 pd=34.58 ps=34.58
xmpi2 ring2 ring1 tp2 vdda sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmni2 ring2 ring1 tn2 vssa sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmns2 tn2 vn vssa vssa sky130_fd_pr__nfet_01v8 w=17 l=0.3 nf=1 ad=4.93 as=4.93 pd=34.58 ps=34.58

cw_out out vssa 5f $ wire estimate
cw_ring1 ring1 vssa 5f $ wire estimate
cw_ring2 ring2 vssa 5f $ wire estimate

* BAND BANK
* A set band bit removes its capacitors, so each switch gate takes the
* inverted bit. Unit 10.4 fF, switch width in step with the capacitor.
* The set bit also turns on a tie from each open plate to its own ring node.
* A floating plate rides on its switch junction and is pumped by the swing
* for microseconds, whereas a tied plate follows the node between the rails
* from the first cycle.
xmbi0p bn0 b0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static, minimum
xmbi0n bn0 b0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static, minimum
xmbi1p bn1 b1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmbi1n bn1 b1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmbi2p bn2 b2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmbi2n bn2 b2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmbi3p bn3 b3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmbi3n bn3 b3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

xc0_0 out bp0_0 sky130_fd_pr__cap_mim_m3_1 w=2.13 l=2.13 $ 1 unit
xms0_0 bp0_0 bn0 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ RC under 10 ps
xmt0_0 out b0 bp0_0 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, since both ends swing together and only its capacitance loads the ring
xc0_1 ring1 bp0_1 sky130_fd_pr__cap_mim_m3_1 w=2.13 l=2.13
xms0_1 bp0_1 bn0 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt0_1 ring1 b0 bp0_1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc0_2 ring2 bp0_2 sky130_fd_pr__cap_mim_m3_1 w=2.13 l=2.13
xms0_2 bp0_2 bn0 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt0_2 ring2 b0 bp0_2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

xc1_0 out bp1_0 sky130_fd_pr__cap_mim_m3_1 w=2.13 l=4.41 $ 2 units
xms1_0 bp1_0 bn1 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt1_0 out b1 bp1_0 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc1_1 ring1 bp1_1 sky130_fd_pr__cap_mim_m3_1 w=2.13 l=4.41
xms1_1 bp1_1 bn1 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt1_1 ring1 b1 bp1_1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc1_2 ring2 bp1_2 sky130_fd_pr__cap_mim_m3_1 w=2.13 l=4.41
xms1_2 bp1_2 bn1 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt1_2 ring2 b1 bp1_2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

xc2_0 out bp2_0 sky130_fd_pr__cap_mim_m3_1 w=2.13 l=8.97 $ 4 units
xms2_0 bp2_0 bn2 vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt2_0 out b2 bp2_0 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc2_1 ring1 bp2_1 sky130_fd_pr__cap_mim_m3_1 w=2.13 l=8.97
xms2_1 bp2_1 bn2 vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt2_1 ring1 b2 bp2_1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc2_2 ring2 bp2_2 sky130_fd_pr__cap_mim_m3_1 w=2.13 l=8.97
xms2_2 bp2_2 bn2 vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt2_2 ring2 b2 bp2_2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

xc3_0 out bp3_0 sky130_fd_pr__cap_mim_m3_1 w=2.13 l=18.09 $ 8 units
xms3_0 bp3_0 bn3 vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt3_0 out b3 bp3_0 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc3_1 ring1 bp3_1 sky130_fd_pr__cap_mim_m3_1 w=2.13 l=18.09
xms3_1 bp3_1 bn3 vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt3_1 ring1 b3 bp3_1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc3_2 ring2 bp3_2 sky130_fd_pr__cap_mim_m3_1 w=2.13 l=18.09
xms3_2 bp3_2 bn3 vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt3_2 ring2 b3 bp3_2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
