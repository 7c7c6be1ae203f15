DTC INL at one corner

* The caller includes the kit header and the cells and sets vdd, tap1 to tap6 and
* fine1 to fine6. Each code is held for two input pulses and read on the second, so
* the delay is settled from the one before. On the second pulse of the first code
* every tap of the line is read at its own node, from the fine stage's output t0.
* The first code is held for nine more pulses first, because the delays of the
* extracted DTC drift by up to about 18 ps over the first ten periods of a run.

.func bit(code, weight) {floor(code/weight) - 2*floor(code/(2*weight))}

* SUPPLIES
vdd vdd 0 {vdd}
vdtc vdtc 0 {vdd}
xbias vdd 0 ib_vco ib_cp ib_dtc vpre biasgen
rvco ib_vco 0 20k
rcp ib_cp 0 20k

* INPUT DRIVER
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

* CODES
* A code changes 10 ns after a rising input edge, once out has risen and while in
* is still high, so the DTC takes it in its next load window.
vc0 c0 0 pwl(0 {vdd*bit(tap1,1)} 213n {vdd*bit(tap1,1)} 213.05n {vdd*bit(tap2,1)} 253n {vdd*bit(tap2,1)} 253.05n {vdd*bit(tap3,1)}
+ 293n {vdd*bit(tap3,1)} 293.05n {vdd*bit(tap4,1)} 333n {vdd*bit(tap4,1)} 333.05n {vdd*bit(tap5,1)} 373n {vdd*bit(tap5,1)} 373.05n {vdd*bit(tap6,1)})
vc1 c1 0 pwl(0 {vdd*bit(tap1,2)} 213n {vdd*bit(tap1,2)} 213.05n {vdd*bit(tap2,2)} 253n {vdd*bit(tap2,2)} 253.05n {vdd*bit(tap3,2)}
+ 293n {vdd*bit(tap3,2)} 293.05n {vdd*bit(tap4,2)} 333n {vdd*bit(tap4,2)} 333.05n {vdd*bit(tap5,2)} 373n {vdd*bit(tap5,2)} 373.05n {vdd*bit(tap6,2)})
vc2 c2 0 pwl(0 {vdd*bit(tap1,4)} 213n {vdd*bit(tap1,4)} 213.05n {vdd*bit(tap2,4)} 253n {vdd*bit(tap2,4)} 253.05n {vdd*bit(tap3,4)}
+ 293n {vdd*bit(tap3,4)} 293.05n {vdd*bit(tap4,4)} 333n {vdd*bit(tap4,4)} 333.05n {vdd*bit(tap5,4)} 373n {vdd*bit(tap5,4)} 373.05n {vdd*bit(tap6,4)})
vc3 c3 0 pwl(0 {vdd*bit(tap1,8)} 213n {vdd*bit(tap1,8)} 213.05n {vdd*bit(tap2,8)} 253n {vdd*bit(tap2,8)} 253.05n {vdd*bit(tap3,8)}
+ 293n {vdd*bit(tap3,8)} 293.05n {vdd*bit(tap4,8)} 333n {vdd*bit(tap4,8)} 333.05n {vdd*bit(tap5,8)} 373n {vdd*bit(tap5,8)} 373.05n {vdd*bit(tap6,8)})
vc4 c4 0 pwl(0 {vdd*bit(tap1,16)} 213n {vdd*bit(tap1,16)} 213.05n {vdd*bit(tap2,16)} 253n {vdd*bit(tap2,16)} 253.05n {vdd*bit(tap3,16)}
+ 293n {vdd*bit(tap3,16)} 293.05n {vdd*bit(tap4,16)} 333n {vdd*bit(tap4,16)} 333.05n {vdd*bit(tap5,16)} 373n {vdd*bit(tap5,16)} 373.05n {vdd*bit(tap6,16)})
vf0 f0 0 pwl(0 {vdd*bit(fine1,1)} 213n {vdd*bit(fine1,1)} 213.05n {vdd*bit(fine2,1)} 253n {vdd*bit(fine2,1)} 253.05n {vdd*bit(fine3,1)}
+ 293n {vdd*bit(fine3,1)} 293.05n {vdd*bit(fine4,1)} 333n {vdd*bit(fine4,1)} 333.05n {vdd*bit(fine5,1)} 373n {vdd*bit(fine5,1)} 373.05n {vdd*bit(fine6,1)})
vf1 f1 0 pwl(0 {vdd*bit(fine1,2)} 213n {vdd*bit(fine1,2)} 213.05n {vdd*bit(fine2,2)} 253n {vdd*bit(fine2,2)} 253.05n {vdd*bit(fine3,2)}
+ 293n {vdd*bit(fine3,2)} 293.05n {vdd*bit(fine4,2)} 333n {vdd*bit(fine4,2)} 333.05n {vdd*bit(fine5,2)} 373n {vdd*bit(fine5,2)} 373.05n {vdd*bit(fine6,2)})
vf2 f2 0 pwl(0 {vdd*bit(fine1,4)} 213n {vdd*bit(fine1,4)} 213.05n {vdd*bit(fine2,4)} 253n {vdd*bit(fine2,4)} 253.05n {vdd*bit(fine3,4)}
+ 293n {vdd*bit(fine3,4)} 293.05n {vdd*bit(fine4,4)} 333n {vdd*bit(fine4,4)} 333.05n {vdd*bit(fine5,4)} 373n {vdd*bit(fine5,4)} 373.05n {vdd*bit(fine6,4)})
vf3 f3 0 pwl(0 {vdd*bit(fine1,8)} 213n {vdd*bit(fine1,8)} 213.05n {vdd*bit(fine2,8)} 253n {vdd*bit(fine2,8)} 253.05n {vdd*bit(fine3,8)}
+ 293n {vdd*bit(fine3,8)} 293.05n {vdd*bit(fine4,8)} 333n {vdd*bit(fine4,8)} 333.05n {vdd*bit(fine5,8)} 373n {vdd*bit(fine5,8)} 373.05n {vdd*bit(fine6,8)})
vf4 f4 0 pwl(0 {vdd*bit(fine1,16)} 213n {vdd*bit(fine1,16)} 213.05n {vdd*bit(fine2,16)} 253n {vdd*bit(fine2,16)} 253.05n {vdd*bit(fine3,16)}
+ 293n {vdd*bit(fine3,16)} 293.05n {vdd*bit(fine4,16)} 333n {vdd*bit(fine4,16)} 333.05n {vdd*bit(fine5,16)} 373n {vdd*bit(fine5,16)} 373.05n {vdd*bit(fine6,16)})
vf5 f5 0 pwl(0 {vdd*bit(fine1,32)} 213n {vdd*bit(fine1,32)} 213.05n {vdd*bit(fine2,32)} 253n {vdd*bit(fine2,32)} 253.05n {vdd*bit(fine3,32)}
+ 293n {vdd*bit(fine3,32)} 293.05n {vdd*bit(fine4,32)} 333n {vdd*bit(fine4,32)} 333.05n {vdd*bit(fine5,32)} 373n {vdd*bit(fine5,32)} 373.05n {vdd*bit(fine6,32)})

