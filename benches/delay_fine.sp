DTC fine steps, 64 fine codes at tap 15

* SUPPLIES
* The bias is an ideal 10 uA, the nominal output of biasgen, so this deck
* judges the drawn DTC alone.
vdd vdd 0 {vdd}
vdtc vdtc 0 {vdd}
iib vdd ib_dtc 10u

* INPUT DRIVER
* 50 MHz with the divider's shortest low time
vpulse pulse 0 pulse(0 {vdd} 2.9n 30p 30p 14n 20n)
xdp1 pulseb pulse vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xdn1 pulseb pulse 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xdp2 in pulseb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xdn2 in pulseb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
cw_in in 0 10f

* DEVICE UNDER TEST
xdtc vdtc 0 in out c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 ib_dtc dtc

* LOAD
cw_out out 0 20f
xlp outb out vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xln outb out 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
cload out 0 10f

* CODE
* Tap 15 throughout. The fine bits count up once a period, each changing 1 ns
* after a rising input edge while the latches are shut, so period p runs at
* fine code p-9. Periods 0 to 8 run at code 0 while the bias nodes settle to
* their periodic state, because the first periods drift by up to about 2 ps a
* period.
vc0 c0 0 {vdd}
vc1 c1 0 {vdd}
vc2 c2 0 {vdd}
vc3 c3 0 {vdd}
vc4 c4 0 0
vf0 f0 0 pulse(0 {vdd} 183.9n 50p 50p 19.95n 40n)
vf1 f1 0 pulse(0 {vdd} 203.9n 50p 50p 39.95n 80n)
vf2 f2 0 pulse(0 {vdd} 243.9n 50p 50p 79.95n 160n)
vf3 f3 0 pulse(0 {vdd} 323.9n 50p 50p 159.95n 320n)
vf4 f4 0 pulse(0 {vdd} 483.9n 50p 50p 319.95n 640n)
vf5 f5 0 pulse(0 {vdd} 803.9n 50p 50p 639.95n 1280n)