* START
* The DTC starts idle (see the delay bench): in, x and the dummy tap low, the
* load window open and the block armed, held for the operating point only.
.ic v(xdtc.xb)={vdd} v(xdtc.x)=0 v(xdtc.armed)={vdd} v(xdtc.armedb)=0
.ic v(xdtc.load)={vdd} v(xdtc.loadb)=0 v(xdtc.tail)=0 v(xdtc.tailb)={vdd}

.options klu noopiter
.control
set num_threads=1
option reltol=1e-4 trtol=1
tran 10p 416n 0 2n
let half = v(vdd)[0]/2
meas tran d1 trig v(in) val=$&half rise=1 td=202n targ v(out) val=$&half rise=1 td=202n
meas tran d2 trig v(in) val=$&half rise=1 td=242n targ v(out) val=$&half rise=1 td=242n
meas tran d3 trig v(in) val=$&half rise=1 td=282n targ v(out) val=$&half rise=1 td=282n
meas tran d4 trig v(in) val=$&half rise=1 td=322n targ v(out) val=$&half rise=1 td=322n
meas tran d5 trig v(in) val=$&half rise=1 td=362n targ v(out) val=$&half rise=1 td=362n
meas tran d6 trig v(in) val=$&half rise=1 td=402n targ v(out) val=$&half rise=1 td=402n