* START
* The operating point is guided to the idle state (in, x, the line and tail
* low, armed and load high, the bias nodes near their levels). With it gmin
* stepping converges at tt and ss, and at ff it still fails. Net names are the
* extracted netlist's.
.nodeset v(ib_dtc)=0.83 v(xdtc.vbp)=0.62 v(xdtc.fs)={vdd}
.nodeset v(xdtc.xb)={vdd} v(xdtc.x)=0 v(xdtc.armed)={vdd} v(xdtc.armedb)=0
.nodeset v(xdtc.load)={vdd} v(xdtc.loadb)=0 v(xdtc.tail)=0 v(xdtc.tailb)={vdd}
.nodeset v(xdtc.fine)=0 v(xdtc.det)={vdd} v(xdtc.t0)=0
.nodeset v(xdtc.xtap0_a)={vdd} v(xdtc.xtap0_lm)={vdd} v(xdtc.b0)=0 v(xdtc.l0)=0 v(xdtc.xtap1_a)={vdd} v(xdtc.xtap1_lm)={vdd} v(xdtc.b1)=0 v(xdtc.l1)=0 v(xdtc.xtap2_a)={vdd} v(xdtc.xtap2_lm)={vdd} v(xdtc.b2)=0 v(xdtc.l2)=0 v(xdtc.xtap3_a)={vdd} v(xdtc.xtap3_lm)={vdd} v(xdtc.b3)=0 v(xdtc.l3)=0
.nodeset v(xdtc.xtap4_a)={vdd} v(xdtc.xtap4_lm)={vdd} v(xdtc.b4)=0 v(xdtc.l4)=0 v(xdtc.xtap5_a)={vdd} v(xdtc.xtap5_lm)={vdd} v(xdtc.b5)=0 v(xdtc.l5)=0 v(xdtc.xtap6_a)={vdd} v(xdtc.xtap6_lm)={vdd} v(xdtc.b6)=0 v(xdtc.l6)=0 v(xdtc.xtap7_a)={vdd} v(xdtc.xtap7_lm)={vdd} v(xdtc.b7)=0 v(xdtc.l7)=0
.nodeset v(xdtc.xtap8_a)={vdd} v(xdtc.xtap8_lm)={vdd} v(xdtc.b8)=0 v(xdtc.l8)=0 v(xdtc.xtap9_a)={vdd} v(xdtc.xtap9_lm)={vdd} v(xdtc.b9)=0 v(xdtc.l9)=0 v(xdtc.xtap10_a)={vdd} v(xdtc.xtap10_lm)={vdd} v(xdtc.b10)=0 v(xdtc.l10)=0 v(xdtc.xtap11_a)={vdd} v(xdtc.xtap11_lm)={vdd} v(xdtc.b11)=0 v(xdtc.l11)=0
.nodeset v(xdtc.xtap12_a)={vdd} v(xdtc.xtap12_lm)={vdd} v(xdtc.b12)=0 v(xdtc.l12)=0 v(xdtc.xtap13_a)={vdd} v(xdtc.xtap13_lm)={vdd} v(xdtc.b13)=0 v(xdtc.l13)=0 v(xdtc.xtap14_a)={vdd} v(xdtc.xtap14_lm)={vdd} v(xdtc.b14)=0 v(xdtc.l14)=0 v(xdtc.xtap15_a)={vdd} v(xdtc.xtap15_lm)={vdd} v(xdtc.b15)=0 v(xdtc.l15)=0
.nodeset v(xdtc.xtap16_a)={vdd} v(xdtc.xtap16_lm)={vdd} v(xdtc.b16)=0 v(xdtc.l16)=0 v(xdtc.xtap17_a)={vdd} v(xdtc.xtap17_lm)={vdd} v(xdtc.b17)=0 v(xdtc.l17)=0 v(xdtc.xtap18_a)={vdd} v(xdtc.xtap18_lm)={vdd} v(xdtc.b18)=0 v(xdtc.l18)=0 v(xdtc.xtap19_a)={vdd} v(xdtc.xtap19_lm)={vdd} v(xdtc.b19)=0 v(xdtc.l19)=0
.nodeset v(xdtc.xtap20_a)={vdd} v(xdtc.xtap20_lm)={vdd} v(xdtc.b20)=0 v(xdtc.l20)=0 v(xdtc.xtap21_a)={vdd} v(xdtc.xtap21_lm)={vdd} v(xdtc.b21)=0 v(xdtc.l21)=0 v(xdtc.xtap22_a)={vdd} v(xdtc.xtap22_lm)={vdd} v(xdtc.b22)=0 v(xdtc.l22)=0 v(xdtc.xtap23_a)={vdd} v(xdtc.xtap23_lm)={vdd} v(xdtc.b23)=0 v(xdtc.l23)=0
.nodeset v(xdtc.xtap24_a)={vdd} v(xdtc.xtap24_lm)={vdd} v(xdtc.b24)=0 v(xdtc.l24)=0 v(xdtc.xtap25_a)={vdd} v(xdtc.xtap25_lm)={vdd} v(xdtc.b25)=0 v(xdtc.l25)=0 v(xdtc.xtap26_a)={vdd} v(xdtc.xtap26_lm)={vdd} v(xdtc.b26)=0 v(xdtc.l26)=0 v(xdtc.xtap27_a)={vdd} v(xdtc.xtap27_lm)={vdd} v(xdtc.b27)=0 v(xdtc.l27)=0
.nodeset v(xdtc.xtap28_a)={vdd} v(xdtc.xtap28_lm)={vdd} v(xdtc.b28)=0 v(xdtc.l28)=0 v(xdtc.xtap29_a)={vdd} v(xdtc.xtap29_lm)={vdd} v(xdtc.b29)=0 v(xdtc.l29)=0 v(xdtc.xtap30_a)={vdd} v(xdtc.xtap30_lm)={vdd} v(xdtc.b30)=0 v(xdtc.l30)=0 v(xdtc.xtap31_a)={vdd} v(xdtc.xtap31_lm)={vdd} v(xdtc.b31)=0 v(xdtc.l31)=0
.nodeset v(xdtc.xtapd_a)={vdd} v(xdtc.xtapd_lm)={vdd}

.options klu noopiter
.control
set num_threads=1

* Steps are a few ps, so the run is held to a tight tolerance. Only the
* measured nodes are kept, because the extracted netlist has about a thousand.
* The default trtol moved the largest step by 0.7 ps, within a tenth of the
* row's margin, and reltol 3e-4 lost the order of the codes (comparison runs in
* "dtc: cost of the delay testbenches").
option reltol=1e-4
save v(in) v(out) v(vdd)
tran 10p 1462.5n 0 2n
let half = v(vdd)[0]/2
let delay = vector(73)
let n = 0
while n < 73
  let start = 2e-09 + n*2e-08
  let dn = -1
  meas tran dn trig v(in) val=$&half rise=1 td=$&start targ v(out) val=$&half rise=1 td=$&start
  let delay[n] = dn
  let n = n + 1
end

let fine = delay[9,72]
let steps = fine[1,63] - fine[0,62]
if vecmin(delay) > 0
  let fine_step_ps = vecmax(steps)*1e12
  let fine_step_min_ps = vecmin(steps)*1e12
  let fine_step_mean_ps = (fine[63] - fine[0])/63*1e12
  let fine_span_ps = (fine[63] - fine[0])*1e12
  let delay15_ns = fine[0]*1e9
  print fine_step_ps fine_step_min_ps fine_step_mean_ps fine_span_ps delay15_ns
else
  echo "error: a delay was not measured"
end
.endc
.end