* TAP NODES
meas tran t0_b0 trig v(xdtc.t0) val=$&half rise=1 td=202n targ v(xdtc.b0) val=$&half rise=1 td=202n
meas tran t0_b1 trig v(xdtc.t0) val=$&half rise=1 td=202n targ v(xdtc.b1) val=$&half rise=1 td=202n
meas tran t0_b2 trig v(xdtc.t0) val=$&half rise=1 td=202n targ v(xdtc.b2) val=$&half rise=1 td=202n
meas tran t0_b3 trig v(xdtc.t0) val=$&half rise=1 td=202n targ v(xdtc.b3) val=$&half rise=1 td=202n
meas tran t0_b4 trig v(xdtc.t0) val=$&half rise=1 td=202n targ v(xdtc.b4) val=$&half rise=1 td=202n
meas tran t0_b5 trig v(xdtc.t0) val=$&half rise=1 td=202n targ v(xdtc.b5) val=$&half rise=1 td=202n
meas tran t0_b6 trig v(xdtc.t0) val=$&half rise=1 td=202n targ v(xdtc.b6) val=$&half rise=1 td=202n
meas tran t0_b7 trig v(xdtc.t0) val=$&half rise=1 td=202n targ v(xdtc.b7) val=$&half rise=1 td=202n
meas tran t0_b8 trig v(xdtc.t0) val=$&half rise=1 td=202n targ v(xdtc.b8) val=$&half rise=1 td=202n
meas tran t0_b9 trig v(xdtc.t0) val=$&half rise=1 td=202n targ v(xdtc.b9) val=$&half rise=1 td=202n
meas tran t0_b10 trig v(xdtc.t0) val=$&half rise=1 td=202n targ v(xdtc.b10) val=$&half rise=1 td=202n
meas tran t0_b11 trig v(xdtc.t0) val=$&half rise=1 td=202n targ v(xdtc.b11) val=$&half rise=1 td=202n
meas tran t0_b12 trig v(xdtc.t0) val=$&half rise=1 td=202n targ v(xdtc.b12) val=$&half rise=1 td=202n
meas tran t0_b13 trig v(xdtc.t0) val=$&half rise=1 td=202n targ v(xdtc.b13) val=$&half rise=1 td=202n
meas tran t0_b14 trig v(xdtc.t0) val=$&half rise=1 td=202n targ v(xdtc.b14) val=$&half rise=1 td=202n
meas tran t0_b15 trig v(xdtc.t0) val=$&half rise=1 td=202n targ v(xdtc.b15) val=$&half rise=1 td=202n
meas tran t0_b16 trig v(xdtc.t0) val=$&half rise=1 td=202n targ v(xdtc.b16) val=$&half rise=1 td=202n
meas tran t0_b17 trig v(xdtc.t0) val=$&half rise=1 td=202n targ v(xdtc.b17) val=$&half rise=1 td=202n
meas tran t0_b18 trig v(xdtc.t0) val=$&half rise=1 td=202n targ v(xdtc.b18) val=$&half rise=1 td=202n
meas tran t0_b19 trig v(xdtc.t0) val=$&half rise=1 td=202n targ v(xdtc.b19) val=$&half rise=1 td=202n
meas tran t0_b20 trig v(xdtc.t0) val=$&half rise=1 td=202n targ v(xdtc.b20) val=$&half rise=1 td=202n
meas tran t0_b21 trig v(xdtc.t0) val=$&half rise=1 td=202n targ v(xdtc.b21) val=$&half rise=1 td=202n
meas tran t0_b22 trig v(xdtc.t0) val=$&half rise=1 td=202n targ v(xdtc.b22) val=$&half rise=1 td=202n
meas tran t0_b23 trig v(xdtc.t0) val=$&half rise=1 td=202n targ v(xdtc.b23) val=$&half rise=1 td=202n
meas tran t0_b24 trig v(xdtc.t0) val=$&half rise=1 td=202n targ v(xdtc.b24) val=$&half rise=1 td=202n
meas tran t0_b25 trig v(xdtc.t0) val=$&half rise=1 td=202n targ v(xdtc.b25) val=$&half rise=1 td=202n
meas tran t0_b26 trig v(xdtc.t0) val=$&half rise=1 td=202n targ v(xdtc.b26) val=$&half rise=1 td=202n
meas tran t0_b27 trig v(xdtc.t0) val=$&half rise=1 td=202n targ v(xdtc.b27) val=$&half rise=1 td=202n
meas tran t0_b28 trig v(xdtc.t0) val=$&half rise=1 td=202n targ v(xdtc.b28) val=$&half rise=1 td=202n
meas tran t0_b29 trig v(xdtc.t0) val=$&half rise=1 td=202n targ v(xdtc.b29) val=$&half rise=1 td=202n
meas tran t0_b30 trig v(xdtc.t0) val=$&half rise=1 td=202n targ v(xdtc.b30) val=$&half rise=1 td=202n
meas tran t0_b31 trig v(xdtc.t0) val=$&half rise=1 td=202n targ v(xdtc.b31) val=$&half rise=1 td=202n
.endc
.end
